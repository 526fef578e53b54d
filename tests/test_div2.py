import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div2  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "div2"
FREQUENCY = 3e9
SUPPLY = 1.5
START = div2.SETTLE_NS * 1e-9


def square(t, period, delay, edge=0.1):
    """A clock of the supply's swing with linear edges edge periods long, rising at delay + k period."""
    phase = ((t - delay) / period) % 1.0
    if phase < edge:
        return SUPPLY * phase / edge
    if phase < 0.5:
        return SUPPLY
    if phase < 0.5 + edge:
        return SUPPLY * (1 - (phase - 0.5) / edge)
    return 0.0


def waveforms(points=16, extra_half=None, missed_half=None, half_divide=2, cycles=div2.CYCLES + 1):
    """Buffered clock, first and second divider outputs, with one output pulse added or taken out if asked."""
    period = 1 / FREQUENCY
    stop = START + cycles * period
    step = period / points
    time = [i * step for i in range(int(stop / step) + 2)]
    clock = [square(t, period, 0.3 * period) for t in time]
    half = [square(t, half_divide * period, 0.5 * period) for t in time]
    quarter = [square(t, 2 * half_divide * period, 0.7 * period) for t in time]
    if missed_half is not None:
        low, high = missed_half - 0.2 * period, missed_half + 1.4 * period
        half = [0.0 if low <= t <= high else v for t, v in zip(time, half)]
    if extra_half is not None:
        half = [max(v, square(t, period, extra_half)) if extra_half <= t <= extra_half + 0.7 * period else v
                for t, v in zip(time, half)]
    return time, clock, half, quarter


def fault(time, clock, half, quarter, frequency=FREQUENCY):
    return div2.division_fault(time, clock, half, quarter, frequency, SUPPLY, START, div2.CYCLES)


# edges
def test_swing_edges_fall_on_the_mid_level():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert div2.swing_edges(time, [0.0, 1.0, 0.0, 1.0, 0.0], 0.2, 0.8) == [pytest.approx(0.5),
                                                                         pytest.approx(2.5)]


def test_a_pulse_short_of_the_high_level_is_no_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert div2.swing_edges(time, [0.0, 0.7, 0.0, 1.0, 0.9, 1.0], 0.2, 0.8) == [pytest.approx(2.5)]


def test_a_dip_that_stays_above_the_low_level_is_no_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert div2.swing_edges(time, [0.0, 1.0, 0.3, 1.0, 1.0], 0.2, 0.8) == [pytest.approx(0.5)]


def test_edges_need_increasing_time_and_numbers():
    with pytest.raises(MeasureError):
        div2.swing_edges([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.2, 0.8)
    with pytest.raises(MeasureError):
        div2.swing_edges([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.2, 0.8)


# division
def test_a_divided_waveform_passes():
    assert fault(*waveforms()) is None


def test_a_missed_output_edge_fails():
    period = 1 / FREQUENCY
    result = fault(*waveforms(missed_half=START + 10.5 * period))
    assert result is not None and result.startswith("half period")


def test_a_doubled_output_edge_fails():
    period = 1 / FREQUENCY
    result = fault(*waveforms(extra_half=START + 11.8 * period))
    assert result is not None and result.startswith("half period")


def test_division_by_three_fails():
    result = fault(*waveforms(half_divide=3))
    assert result is not None and "half" in result


def test_the_wrong_input_frequency_fails_either_way():
    time, clock, half, quarter = waveforms(cycles=2 * div2.CYCLES + 1)
    assert fault(time, clock, half, quarter, FREQUENCY * 1.5) is not None
    assert fault(time, clock, half, quarter, FREQUENCY / 1.5) is not None


def test_a_clock_short_of_full_swing_fails():
    time, clock, half, quarter = waveforms()
    small = [0.3 + 0.5 * v for v in clock]
    assert fault(time, small, half, quarter) == "no full-swing clk edge in the window"


def test_a_next_divider_that_stops_fails():
    time, clock, half, quarter = waveforms()
    stopped = [v if t < START + 12 / FREQUENCY else 0.0 for t, v in zip(time, quarter)]
    assert "quarter" in fault(time, clock, half, stopped)


def test_a_run_shorter_than_the_window_fails():
    time, clock, half, quarter = waveforms()
    keep = len(time) // 2
    with pytest.raises(MeasureError):
        fault(time[:keep], clock[:keep], half[:keep], quarter[:keep])


# tables
def test_a_divided_table_passes():
    assert div2.judge(CASES / "divides.txt", FREQUENCY, SUPPLY) is None


def test_the_same_table_at_twice_the_frequency_fails():
    assert div2.judge(CASES / "divides.txt", 2 * FREQUENCY, SUPPLY) is not None


@pytest.mark.parametrize("name", ["garbled.txt", "no_quarter.txt", "missing.txt"])
def test_a_bad_table_fails(name):
    with pytest.raises(MeasureError):
        div2.judge(CASES / name, FREQUENCY, SUPPLY)


# search
def test_bisection_closes_on_the_threshold_from_below():
    fmax, trials = div2.bisect(lambda ghz: ghz <= 4.3, 2.0, 6.0, 6)
    assert 4.3 - 4.0 / 64 <= fmax <= 4.3
    assert len(trials) == 7
    assert all(passed == (ghz <= 4.3) for ghz, passed in trials)


def test_bisection_is_zero_when_the_bottom_fails():
    fmax, trials = div2.bisect(lambda ghz: False, 2.0, 6.0, 6)
    assert fmax == 0.0 and len(trials) == 1


def test_bisection_stays_below_the_top():
    fmax, _ = div2.bisect(lambda ghz: True, 2.0, 6.0, 6)
    assert fmax == pytest.approx(6.0 - 4.0 / 64)


# netlists
def test_subcircuit_ports_read_continued_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clkbuf vsup vss\n+ in out\nX1 a b c d\n.ends\n"
                       ".subckt div8 vreg vss clk clk_retime out\n.ends\n")
    assert div2.subcircuit_ports(netlist, "clkbuf") == ["vsup", "vss", "in", "out"]
    assert div2.subcircuit_ports(netlist, "div8") == div2.DIV8_PORTS
    assert div2.subcircuit_ports(netlist, "nocell") is None


def test_a_div8_without_the_retiming_clock_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clkbuf vsup vss in out\n.ends\n.subckt div8 vreg vss clk out\n.ends\n")
    with pytest.raises(SimulationError):
        div2.next_stage_includes(netlist)


def test_next_stages_in_the_cell_netlist_are_not_included_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clkbuf vsup vss in out\n.ends\n.subckt div8 vreg vss clk clk_retime out\n.ends\n")
    assert div2.next_stage_includes(netlist) == []
