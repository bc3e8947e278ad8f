import re

import pytest

from hipnel import ROOT, kit, ngspice, spice, standby


def cells(drop=None):
    text = spice.schematics()
    if drop:
        text, count = re.subn(rf"(?m)^{drop} .*\n", "", text)
        assert count == 1, f"no line {drop} in the schematic"
    return text


def bench():
    return spice.views()["build/benches/standby.sp"]


def worst_block():
    text = bench()
    return text[text.index("* WORST OF ALL COPIES"):text.index(".endc")]


# SEQUENCE
def test_pwl_with_a_repeated_time_fails():
    assert standby.pwl([(0, "0"), (1e-9, "1")]) == "pwl(0.000n 0 1.000n 1)"
    with pytest.raises(ValueError):
        standby.pwl([(0, "0"), (0, "1")])


def test_each_push_counts_in_the_figure_of_its_state():
    for case in standby.CASES:
        _, figures = standby.measures(case)
        for index, (_, high) in enumerate(case.pushes(), 1):
            expression = f"abs(push_{case.name}_{index})"
            assert expression in figures["error_in_high_mv" if high else "error_in_low_mv"]
            assert expression not in figures["error_in_low_mv" if high else "error_in_high_mv"]


def test_every_case_of_the_plan_is_a_copy():
    names = {case.name for case in standby.CASES}
    assert names == {f"{level}_{ramp}u{change}" for level in ("low", "high") for ramp in (1, 100)
                     for change in ("", "_change")}


# WORST OF ALL COPIES
@pytest.mark.ngspice
@pytest.mark.parametrize("order", [1, -1])
def test_worst_block_takes_the_largest_in_either_order(tmp_path, order):
    names = sorted(set(re.findall(r"abs\((\w+)\)", worst_block())) | set(re.findall(r"abs\((\w+) - \w+\)", worst_block()))
                   | set(re.findall(r"abs\(\w+ - (\w+)\)", worst_block())))
    values = {name: (index + 1) * 1e-4 * order for index, name in enumerate(names)}
    lets = "\n".join(f"let {name} = {value:g}" for name, value in values.items())
    deck = f"* worst block\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{lets}\n{worst_block()}.endc\n.end\n"
    printed = ngspice.run(deck, tmp_path)
    for figure, expressions in standby.bench()["figures"].items():
        expected = max(1000 * abs(eval(expression, {"abs": abs}, values)) for expression in expressions)
        assert printed[figure] == pytest.approx(expected), figure


# THE PUSH
@pytest.mark.ngspice
def test_push_moves_an_undriven_out_that_the_hold_alone_keeps_at_vss(tmp_path):
    """Without MN6, OUT keeps the 0 V it had in standby with IN low, so only the push shows it undriven."""
    title, body = bench().split("\n", 1)
    body = body.replace("meas tran push_low_1u_1 ", "meas tran before_low_1u find v(out_low_1u) at=519u\n"
                        "meas tran push_low_1u_1 ")
    deck = "\n".join([title, ngspice.header(kit.corner("ff_hot")), cells(drop="XMN6"), body])
    printed = ngspice.run(deck, tmp_path, "standby")
    assert abs(printed["before_low_1u"]) < 0.05
    assert printed["error_in_low_mv"] > 50


# LARGEST HOLD RESISTANCE
def points(*outputs):
    return [(resistance, 0.0, high, 0.005) for resistance, high in zip((1e6, 1e7, 1e8), outputs)]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_hold_is_the_last_point_below_the_limit_in_either_order(order):
    assert standby.largest_hold(points(0.020, 0.049, 0.051)[::order]) == 1e7


def test_largest_hold_just_past_the_limit():
    assert standby.largest_hold(points(0.020, 0.0500, 0.0501)) == 1e7
    assert standby.largest_hold(points(0.0501, 0.020, 0.020)) is None


def test_hold_run_without_points_or_with_a_garbled_line_fails():
    with pytest.raises(ValueError):
        standby.largest_hold([])
    with pytest.raises(ValueError):
        standby.hold_points("hold 1e+06 1.2e-4 1.6e-2\n")
    with pytest.raises(ValueError):
        standby.hold_points("hold 1e+06 1.2e-4 1.6x-2 6e-3\n")


@pytest.mark.ngspice
def test_hold_run_at_one_megohm_against_the_standby_bench(tmp_path):
    """The hold run's first point holds through the bench's own 1 MOhm, so it must give the bench's figures."""
    corner = kit.corner("ff_hot")
    ngspice.run(standby.hold_deck(corner, cells()), tmp_path / "hold", "hold")
    resistance, _, high, low = standby.hold_points((tmp_path / "hold" / "hold.log").read_text())[0]
    assert resistance == standby.HOLD_RESISTANCE
    title, body = bench().split("\n", 1)
    printed = ngspice.run("\n".join([title, ngspice.header(corner), cells(), body]), tmp_path / "bench", "standby")
    assert high * 1000 == pytest.approx(printed["error_in_high_mv"], abs=1.0)
    assert low * 1000 == pytest.approx(printed["error_in_low_mv"], abs=1.0)


@pytest.mark.ngspice
def test_committed_hold_report_equals_a_fresh_one(tmp_path):
    text = standby.hold_report(kit.corners(), cells(), tmp_path)
    assert (ROOT / "design" / "standby_hold.txt").read_text() == text, "run 'make hold' and commit it"
