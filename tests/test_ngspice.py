import pytest

from hipnel import ngspice


# LOG FAILURES
@pytest.mark.parametrize("line, failed", [
    ("Error: measure  vnn_first  trig(TARG) : out of interval", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-07", True),
    (" meas tran d1 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1 failed!", True),
    ("error_in_low_mv = 6.146994e+00", False),
    ("Warning: vector d1 is not available", False),
])
def test_log_lines_that_void_a_run(line, failed):
    assert bool(ngspice.FAILURES.search(line)) is failed


def test_figures_keep_the_last_value_and_skip_garbled_numbers():
    values = ngspice.figures("a_v = 1.0\nb_v = 2.5e-3 at= 1e-9\na_v = 3.0\nc_v = 1.2x\n")
    assert values == {"a_v": 3.0, "b_v": 2.5e-3}
