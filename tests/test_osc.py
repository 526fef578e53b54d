import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def sine_run(frequency, stop, step=2e-12, phase=0.3, offset=0.0):
    time = [i * step for i in range(int(stop / step) + 1)]
    return time, [offset + math.sin(2 * math.pi * frequency * t - phase) for t in time]


def ladder(step=40e6, width=100e6, top=2.8e9):
    """Sixteen bands falling by step from top, each width wide, code 0 highest."""
    return {code: (top - code * step - width, top - code * step) for code in range(osc.BANDS)}


# frequency from edges
def test_count_frequency_reads_a_known_sine():
    time, signal = sine_run(2.56e9, 20e-9)
    frequency, first, last = osc.count_frequency(time, signal, 5e-9, 24)
    assert frequency == pytest.approx(2.56e9, rel=1e-6)
    assert first >= 5e-9
    assert last - first == pytest.approx(24 / 2.56e9, rel=1e-6)


def test_count_frequency_counts_rising_crossings_only():
    time, signal = sine_run(1e9, 40e-9)
    inverted = [-value for value in signal]
    assert osc.count_frequency(time, inverted, 2e-9, 10)[0] == pytest.approx(1e9, rel=1e-6)


def test_count_frequency_needs_enough_cycles():
    time, signal = sine_run(1e9, 10e-9)
    with pytest.raises(MeasureError):
        osc.count_frequency(time, signal, 5e-9, 24)


def test_count_frequency_refuses_a_flat_signal():
    time = [i * 1e-12 for i in range(1000)]
    with pytest.raises(MeasureError):
        osc.count_frequency(time, [0.1] * len(time), 0.0, 2)


# second harmonic on vctrl
def test_second_harmonic_peak_to_peak_ignores_dc_and_fundamental():
    fundamental = 2.5e9
    time = [i * 1e-12 for i in range(20001)]
    signal = [0.85 + 0.3 * math.sin(2 * math.pi * fundamental * t)
              + 0.06 * math.cos(2 * math.pi * 2 * fundamental * t + 0.7) for t in time]
    stop = 40 / fundamental
    ripple = osc.harmonic_peak_to_peak(time, signal, 2 * fundamental, 0.0, stop)
    assert ripple == pytest.approx(0.12, rel=1e-3)


def test_second_harmonic_window_outside_the_run_fails():
    time, signal = sine_run(1e9, 5e-9)
    with pytest.raises(MeasureError):
        osc.harmonic_peak_to_peak(time, signal, 2e9, 1e-9, 8e-9)


# coverage and overlap
def test_coverage_of_an_overlapping_ladder():
    low, high = osc.coverage(ladder())
    assert high == pytest.approx(2.8e9)
    assert low == pytest.approx(2.8e9 - 15 * 40e6 - 100e6)


def test_coverage_stops_at_a_gap():
    ranges = ladder()
    for code in range(10, osc.BANDS):
        low, high = ranges[code]
        ranges[code] = (low - 80e6, high - 80e6)
    low, high = osc.coverage(ranges)
    assert high == pytest.approx(2.8e9)
    assert low == pytest.approx(ranges[9][0])


def test_coverage_does_not_depend_on_the_order_given():
    ranges = ladder()
    reversed_ranges = {code: ranges[code] for code in reversed(range(osc.BANDS))}
    assert osc.coverage(reversed_ranges) == osc.coverage(ranges)


def test_coverage_follows_a_band_out_of_code_order():
    ranges = ladder()
    ranges[15] = (2.2e9, 2.25e9)
    ranges[7] = (2.1e9, 2.6e9)
    low, _ = osc.coverage(ranges)
    assert low == pytest.approx(2.1e9)


def test_least_overlap_of_the_ladder():
    overlap, code = osc.least_overlap(ladder())
    assert overlap == pytest.approx(60e6)


@pytest.mark.parametrize("worst", [2, 12])
def test_least_overlap_finds_the_worst_pair_wherever_it_is(worst):
    ranges = ladder()
    for code in range(worst + 1, osc.BANDS):
        low, high = ranges[code]
        ranges[code] = (low - 70e6, high - 70e6)
    other = 12 if worst == 2 else 2
    for code in range(other + 1, osc.BANDS):
        low, high = ranges[code]
        ranges[code] = (low - 20e6, high - 20e6)
    overlap, code = osc.least_overlap(ranges)
    assert code == worst
    assert overlap == pytest.approx(-10e6)


