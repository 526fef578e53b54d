import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_rising_edges_of_a_sine_fall_on_its_zero_crossings():
    frequency = 80e6
    time = [i * 1e-11 for i in range(5000)]
    lag = 0.3
    signal = [math.sin(2 * math.pi * frequency * t - lag) for t in time]
    edges = measure.rising_edges(time, signal, 0.0)
    assert len(edges) == 4
    for number, edge in enumerate(edges):
        assert edge == pytest.approx((number + lag / (2 * math.pi)) / frequency, abs=1e-14)


def test_rising_edges_ignore_falling_crossings():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.rising_edges(time, signal, 0.5) == [0.5, 2.5]


def test_rising_edge_is_interpolated_at_the_threshold():
    assert measure.rising_edges([0.0, 1.0], [0.0, 1.8], 0.45) == [pytest.approx(0.25)]


def test_time_that_does_not_increase_is_refused():
    with pytest.raises(MeasureError):
        measure.rising_edges([0.0, 1.0, 1.0], [0.0, 0.0, 1.0], 0.5)


def test_phase_error_sign_is_feedback_less_reference():
    errors = measure.phase_errors([10e-9, 22.5e-9], [10.2e-9, 22.3e-9])
    assert errors[0][1] == pytest.approx(0.2e-9)
    assert errors[1][1] == pytest.approx(-0.2e-9)


def test_lock_cycles_count_back_from_the_end():
    period = 12.5e-9
    ref = [i * period for i in range(20)]
    offsets = [500e-12] * 8 + [60e-12, -40e-12] + [10e-12] * 10
    fb = [t + offset for t, offset in zip(ref, offsets)]
    assert measure.lock_cycles(ref, fb, 50e-12) == 11


def test_lock_cycles_stop_at_a_late_miss_of_either_sign():
    period = 12.5e-9
    ref = [i * period for i in range(10)]
    early = [t + (-51e-12 if i == 7 else 0.0) for i, t in enumerate(ref)]
    late = [t + (51e-12 if i == 7 else 0.0) for i, t in enumerate(ref)]
    assert measure.lock_cycles(ref, early, 50e-12) == 2
    assert measure.lock_cycles(ref, late, 50e-12) == 2


def test_lock_cycles_of_a_loop_off_frequency_are_few():
    ref = [i * 12.5e-9 for i in range(200)]
    fb = [i * 12.5e-9 * 1.001 for i in range(200)]
    assert measure.lock_cycles(ref, fb, 50e-12) == 0


def test_lock_cycles_need_edges():
    with pytest.raises(MeasureError):
        measure.lock_cycles([], [1e-9], 50e-12)
    with pytest.raises(MeasureError):
        measure.lock_cycles([1e-9], [], 50e-12)


def test_power_of_a_steady_current():
    time = [0.0, 1e-9, 3e-9, 4e-9]
    current = [5e-3] * 4
    assert measure.average_power(time, current, 1.8, 1e-9, 4e-9) == pytest.approx(9e-3)


def test_power_of_a_ramp_is_its_mean_over_the_window():
    time = [0.0, 10e-9]
    current = [0.0, 10e-3]
    assert measure.average_power(time, current, 2.0, 5e-9, 10e-9) == pytest.approx(2.0 * 7.5e-3)
    assert measure.average_power(time, current, 2.0, 0.0, 5e-9) == pytest.approx(2.0 * 2.5e-3)


def test_power_window_outside_the_run_is_refused():
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1e-9], [1e-3, 1e-3], 1.8, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1e-9], [1e-3, 1e-3], 1.8, 1e-9, 1e-9)


def test_frequency_of_edges():
    edges = [i / 2.56e9 for i in range(30)]
    assert measure.frequency(edges) == pytest.approx(2.56e9)
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


def test_table_reads_named_columns():
    data = measure.read_table(CASES / "table_good.txt", ["time", "v(fb_pfd)"])
    assert data["time"] == [0.0, 1e-12, 2e-12]
    assert data["v(fb_pfd)"] == [0.0, 0.9, 1.8]


def test_table_that_is_missing_fails_clearly():
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_table(CASES / "no_such_table.txt", ["time"])


def test_table_without_the_column_fails_clearly():
    with pytest.raises(MeasureError, match="no column i\\(vvdd\\)"):
        measure.read_table(CASES / "table_good.txt", ["time", "i(vvdd)"])


def test_garbled_table_fails_clearly():
    with pytest.raises(MeasureError, match="table_garbled.txt:3"):
        measure.read_table(CASES / "table_garbled.txt", ["time", "v(ref_pfd)"])


def test_cut_table_fails_clearly():
    with pytest.raises(MeasureError, match="table_cut.txt:4: 2 fields"):
        measure.read_table(CASES / "table_cut.txt", ["time", "v(ref_pfd)"])


def test_empty_table_fails_clearly():
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(CASES / "table_empty.txt", ["time"])


def step_response(scale=1.0, cycles=60, period=12.5e-9, start=3e-9):
    return [(start + k * period, scale * 500e-12 * math.exp(-k / 12) * math.cos(k / 9)) for k in range(cycles)]


def test_model_agreement_of_a_known_difference():
    transistor = step_response()
    model = [(t, e + (20e-12 if k == 17 else 0.0)) for k, (t, e) in enumerate(step_response(start=0.0))]
    assert measure.model_error_pct(transistor, model, 500e-12) == pytest.approx(4.0)
    assert measure.model_error_pct(transistor, transistor, 500e-12) == 0.0


