import pytest

import finger_case
from hipnel import design, placer, spice



def by_net(lines, model):
    """{net: [area, perimeter]} summed over the drains and sources of every instance of a model."""
    totals = {}
    for line in lines:
        words = line.split()
        if model not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            total = totals.setdefault(net, [0.0, 0.0])
            total[0] += float(values[area])
            total[1] += float(values[perimeter])
    return totals


def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


# AGAINST MAGIC'S EXTRACTION
@pytest.mark.magic
def test_multi_finger_diffusion_matches_the_flat_extraction(tmp_path):
    netlist = finger_case.NETLIST.read_text()
    extracted = tmp_path / "flat.spice"
    result = finger_case.drawn_and_run(tmp_path, "extract all\next2spice hierarchy off\next2spice format ngspice\n"
                                                 f"ext2spice scale off\next2spice -o {extracted}\n")
    assert extracted.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    lines = extracted.read_text().splitlines()

    schematic = placer.connections(netlist, "finger_test")
    fet = spice.instance_lines(schematic.devices)["fet"]
    for name, device in schematic.devices.items():
        nets = schematic.nets[name]
        line = fet(name, nets["d"], nets["g"], nets["s"], nets["b"])
        fingers = [extracted_line for extracted_line in lines if device.kit_name in extracted_line.split()]
        assert len(fingers) == device.nf, fingers
        written = by_net([line], device.kit_name)
        found = by_net(fingers, device.kit_name)
        assert set(found) == set(written), (line, fingers)
        for net, (area, perimeter) in written.items():
            assert found[net] == pytest.approx([area, perimeter], abs=1e-6), f"{name} on {net}: {line}"


# WRITTEN VALUES
@pytest.mark.parametrize("width, area, perimeter", [(0.42, "0.1218", "1.42"), (2.99, "0.8671", "6.56")])
def test_single_finger_diffusion(width, area, perimeter):
    line = spice.instance_lines({"mn": design.Device("mn", "nfet_01v8", width, 0.5)})["fet"]("mn", "d", "g", "s", "b")
    written = parameters(line)
    assert [written[key] for key in ("ad", "as", "pd", "ps")] == [area, area, perimeter, perimeter], line


@pytest.mark.parametrize("nf", [1, 2, 3])
def test_parametric_diffusion_evaluates_to_the_numeric_one(nf):
    device = design.Device("mn", "nfet_01v8", 2.99, 0.5, nf)
    standing = spice.standing({"cell": {"mn": device}})["cell"]
    numeric = parameters(spice.instance_lines({"mn": device})["fet"]("mn", "d", "g", "s", "b"))
    written = parameters(spice.instance_lines(standing)["fet"]("mn", "d", "g", "s", "b"))
    for key in ("ad", "as", "pd", "ps"):
        expression = written[key]
        assert expression.startswith("{") and expression.endswith("}") and "cell__mn__w" in expression, expression
        value = eval(expression[1:-1].replace("cell__mn__w", "2.99"), {"__builtins__": {}})
        assert spice.number(value) == numeric[key], f"{key}: {expression}"