def test_least_overlap_does_not_depend_on_which_end_is_highest():
    ranges = ladder()
    flipped = {code: ranges[osc.BANDS - 1 - code] for code in range(osc.BANDS)}
    assert osc.least_overlap(flipped)[0] == pytest.approx(osc.least_overlap(ranges)[0])


@pytest.mark.parametrize("garble", ["missing", "inverted", "nan", "extra"])
def test_garbled_band_table_fails(garble):
    ranges = ladder()
    if garble == "missing":
        del ranges[7]
    elif garble == "inverted":
        ranges[3] = (ranges[3][1], ranges[3][0])
    elif garble == "nan":
        ranges[5] = (float("nan"), 2.6e9)
    else:
        ranges[16] = (2.0e9, 2.1e9)
    with pytest.raises(MeasureError):
        osc.coverage(ranges)
    with pytest.raises(MeasureError):
        osc.least_overlap(ranges)


# tuning either side of the search point
def test_tuning_either_side_and_gain():
    down, up, gain = osc.tuning(2.5e9, 2.55e9, 2.59e9)
    assert down == pytest.approx(100 * 0.05 / 2.55)
    assert up == pytest.approx(100 * 0.04 / 2.55)
    assert gain == pytest.approx(0.09e9 / 0.9)


def test_tuning_with_falling_frequency_has_negative_gain():
    down, up, gain = osc.tuning(2.59e9, 2.55e9, 2.5e9)
    assert down < 0 and up < 0 and gain < 0


# a bench table
def test_read_point_of_a_written_table(tmp_path):
    frequency = 2.6e9
    path = tmp_path / "point.txt"
    rows = [" ".join(osc.COLUMNS)]
    for i in range(int(75e-9 / 2e-12)):
        t = 58e-9 + i * 2e-12
        wave = 0.45 * math.sin(2 * math.pi * frequency * t)
        ripple = 0.85 + 0.02 * math.sin(2 * math.pi * 2 * frequency * t)
        rows.append(f"{t:.9e} {0.6 + wave:.9e} {0.6 - wave:.9e} {ripple:.9e}")
    path.write_text("\n".join(rows) + "\n")
    found, amplitude, vctrl_ripple = osc.read_point(path)
    assert found == pytest.approx(frequency, rel=1e-5)
    assert amplitude == pytest.approx(0.9, rel=1e-3)
    assert vctrl_ripple == pytest.approx(0.04, rel=1e-2)


def test_read_point_of_a_garbled_table_fails():
    with pytest.raises(MeasureError):
        osc.read_point(CASES / "table_garbled.txt")


def test_read_point_of_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        osc.read_point(tmp_path / "none.txt")


# deck
class Corner:
    name = "tt"

    @staticmethod
    def includes(top=True):
        return "* includes"


def test_settle_run_stands_in_for_its_own_point():
    points = [(3, vctrl, f"band3_{vctrl}.txt") for vctrl in osc.VCTRL_POINTS] + [(8, 0.85, "settle.txt")]
    deck = osc.cold_deck(Corner, points, "settle.txt")
    assert deck.count(f"tran 2p {osc.STOP_NS}n ") == len(points) - 1
    assert deck.count("wrdata settle.txt ") == 1
    assert deck.count(f"tran 2p {osc.SETTLED_NS + osc.STOP_NS - osc.COUNT_START_NS}n ") == 1
    assert "wrdata band3_0.4.txt " in deck
    assert "v(xvco.vgp)" in deck.split("wrdata settle.txt")[1].splitlines()[0]


def test_warm_points_take_the_state_of_their_own_control_voltage():
    states = {(5, vctrl): {node: vctrl + index / 10 for index, node in enumerate(osc.STATE_NODES)}
              for vctrl in (0.4, 1.3)}
    deck = osc.warm_deck(Corner, [(3, 1.3, "high.txt"), (12, 0.4, "low.txt")], states)
    high, low = deck.split("wrdata high.txt")
    assert "alterparam code=3\n" in high and "alterparam code=12\n" in low
    assert "alterparam s_vgp=1.800000\n" in high and "alterparam s_vgp=0.900000\n" in low
    assert "alterparam s_zero=1.700000\n" in high
    assert deck.count(f"tran 2p {osc.WARM_STOP_NS}n {osc.WARM_COUNT_START_NS - 2}n ") == 2
    assert "v(xlpf.zero)={s_zero}" in deck
    assert "v(tankp)=0.62" not in deck and "v(vcp)={vc}" not in deck