def test_model_agreement_catches_a_factor_of_two_either_way():
    transistor = step_response()
    assert measure.model_error_pct(transistor, step_response(2.0), 500e-12) == pytest.approx(100.0)
    assert measure.model_error_pct(step_response(2.0), transistor, 500e-12) == pytest.approx(100.0)
    assert measure.model_error_pct(transistor, step_response(0.5), 500e-12) == pytest.approx(50.0)


def test_model_agreement_catches_a_swapped_sign():
    assert measure.model_error_pct(step_response(), step_response(-1.0), 500e-12) == pytest.approx(200.0)
    assert measure.model_error_pct(step_response(), step_response(), -500e-12) == 0.0


def test_model_agreement_refuses_garbled_responses():
    good = step_response()
    with pytest.raises(MeasureError, match="60 transistor cycles against 59"):
        measure.model_error_pct(good, good[:-1], 500e-12)
    with pytest.raises(MeasureError, match="not a number"):
        measure.model_error_pct(good, good[:5] + [(good[5][0], float("nan"))] + good[6:], 500e-12)
    with pytest.raises(MeasureError, match="not the transistor cycle"):
        measure.model_error_pct(good, step_response(period=14e-9), 500e-12)
    with pytest.raises(MeasureError, match="empty"):
        measure.model_error_pct([], good, 500e-12)
    with pytest.raises(MeasureError, match="zero step"):
        measure.model_error_pct(good, good, 0.0)


def test_mean_over_a_window_of_a_ramp_and_a_step():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    assert measure.mean_over(time, [0.0, 1.0, 2.0, 3.0], 1e-9, 3e-9) == pytest.approx(2.0)
    assert measure.mean_over(time, [0.0, 0.0, 4.0, 4.0], 0.5e-9, 2e-9) == pytest.approx(4 / 3)
    with pytest.raises(MeasureError):
        measure.mean_over(time, [0.0] * 4, 2e-9, 4e-9)
    with pytest.raises(MeasureError):
        measure.mean_over(time, [0.0] * 4, 2e-9, 2e-9)


def pulse_train(edges, widths, amplitude, step=1e-12, stop=None):
    """A current of the given amplitude from each edge for its width (negative widths give negative pulses)."""
    stop = stop if stop is not None else edges[-1] + 12.5e-9
    time, current = [], []
    t = 0.0
    while t <= stop:
        value = 0.0
        for edge, width in zip(edges, widths):
            if edge <= t < edge + abs(width):
                value = math.copysign(amplitude, width)
        time.append(t)
        current.append(value)
        t += step
    return time, current


def test_cycle_charges_of_known_pulses():
    period = 12.5e-9
    edges = [5e-9 + k * period for k in range(4)]
    widths = [100e-12, -50e-12, 0.0, 200e-12]
    time, current = pulse_train(edges, widths, 400e-6)
    charges = measure.cycle_charges(time, current, edges, period)
    for charge, width in zip(charges, widths):
        assert charge == pytest.approx(400e-6 * width, abs=0.5e-15)


def test_cycle_charges_refuse_a_cycle_outside_the_run():
    time, current = [0.0, 10e-9], [0.0, 0.0]
    with pytest.raises(MeasureError):
        measure.cycle_charges(time, current, [9e-9], 12.5e-9)


def test_cycle_count_of_a_locked_loop():
    period = 12.5e-9
    ref = [5e-9 + k * period for k in range(10)]
    fb = [t + 20e-12 for t in ref] + [ref[-1] + period]
    count = measure.cycle_count(ref, fb, period)
    assert (count["ref"], count["fb"], count["slipped"]) == (10, 10, False)
    assert count["worst_error"] == pytest.approx(20e-12)


def test_cycle_count_sees_an_extra_edge_and_a_slip():
    period = 12.5e-9
    ref = [5e-9 + k * period for k in range(10)]
    extra = sorted(ref + [ref[4] + period / 2 + 1e-9])
    assert measure.cycle_count(ref, extra, period)["slipped"]
    drifting = [t + k * 0.5e-9 for k, t in enumerate(ref)]
    assert measure.cycle_count(ref, drifting, period)["slipped"]
    assert measure.cycle_count(ref, [], period)["slipped"]


def test_correction_gain_of_a_known_pump_in_any_order():
    errors = [3e-12, -2e-12, 8e-12, 1e-12, 5e-12]
    charges = [400e-6 * e + 1e-15 for e in errors]
    assert measure.correction_gain(errors, charges, 1e-12) == pytest.approx(400e-6)
    order = [4, 2, 0, 3, 1]
    assert measure.correction_gain([errors[i] for i in order], [charges[i] for i in order],
                                   1e-12) == pytest.approx(400e-6)
    assert measure.correction_gain(errors, [-q for q in charges], 1e-12) == pytest.approx(-400e-6)
    assert measure.correction_gain(errors, [2 * q for q in charges], 1e-12) == pytest.approx(800e-6)


def test_correction_gain_refuses_what_shows_no_sign():
    with pytest.raises(MeasureError, match="span"):
        measure.correction_gain([1e-12, 1.2e-12, 1.1e-12], [1e-15, 2e-15, 3e-15], 1e-12)
    with pytest.raises(MeasureError):
        measure.correction_gain([1e-12, 5e-12], [1e-15, 2e-15], 1e-12)
    with pytest.raises(MeasureError):
        measure.correction_gain([1e-12, 5e-12, 9e-12], [1e-15, 2e-15], 1e-12)
    with pytest.raises(MeasureError):
        measure.correction_gain([1e-12, 5e-12, math.nan], [1e-15, 2e-15, 3e-15], 1e-12)
