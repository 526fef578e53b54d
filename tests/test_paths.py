import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import paths  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "paths"
PERIOD = 781.25e-12


def test_sensitivity_has_sign_and_scale():
    assert paths.sensitivity(100e-12, 90e-12, 0.05) == pytest.approx(-100e-12)
    assert paths.sensitivity(90e-12, 100e-12, 0.05) == pytest.approx(100e-12)


@pytest.mark.parametrize("low, high, step", [(None, 1e-12, 0.05), (float("nan"), 1e-12, 0.05), (0, 1e-12, 0)])
def test_sensitivity_refuses_missing_input(low, high, step):
    with pytest.raises(paths.PathError):
        paths.sensitivity(low, high, step)


def test_wrapped_removes_whole_periods():
    assert paths.wrapped(3 * PERIOD + 10e-12, PERIOD) == pytest.approx(10e-12)
    assert paths.wrapped(-2 * PERIOD - 10e-12, PERIOD) == pytest.approx(-10e-12)


def test_phase_is_taken_from_the_last_clock_edge():
    clock = [0.0, PERIOD, 2 * PERIOD]
    assert paths.phase_against(PERIOD + 300e-12, clock, PERIOD) == pytest.approx(300e-12)
    with pytest.raises(paths.PathError):
        paths.phase_against(-1e-12, clock, PERIOD)


def test_phase_spread_in_either_order_and_across_the_wrap():
    assert paths.phase_spread([300e-12, 320e-12, 310e-12], PERIOD) == pytest.approx(20e-12)
    assert paths.phase_spread([320e-12, 300e-12], PERIOD) == pytest.approx(20e-12)
    assert paths.phase_spread([PERIOD - 5e-12, 5e-12], PERIOD) == pytest.approx(10e-12)
    with pytest.raises(paths.PathError):
        paths.phase_spread([300e-12], PERIOD)


def test_first_failure_finds_the_edge_from_both_sides():
    def passes(value):
        return value < 0.3

    assert paths.first_failure(passes, 0.0, 1.0, 12) == pytest.approx(0.3, abs=1e-3)
    assert paths.first_failure(lambda value: value > -0.2, 0.0, -1.0, 12) == pytest.approx(-0.2, abs=1e-3)
    with pytest.raises(paths.PathError):
        paths.first_failure(passes, 0.5, 1.0, 4)


SKEW_COLUMNS = ["time", "v(clk_half)", "v(clk_quarter)", "v(xdiv8.retimed)", "v(fb_reg)"]


def test_skew_timing_of_a_known_table():
    data = paths.read_table(CASES / "skew_timing.txt", SKEW_COLUMNS)
    capture, delay, lead = paths.skew_timing(data, 0.75, 0.5e-9, PERIOD)
    assert capture == pytest.approx(1e-9 + 2 * PERIOD, abs=1e-12)
    assert delay == pytest.approx(2.85e-9 - 1e-9 - 2 * PERIOD, abs=1e-12)
    assert lead == pytest.approx(2e-9 - 1e-9 - PERIOD, abs=1e-12)


def test_skew_timing_needs_a_falling_data_edge():
    data = paths.read_table(CASES / "skew_timing.txt", SKEW_COLUMNS)
    data["v(xdiv8.retimed)"] = [1.5] * len(data["time"])
    with pytest.raises(paths.PathError):
        paths.skew_timing(data, 0.75, 0.5e-9, PERIOD)


def test_detector_edges_of_a_known_table():
    data = paths.read_table(CASES / "detector_edges.txt", paths.FB_COLUMNS)
    fb, delay = paths.detector_edges(data, 0.9, 0.9, 0.0)
    assert fb == pytest.approx(2.3e-9, abs=1e-13)
    assert delay == pytest.approx(0.8e-9, abs=1e-13)


def test_detector_edges_need_an_edge_after_the_start():
    data = paths.read_table(CASES / "detector_edges.txt", paths.FB_COLUMNS)
    with pytest.raises(paths.PathError):
        paths.detector_edges(data, 0.9, 0.9, 3e-9)


