# Load sweep settling tests

from measure.settling import settling_points

CORNERS = ["tt", "slow_cold"]
LOADS_PF = [2, 10]


def test_every_point_read():
    lines = ["settling tt cload=2e-12: settle_us=0.41",
             "settling tt cload=1e-11: settle_us=0.73",
             "settling slow_cold cload=2e-12: settle_us=0.52",
             "settling slow_cold cload=1e-11: settle_us=0.95",
             "Not a sign-off. Schematic of rajamp_bias"]
    points, failures = settling_points(lines, CORNERS, LOADS_PF)
    print(points)
    assert failures == []
    assert points == {"tt": {2: 0.41, 10: 0.73}, "slow_cold": {2: 0.52, 10: 0.95}}


def test_missing_failed_and_stray_runs_are_failures():
    lines = ["settling tt cload=2e-12: settle_us=0.41",
             "settling tt cload=1e-11: measure.settle: still outside 0.9 +/- 0.0005 V at the end of the record",
             "settling slow_cold cload=2e-12: settle_us=0.52",
             "settling slow_cold cload=5e-12: settle_us=0.60"]
    points, failures = settling_points(lines, CORNERS, LOADS_PF)
    print(failures)
    assert points == {"tt": {2: 0.41}, "slow_cold": {2: 0.52}}
    assert len(failures) == 3
    assert "run failed" in failures[0]
    assert failures[1] == "settling slow_cold cload=5e-12: not a corner and load of the sweep"
    assert failures[2] == "settling slow_cold at 10 pF: no run printed"


def test_no_output_fails_every_point():
    points, failures = settling_points([], CORNERS, LOADS_PF)
    assert points == {"tt": {}, "slow_cold": {}}
    assert len(failures) == 4