# warm start state
def test_nearest_state_by_code_at_the_same_control_voltage():
    states = {(3, 0.4): "low3", (12, 0.4): "low12", (3, 0.85): "mid3", (8, 0.85): "mid8", (12, 0.85): "mid12"}
    assert osc.nearest_state(0, 0.4, states) == "low3"
    assert osc.nearest_state(9, 0.4, states) == "low12"
    assert osc.nearest_state(7, 0.4, states) == "low3"
    assert osc.nearest_state(10, 0.85, states) == "mid8"
    assert osc.nearest_state(11, 0.85, states) == "mid12"
    assert osc.nearest_state(6, 0.85, states) == "mid8"


def test_nearest_state_of_a_control_voltage_without_a_cold_run_fails():
    with pytest.raises(MeasureError):
        osc.nearest_state(4, 1.3, {(3, 0.4): "low3"})


def test_start_state_at_the_last_rise_through_the_kick():
    time, signal = sine_run(2.5e9, 4e-9, phase=0.0)
    nodes = {"tankp": [0.6 + v / 2 for v in signal], "tankn": [0.6 - v / 2 for v in signal],
             "vgp": [1.0 + t * 1e6 for t in time]}
    state = osc.start_state(time, nodes, kick=0.5)
    rise = (9 + 1 / 12) / 2.5e9
    assert state["tankp"] - state["tankn"] == pytest.approx(0.5, abs=1e-9)
    assert state["vgp"] == pytest.approx(1.0 + rise * 1e6, abs=2e-12 * 1e6)


def test_start_state_ignores_a_fall_through_the_kick():
    time = [0.0, 1.0, 2.0, 3.0]
    nodes = {"tankp": [1.0, 0.6, 0.5, 0.2], "tankn": [0.0, 0.0, 0.0, 0.0]}
    with pytest.raises(MeasureError):
        osc.start_state(time, nodes, kick=0.55)


def test_start_state_of_a_table_without_state_nodes_fails():
    with pytest.raises(MeasureError):
        osc.read_state(CASES / "table_garbled.txt")


def test_state_of_the_settle_run_is_taken_before_the_short_runs_stop(tmp_path):
    frequency = 2.5e9
    path = tmp_path / "settle.txt"
    rows = ["time " + " ".join(f"v({node})" for node in osc.STATE_NODES)]
    for i in range(int(20e-9 / 2e-12)):
        t = 58e-9 + i * 2e-12
        wave = 0.5 * math.sin(2 * math.pi * frequency * t)
        gate = 1.0 + (t - 58e-9) * 1e7
        rows.append(f"{t:.9e} {0.6 + wave:.9e} {0.6 - wave:.9e} " + " ".join(f"{gate:.9e}" for _ in range(6)))
    path.write_text("\n".join(rows) + "\n")
    state = osc.read_state(path)
    assert state["xvco.vgp"] == pytest.approx(1.0 + (osc.STOP_NS - 58) * 1e-9 * 1e7, abs=0.005)
    assert state["xvco.vgp"] < 1.0 + (osc.STOP_NS - 58) * 1e-9 * 1e7


def saved_and_written(deck):
    """For every transient of a deck, the vectors saved after its reset and those its wrdata writes."""
    runs = []
    for block in deck.split("reset\n")[1:]:
        lines = block.splitlines()
        saved = lines[0].split()[1:] if lines[0].startswith("save ") else []
        written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
        runs.append((saved, written))
    return runs


def test_every_run_saves_exactly_what_it_writes():
    states = {(3, vctrl): {node: 0.5 for node in osc.STATE_NODES} for vctrl in osc.VCTRL_POINTS}
    cold = osc.cold_deck(Corner, [(3, 0.4, "low.txt"), (8, 0.85, "settle.txt")], "settle.txt")
    warm = osc.warm_deck(Corner, [(4, 0.4, "a.txt"), (5, 1.3, "b.txt")], states)
    runs = saved_and_written(cold) + saved_and_written(warm)
    assert len(runs) == 4
    for saved, written in runs:
        assert saved and saved == written
    assert "v(xvco.vbias)" in runs[0][0] and "v(xvco.vbias)" not in runs[2][0]
