# Printed figure tests

import pytest

from measure.figures import judge, read_runs, sweep_where
from measure.wrdata import MeasureError

OUTPUT = """\
ac slow_cold: gain_db=71.7217, ugb_mhz=6.1009, pm_deg=78.256, vrz_headroom_mv=120.5
range sf_1v62_0c: ngspice: Error: no such vector input_low, Error: x; see run.log
row gain, met on the schematic: 71.7217 dB (at least 65) at slow_cold
wake slow_cold: wake_us=0.872266
Not a sign-off. Schematic of rajamp_bias and 4 more; runs in build/x/spec
""".splitlines()


def test_known_lines():
    runs = read_runs(OUTPUT, {"ac", "range", "wake"})
    print(sorted(runs))
    assert sorted(runs) == [("ac", "slow_cold"), ("range", "sf_1v62_0c"), ("wake", "slow_cold")]
    assert runs[("ac", "slow_cold")].figure("pm_deg") == 78.256
    assert runs[("wake", "slow_cold")].figure("wake_us") == 0.872266
    assert runs[("range", "sf_1v62_0c")].error.startswith("ngspice: Error: no such vector")


def test_failed_run_and_missing_figure_raise():
    runs = read_runs(OUTPUT, {"ac", "range"})
    with pytest.raises(MeasureError, match="run failed"):
        runs[("range", "sf_1v62_0c")].figure("input_low_v")
    with pytest.raises(MeasureError, match="no figure start_us"):
        runs[("ac", "slow_cold")].figure("start_us")


@pytest.mark.parametrize("text", ["abc", "1..2", "nan", "inf", ""])
def test_garbled_figure_raises(text):
    runs = read_runs([f"ac tt: gain_db={text}, pm_deg=60"], {"ac"})
    with pytest.raises(MeasureError):
        runs[("ac", "tt")].figure("gain_db")


def test_sweep_where_matches_signoff():
    assert sweep_where("tt", "forced_mv", -15) == "tt forced_mv=-15.0"
    assert sweep_where("slow_cold", "forced_mv", 0) == "slow_cold forced_mv=0.0"


@pytest.mark.parametrize("value, minimum, maximum, status", [
    (66, 65, None, "met"),
    (64, 65, None, "missed"),
    (1.4, None, 1.5, "met"),
    (1.6, None, 1.5, "missed"),
    (5, 1, 10, "met"),
    (0.5, 1, 10, "missed"),
    (11, 1, 10, "missed"),
    (3, None, None, "reported"),
])
def test_judge_both_sides(value, minimum, maximum, status):
    assert judge(value, minimum, maximum) == status