def test_garbled_and_missing_tables_fail():
    with pytest.raises(MeasureError):
        paths.read_table(CASES / "detector_garbled.txt", paths.FB_COLUMNS)
    with pytest.raises(MeasureError):
        paths.read_table(CASES / "no_such_table.txt", paths.FB_COLUMNS)


def test_unwrapped_shift_sums_steps_within_half_a_period():
    tank = 399.6e-12
    edges = [5 * tank + 130e-12, 2 * tank, 7 * tank - 120e-12]
    assert paths.unwrapped_shift(edges, tank) == pytest.approx(-250e-12)
    assert paths.unwrapped_shift(edges[::-1], tank) == pytest.approx(250e-12)
    assert paths.wrapped(edges[2] - edges[0], tank) == pytest.approx(149.6e-12)
    with pytest.raises(paths.PathError):
        paths.unwrapped_shift([1e-9], tank)


def test_supply_points_chain_through_the_nominal_run(monkeypatch, tmp_path):
    class Corner:
        name, workdir, vdd, vreg, fref = "sc", tmp_path, 1.71, 1.425, 78.2e6

    tank = 1 / (paths.N_DIV * Corner.fref)
    runs = []

    # each run starts its dividers in another state, so its fb edge lands whole tank periods away
    def delays(self, name, vreg, vdd):
        runs.append(name)
        fb = 1e-9 - 2800e-12 * (vreg - 1.425) - 20e-12 * (vdd - 1.71) + len(runs) * 3 * tank
        return fb, 0.9e-9 - 2700e-12 * (vreg - 1.425)

    monkeypatch.setattr(paths.Paths, "delays", delays)
    report = paths.Paths(Corner).sensitivities(nominal=False)
    assert runs[0] == "supply_nominal" and len(runs) == 5
    assert "ref_delay_ps" not in report
    assert report["fb_vreg_ps_per_v"] == pytest.approx(-2800)
    assert report["vreg_difference_ps_per_v"] == pytest.approx(-100)
    assert report["fb_vdd_ps_per_v"] == pytest.approx(-20)
    runs.clear()
    assert paths.Paths(Corner).sensitivities()["ref_delay_ps"] == pytest.approx(900)


def levels(time, rises, falls, high=1.5):
    """A signal that rises at each time in rises and falls at each in falls, between grid points."""
    changes = sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls])
    start = 0.0 if not changes or changes[0][1] == high else high
    values = []
    for t in time:
        value = start
        for when, level in changes:
            if when <= t:
                value = level
        values.append(value)
    return values


def test_ripple_slack_takes_the_least_over_both_data_edges():
    time = [i * 0.01e-9 + 0.005e-9 for i in range(1000)]
    clock = levels(time, [1e-9, 3e-9, 5e-9, 7e-9], [2e-9, 4e-9, 6e-9, 8e-9])
    data = levels(time, [2.7e-9], [5.8e-9])
    assert paths.ripple_slack(time, data, clock, 0.75, 0.5e-9) == pytest.approx(0.3e-9, abs=0.011e-9)
    data = levels(time, [4.6e-9], [2.9e-9])
    assert paths.ripple_slack(time, data, clock, 0.75, 0.5e-9) == pytest.approx(0.1e-9, abs=0.011e-9)
    assert paths.ripple_slack(time, data, clock, 0.75, 3.5e-9) == pytest.approx(0.4e-9, abs=0.011e-9)


def test_ripple_slack_needs_a_counter_edge_before_a_clock_edge():
    time = [i * 0.01e-9 + 0.005e-9 for i in range(1000)]
    clock = levels(time, [1e-9, 3e-9], [2e-9, 4e-9])
    with pytest.raises(paths.PathError):
        paths.ripple_slack(time, [0.0] * len(time), clock, 0.75, 0.5e-9)
    with pytest.raises(paths.PathError):
        paths.ripple_slack(time, levels(time, [5e-9], []), clock, 0.75, 0.5e-9)


def test_ripple_slacks_fail_without_the_supply_runs(tmp_path):
    class Corner:
        name, workdir, vdd, vreg, fref = "tt", tmp_path, 1.8, 1.5, 80e6

    with pytest.raises(paths.PathError):
        paths.Paths(Corner).ripple_slacks()
