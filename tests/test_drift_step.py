import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift_step  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

VDD = 1.8
PERIOD = 12.5e-9


# band and reference
def test_high_vctrl_steps_to_the_faster_band():
    assert drift_step.next_code(9, 1.22) == 8
    assert drift_step.next_code(9, 0.48) == 10


def test_no_band_beyond_the_ends():
    with pytest.raises(MeasureError):
        drift_step.next_code(0, 1.22)
    with pytest.raises(MeasureError):
        drift_step.next_code(15, 0.48)


def test_reference_within_range_is_kept():
    fref, code = drift_step.reference_for(32 * 80.4e6, 8)
    assert fref == pytest.approx(80.4e6)
    assert code == 8


def test_a_fast_band_sends_the_search_to_a_higher_code_and_a_slow_one_lower():
    assert drift_step.reference_for(32 * 82.5e6, 8) == (None, 9)
    assert drift_step.reference_for(32 * 77.5e6, 8) == (None, 7)


# timing
def test_reference_lands_on_the_first_fb_edge_it_can_reach():
    delay = drift_step.aligned_source_delay([20e-9], 2e-9, PERIOD, 0.1e-9)
    assert delay == pytest.approx(20e-9 - 2e-9 - 100e-12)
    late = drift_step.aligned_source_delay([1e-9], 2e-9, PERIOD, 0.1e-9)
    assert late == pytest.approx(1e-9 - 2e-9 - 100e-12 + PERIOD)


def test_no_fb_edge_fails():
    with pytest.raises(MeasureError):
        drift_step.aligned_source_delay([], 2e-9, PERIOD, 0.1e-9)


def test_error_at_takes_the_last_edge_before():
    errors = [(10e-9, 5e-12), (22.5e-9, -7e-12), (35e-9, 3e-12)]
    assert drift_step.error_at(errors, 30e-9) == pytest.approx(-7e-12)
    with pytest.raises(MeasureError):
        drift_step.error_at(errors, 5e-9)


def test_level_and_switch_times_of_a_pulse():
    time = [i * 1e-9 for i in range(100)]
    signal = [VDD if 30 <= i < 60 else 0.0 for i in range(100)]
    assert drift_step.level_at(time, signal, 40e-9, VDD / 2) == 1
    assert drift_step.level_at(time, signal, 70e-9, VDD / 2) == 0
    switched = sorted(drift_step.switch_times(time, signal, VDD / 2, 10e-9))
    assert switched == [pytest.approx(29.5e-9), pytest.approx(59.5e-9)]
    assert drift_step.switch_times(time, signal, VDD / 2, 65e-9) == []


# deck
class FakeBench:
    def __init__(self, circuit):
        self.corner = SimpleNamespace(fref=80e6)
        self.vdd = VDD
        self.text = circuit

    def circuit(self, code, hold, idle, reference, presets):
        return self.text


CIRCUIT = "\n".join(["vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0", "vband3 band3 0 1.8",
                     "vhold hold 0 0", "xpll vdd 0 iglcgen"])


def test_deck_switches_hold_and_each_changed_bit():
    schedule = (200e-9, 212.5e-9, 300e-9)
    deck = drift_step.drift_deck(FakeBench(CIRCUIT), 8, 7, {}, 5e-9, schedule, 800e-9, "table.txt")
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith(("vband", "vhold"))}
    assert "2.000000e-07 0 2.001000e-07 1.8 3.000000e-07 1.8 3.001000e-07 0" in lines["vhold"]
    # code 8 is 1000 and code 7 is 0111: every bit changes at the band time
    for bit, (before, after) in enumerate([(0, 1), (0, 1), (0, 1), (1, 0)]):
        assert f"2.125000e-07 {before * VDD:.3f} 2.126000e-07 {after * VDD:.3f}" in lines[f"vband{bit}"]


def test_deck_without_a_hold_source_fails():
    circuit = CIRCUIT.replace("vhold hold 0 0", "")
    with pytest.raises(SimulationError, match="hold"):
        drift_step.drift_deck(FakeBench(circuit), 8, 7, {}, 5e-9, (200e-9, 212.5e-9, 300e-9), 800e-9, "t.txt")


# summary
def run_data(shift_after=-500e-12):
    """Twenty reference cycles: fb on time, then leading by shift_after from the release; high falls at 120 ns."""
    step = 0.1e-9
    time = [i * step for i in range(int(20 * PERIOD / step))]
    ref_edges = [k * PERIOD + 1e-9 for k in range(20)]
    release = 8 * PERIOD + 1.5e-9
    fb_edges = [t + (shift_after if t > release else 0.0) for t in ref_edges]
    data = {"time": time,
            "v(vctrl)": [1.2 - 0.2 * min(max((t - 50e-9) / 50e-9, 0.0), 1.0) for t in time],
            "v(vctrl_low)": [0.0 for _ in time],
            "v(vctrl_high)": [VDD if t < 120e-9 else 0.0 for t in time]}
    return data, ref_edges, fb_edges, (4 * PERIOD + 1.5e-9, 5 * PERIOD + 1.5e-9, release)


def test_summary_reads_each_event():
    data, ref_edges, fb_edges, schedule = run_data()
    report, errors = drift_step.summary(data, ref_edges, fb_edges, schedule, PERIOD, VDD)
    assert report["vctrl_before_v"] == pytest.approx(1.2, abs=1e-3)
    assert report["vctrl_end_v"] == pytest.approx(1.0, abs=1e-3)
    assert report["phase_before_ps"] == pytest.approx(0.0, abs=0.1)
    assert report["phase_end_ps"] == pytest.approx(-500, abs=0.1)
    assert report["phase_peak_after_ps"] == pytest.approx(500, abs=0.1)
    assert (report["high_before"], report["high_end"], report["low_end"]) == (1, 0, 0)
    assert report["high_switches"] == 1
    assert report["high_switch_after_release_ns"] == pytest.approx((120e-9 - schedule[2]) * 1e9, abs=0.2)
    assert report["low_switches"] == 0
    assert report["lock_cycles_end"] == 0


def test_summary_of_a_lagging_fb_has_the_other_sign():
    data, ref_edges, fb_edges, schedule = run_data(shift_after=300e-12)
    report, _ = drift_step.summary(data, ref_edges, fb_edges, schedule, PERIOD, VDD)
    assert report["phase_end_ps"] == pytest.approx(300, abs=0.1)


def test_summary_without_edges_after_the_hold_fails():
    data, ref_edges, fb_edges, schedule = run_data()
    late = (schedule[0], schedule[1], 30 * PERIOD)
    with pytest.raises(MeasureError):
        drift_step.summary(data, ref_edges, fb_edges, late, PERIOD, VDD)
