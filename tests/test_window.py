import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import window  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "window"
VDD = 1.8
LEVEL = VDD / 2
STEP = 10e-9
SWEEP = 100e-6


def triangle(low=0.30, high=1.40):
    """vctrl rising from low to high over SWEEP, then falling back."""
    count = int(2 * SWEEP / STEP) + 1
    time = [i * STEP for i in range(count)]
    control = [low + (high - low) * (t / SWEEP if t <= SWEEP else 2 - t / SWEEP) for t in time]
    return time, control


def comparator(control, rise, fall, asserted_below):
    """An ideal output with hysteresis: it switches at rise while vctrl rises and at fall while it falls."""
    state = False
    out = []
    for value in control:
        if asserted_below:
            state = value <= fall or (state and value < rise)
        else:
            state = value >= rise or (state and value > fall)
        out.append(VDD if state else 0.0)
    return out


def points(rise_low=0.51, fall_low=0.49, rise_high=1.21, fall_high=1.19):
    time, control = triangle()
    low = comparator(control, rise_low, fall_low, asserted_below=True)
    high = comparator(control, rise_high, fall_high, asserted_below=False)
    found = window.switching_points(time, control, low, LEVEL, "low", asserted_below=True)
    found.update(window.switching_points(time, control, high, LEVEL, "high", asserted_below=False))
    return found


# switching points
def test_switching_points_each_way():
    found = points()
    assert found["low_rise_v"] == pytest.approx(0.51, abs=2e-4)
    assert found["low_fall_v"] == pytest.approx(0.49, abs=2e-4)
    assert found["high_rise_v"] == pytest.approx(1.21, abs=2e-4)
    assert found["high_fall_v"] == pytest.approx(1.19, abs=2e-4)


def test_hysteresis_is_the_smaller_of_the_two():
    assert window.hysteresis_mv(points(0.51, 0.49, 1.206, 1.194)) == pytest.approx(12, abs=0.5)
    assert window.hysteresis_mv(points(0.506, 0.494, 1.21, 1.19)) == pytest.approx(12, abs=0.5)


def test_threshold_error_is_the_worst_point_from_either_side():
    assert window.threshold_error_mv(points(0.53, 0.49, 1.21, 1.19)) == pytest.approx(30, abs=0.5)
    assert window.threshold_error_mv(points(0.51, 0.49, 1.21, 1.165)) == pytest.approx(35, abs=0.5)


def test_an_output_of_the_wrong_polarity_fails():
    time, control = triangle()
    inverted = [VDD - v for v in comparator(control, 0.51, 0.49, asserted_below=True)]
    with pytest.raises(MeasureError, match="low is asserted while vctrl rises"):
        window.switching_points(time, control, inverted, LEVEL, "low", asserted_below=True)


def test_low_and_high_swapped_fail():
    time, control = triangle()
    low = comparator(control, 0.51, 0.49, asserted_below=True)
    with pytest.raises(MeasureError, match="high is released"):
        window.switching_points(time, control, low, LEVEL, "high", asserted_below=False)


def test_chatter_fails():
    time, control = triangle()
    low = comparator(control, 0.51, 0.49, asserted_below=True)
    # a release and a second assertion 200 ns after the first one, while vctrl still falls
    first = next(i for i in range(len(time)) if time[i] > SWEEP and low[i] > LEVEL)
    for i in range(first + 10, first + 20):
        low[i] = 0.0
    with pytest.raises(MeasureError):
        window.switching_points(time, control, low, LEVEL, "low", asserted_below=True)


def test_an_output_that_never_switches_fails():
    time, control = triangle(0.60, 1.40)
    low = [0.0 for _ in time]
    with pytest.raises(MeasureError, match="never switches"):
        window.switching_points(time, control, low, LEVEL, "low", asserted_below=True)


# delay
def stepped(delay, threshold=0.505, rising_output=False):
    time = [i * 1e-9 for i in range(3000)]
    control = [0.40 if t < 1e-6 else 0.60 for t in time]
    switch = 1e-6 + delay
    output = [(VDD if t >= switch else 0.0) if rising_output else (0.0 if t >= switch else VDD) for t in time]
    return time, control, output


def test_step_delay_from_the_switching_point():
    time, control, output = stepped(40e-9)
    delay = window.step_delay(time, control, output, LEVEL, 0.5e-6, 2.5e-6, 0.505, output_rising=False)
    # vctrl jumps within one sample, so it passes its point half a sample after 1 us
    assert delay == pytest.approx(40e-9, abs=1.5e-9)


def test_step_delay_wants_the_edge_it_was_asked_for():
    time, control, output = stepped(40e-9, rising_output=True)
    with pytest.raises(MeasureError, match="0 output edges"):
        window.step_delay(time, control, output, LEVEL, 0.5e-6, 2.5e-6, 0.505, output_rising=False)


def test_an_output_ahead_of_its_input_fails():
    time, control, output = stepped(-200e-9)
    with pytest.raises(MeasureError, match="before vctrl passes"):
        window.step_delay(time, control, output, LEVEL, 0.5e-6, 2.5e-6, 0.505, output_rising=False)


# tables
def test_table_without_a_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        window.judge(CASES / "no_step.txt", VDD)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        window.judge(CASES / "garbled.txt", VDD)


def test_missing_table_fails():
    with pytest.raises(MeasureError, match="cannot be read"):
        window.judge(CASES / "absent.txt", VDD)


# the ripple run
def ripple_table(path, shift):
    time, low_ramp = triangle(0.46, 0.54)
    _, high_ramp = triangle(1.16, 1.24)
    columns = {
        "v(ramp_low)": low_ramp, "v(ramp_high)": high_ramp,
        "v(low_low)": comparator(low_ramp, 0.5075 + shift, 0.4925 + shift, asserted_below=True),
        "v(high_high)": comparator(high_ramp, 1.2075 - shift, 1.1925 - shift, asserted_below=False),
        "v(clean_low_low)": comparator(low_ramp, 0.5075, 0.4925, asserted_below=True),
        "v(clean_high_high)": comparator(high_ramp, 1.2075, 1.1925, asserted_below=False)}
    names = window.RIPPLE_COLUMNS[1:]
    with open(path, "w") as out:
        out.write(" ".join(window.RIPPLE_COLUMNS) + "\n")
        for i in range(0, len(time), 10):
            out.write(" ".join([f"{time[i]:.6e}"] + [f"{columns[name][i]:.6f}" for name in names]) + "\n")
    return path


def test_ripple_shift_against_the_clean_pair(tmp_path):
    found = window.ripple_points(ripple_table(tmp_path / "ripple.txt", 0.003), VDD)
    assert found["ripple_shift_max_mv"] == pytest.approx(3, abs=0.2)
    assert found["ripple_low_rise_v"] == pytest.approx(0.5105, abs=2e-4)
    assert found["ripple_high_fall_v"] == pytest.approx(1.1895, abs=2e-4)


# mismatch samples
def corner_with(tmp_path, header_text):
    header = tmp_path / "tt.spice"
    header.write_text(header_text)
    return window.Corner("tt", header, tmp_path / "cells.spice", tmp_path, 1.8, 1.5, 80e6, 27)


def test_mismatch_header_switches_mismatch_on_with_its_seed(tmp_path):
    corner = corner_with(tmp_path, ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n.temp 27\n")
    sample = window.mismatch_corner(corner, 7)
    text = sample.header.read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    assert text.count(".option seed") == 1 and ".option seed=7" in text
    assert sample.workdir == tmp_path / "seed7"


def test_header_without_a_mismatch_switch_fails(tmp_path):
    corner = corner_with(tmp_path, ".temp 27\n")
    with pytest.raises(window.SimulationError):
        window.mismatch_corner(corner, 1)
