import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREF = 81.8e6
PERIOD = 1 / FREF


def samples(function, cycles=8, step=4e-12, jitter=True):
    """Non-uniform time steps, as a transient writes them."""
    time, t = [], 0.0
    number = 0
    while t <= cycles * PERIOD:
        time.append(t)
        number += 1
        t += step * (1.0 + (0.6 if jitter and number % 3 == 0 else 0.0))
    return time, [function(t) for t in time]


def test_sine_of_known_amplitude():
    time, values = samples(lambda t: 0.9 + 2e-3 * math.sin(2 * math.pi * FREF * t + 0.7))
    amplitude = spur.fourier_amplitude(time, values, FREF, 1.5 * PERIOD, 5)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)


def test_harmonics_are_told_apart():
    def ripple(t):
        return 1e-3 * math.cos(2 * math.pi * FREF * t) + 0.25e-3 * math.sin(4 * math.pi * FREF * t)
    time, values = samples(ripple)
    assert spur.fourier_amplitude(time, values, FREF, PERIOD, 5) == pytest.approx(1e-3, rel=2e-3)
    assert spur.fourier_amplitude(time, values, 2 * FREF, PERIOD, 10) == pytest.approx(0.25e-3, rel=2e-3)


def test_drift_of_the_control_voltage_is_not_read_as_ripple():
    drift = 50e-6 / PERIOD
    time, values = samples(lambda t: 0.85 + drift * t + 1e-4 * math.sin(2 * math.pi * FREF * t))
    assert spur.fourier_amplitude(time, values, FREF, PERIOD, 5) == pytest.approx(1e-4, rel=1e-2)


def test_tank_frequency_on_the_control_node_stays_out_of_the_sum():
    def node(t):
        return 0.85 + 0.07 * math.sin(2 * math.pi * 5.2e9 * t) + 1e-3 * math.sin(2 * math.pi * FREF * t)
    time, values = samples(node, step=1e-12, jitter=False)
    assert spur.fourier_amplitude(time, values, FREF, PERIOD, 5) == pytest.approx(1e-3, rel=0.05)


def test_narrow_band_fm_sideband():
    # 100 MHz/V and 1 mV at 80 MHz: a modulation index of 1.25e-3, each sideband -64.1 dBc
    assert spur.spur_dbc(100e6, 1e-3, 80e6) == pytest.approx(20 * math.log10(1.25e-3 / 2), abs=1e-9)
    assert spur.spur_dbc(100e6, 1e-3, 80e6) == pytest.approx(-64.08, abs=0.01)


def test_twice_the_ripple_is_six_db_more_and_the_second_harmonic_six_db_less():
    base = spur.spur_dbc(150e6, 2e-3, FREF)
    assert spur.spur_dbc(150e6, 4e-3, FREF) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.spur_dbc(150e6, 2e-3, 2 * FREF) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("gain, amplitude, offset", [(0, 1e-3, FREF), (-100e6, 1e-3, FREF),
                                                     (100e6, 0.0, FREF), (100e6, 1e-3, 0.0)])
def test_spur_of_nonsense_fails(gain, amplitude, offset):
    with pytest.raises(MeasureError):
        spur.spur_dbc(gain, amplitude, offset)


def test_window_beyond_the_data_fails():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t), cycles=4)
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)


def test_time_that_goes_back_fails():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t))
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)


def test_garbled_values_fail():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t))
    values[500] = float("nan")
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values[:-1], FREF, PERIOD, 5)


def test_too_few_samples_or_part_cycles_fail():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t), step=2e-9)
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t))
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 2.5)


def test_garbled_ripple_table_fails():
    with pytest.raises(MeasureError):
        spur.measure.read_table(CASES / "spur_table_garbled.txt", ["time", "v(vctrl)"])


def test_search_keeps_the_nearer_band():
    table = {code: 2.80e9 * (1 - 0.012) ** code for code in range(16)}
    for target in (2.502e9, 2.56e9, 2.618e9):
        code, _ = spur.search_band(table.__getitem__, target)
        assert code == min(table, key=lambda c: abs(table[c] - target))


class Corner:
    vdd, vreg, fref = 1.71, 1.425, FREF

    @staticmethod
    def includes(top=True):
        return "* includes"


def test_count_deck_saves_the_tank_and_counts_from_its_settle_time():
    deck = spur.count_deck(Corner, 2, 0.85, settle_ns=15, cycles=16)
    assert "save v(tankp) v(tankn)\n" in deck
    assert "rise=1 from=15n" in deck and "rise=17 from=15n" in deck
    assert "let f_osc = 16/(last_rise - first_rise)" in deck
    assert f"tran 2p {15 + 18 / 2.0:.2f}n " in deck
    default = spur.count_deck(Corner, 2, 0.85)
    assert f"from={spur.SETTLE_NS}n" in default and f"rise={spur.COUNT_CYCLES + 1} " in default
    assert "\nxcp " in default and "\nxcp " not in spur.count_deck(Corner, 2, 0.85, pump=False)


def test_search_counts_are_short_and_gain_counts_full(monkeypatch):
    calls = []

    def count(corner, code, vctrl, tag, search=False):
        calls.append((tag, search))
        return 2.80e9 * (1 - 0.012) ** code + 120e6 * (vctrl - 0.85)

    monkeypatch.setattr(spur, "count_frequency", count)
    code, _, gain, vctrl, reached = spur.lock_point(Corner, 2.6176e9)
    searches = [search for tag, search in calls if tag.startswith("search")]
    full = [(tag, search) for tag, search in calls if not tag.startswith("search")]
    assert searches and all(searches)
    assert not any(search for _, search in full)
    assert (f"band{code}", False) in full[:2] and all(tag.startswith("band") for tag, _ in full[:-2])
    assert all(tag.startswith("gain") for tag, _ in full[-2:])
    assert gain == pytest.approx(120e6) and reached


def test_search_count_deck_is_short_and_leaves_the_pump_out(tmp_path, monkeypatch):
    decks = {}

    def run(deck):
        decks[deck.name] = deck.read_text()
        return "f_osc = 2.6e9\n"

    monkeypatch.setattr(spur, "run_ngspice", run)
    corner = Corner()
    corner.workdir = tmp_path
    assert spur.count_frequency(corner, 2, 0.85, "band2", search=True) == 2.6e9
    spur.count_frequency(corner, 2, 0.85, "gain0.850")
    assert f"from={spur.SEARCH_SETTLE_NS}n" in decks["count_band2.sp"] and "\nxcp " not in decks["count_band2.sp"]
    assert f"from={spur.SETTLE_NS}n" in decks["count_gain0.850.sp"] and "\nxcp " in decks["count_gain0.850.sp"]


def test_every_ripple_run_saves_only_what_it_reads():
    deck = spur.ripple_deck(Corner, 2, 0.83, "ripple.txt")
    runs = deck.split("reset\n")[1:]
    assert len(runs) == 3
    assert runs[0].startswith("save i(vsense)\n") and runs[1].startswith("save i(vsense)\n")
    assert runs[2].startswith("save v(vctrl) v(vcp) i(vsense)\n") and "wrdata ripple.txt v(vctrl) v(vcp)" in runs[2]


def test_lock_offset_zeroes_the_charge_over_the_cycles_that_the_fourier_sum_reads():
    deck = spur.ripple_deck(Corner, 2, 0.45, "ripple.txt")
    start, stop = spur.ripple_window(Corner)
    assert f'set from = "{start:.6e}"' in deck and f'set to = "{stop:.6e}"' in deck
    assert stop - start == pytest.approx(spur.RIPPLE_CYCLES / FREF)
    assert start > spur.SETTLE_NS * 1e-9 + 3 / FREF
    assert deck.count(f"/{spur.RIPPLE_CYCLES}\n") == 2
    assert ".ic v(vcp)=0.4500 v(vctrl)=0.4500 " in deck


@pytest.mark.parametrize("spurs, expected", [({"low": -61.5, "lock": -85.5, "high": -66.2}, ("low", -61.5)),
                                             ({"low": -66.2, "lock": -85.5, "high": -61.5}, ("high", -61.5)),
                                             ({"low": -90.0, "lock": -70.0, "high": -80.0}, ("lock", -70.0))])
def test_worst_spur_is_the_highest_in_any_order(spurs, expected):
    assert spur.worst(spurs) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        spur.worst({})


def curve(vctrl):
    """A band that bends over at both ends of the window, 130 MHz/V at 0.85 V."""
    return 2.6e9 + 130e6 * (vctrl - 0.85) - 90e6 * (vctrl - 0.85) ** 2 / 0.8


def test_end_gains_are_the_slope_of_the_band_at_each_end(monkeypatch):
    counted = []

    def count(corner, code, vctrl, tag, search=False):
        counted.append(round(vctrl, 6))
        assert code == 2 and not search
        return curve(vctrl)

    monkeypatch.setattr(spur, "count_frequency", count)
    gains = spur.end_gains(Corner, 2)
    assert sorted(counted) == [0.4, 0.5, 1.2, 1.3]
    assert gains["low"] == pytest.approx(130e6 + 90e6, rel=1e-9)
    assert gains["high"] == pytest.approx(130e6 - 90e6, rel=1e-9)


def test_a_band_that_falls_at_an_end_fails(monkeypatch):
    monkeypatch.setattr(spur, "count_frequency", lambda corner, code, vctrl, tag, search=False:
                        2.6e9 + 100e6 * abs(vctrl - 1.22))
    with pytest.raises(MeasureError):
        spur.end_gains(Corner, 2)


def test_report_gives_every_point_and_the_worst_as_the_spur(monkeypatch, capsys):
    ripples = {0.45: 1.43e-3, 0.83: 65e-6, 1.25: 1.09e-3}
    monkeypatch.setattr(spur, "corner_from_arguments", lambda doc, argv: (Corner, None))
    monkeypatch.setattr(spur, "lock_point", lambda corner, target: (2, 2.61e9, 128.6e6, 0.83, True))
    monkeypatch.setattr(spur, "end_gains", lambda corner, code: {"low": 96.6e6, "high": 73.0e6})
    monkeypatch.setattr(spur, "ripple", lambda corner, code, vctrl, tag:
                        (9.1, 400.0, 0.01, (ripples[vctrl], ripples[vctrl] / 4), vctrl))
    assert spur.main([]) == 0
    found = spur.figures(capsys.readouterr().out)
    expected = {name: spur.spur_dbc(gain, ripples[vctrl], FREF)
                for name, vctrl, gain in (("low", 0.45, 96.6e6), ("lock", 0.83, 128.6e6), ("high", 1.25, 73.0e6))}
    for name, value in expected.items():
        assert found[f"spur_{name}_dbc"] == pytest.approx(value, abs=1e-4)
    assert found["spur_low_dbc"] == pytest.approx(-61.5, abs=0.05)
    assert found["spur_dbc"] == pytest.approx(max(expected.values()), abs=1e-4)
    assert found["spur_worst_vctrl_v"] == pytest.approx(0.45)
    assert found["spur_2fref_dbc"] == pytest.approx(spur.spur_dbc(96.6e6, 1.43e-3 / 4, 2 * FREF), abs=1e-4)
    assert found["kvco_high_mhz_per_v"] == pytest.approx(73.0) and found["vctrl_lock_v"] == pytest.approx(0.83)


def test_a_failed_ripple_run_fails_the_bench(monkeypatch):
    monkeypatch.setattr(spur, "corner_from_arguments", lambda doc, argv: (Corner, None))
    monkeypatch.setattr(spur, "lock_point", lambda corner, target: (2, 2.61e9, 128.6e6, 0.83, True))
    monkeypatch.setattr(spur, "end_gains", lambda corner, code: {"low": 96.6e6, "high": 73.0e6})

    def ripple(corner, code, vctrl, tag):
        if tag == "high":
            raise spur.SimulationError("ripple_high.sp: no lock_offset_ps measured")
        return 9.1, 400.0, 0.01, (1e-4, 2e-5), vctrl

    monkeypatch.setattr(spur, "ripple", ripple)
    assert spur.main([]) == 1


def test_a_biased_search_count_moves_neither_the_band_nor_the_gain_counts(monkeypatch):
    def lock(bias):
        gains = []

        def count(corner, code, vctrl, tag, search=False):
            if tag.startswith("gain"):
                gains.append(round(vctrl, 6))
            frequency = 2.80e9 * (1 - 0.012) ** code + 120e6 * (vctrl - 0.85) + 30e6 * (vctrl - 0.85) ** 2
            return frequency * (1 + bias) if search else frequency

        monkeypatch.setattr(spur, "count_frequency", count)
        return spur.lock_point(Corner, 2.6176e9), sorted(gains)

    (code, counted, gain, vctrl, _), gains = lock(0.0)
    (code_biased, counted_biased, gain_biased, vctrl_biased, _), gains_biased = lock(0.003)
    assert (code_biased, counted_biased, gain_biased, vctrl_biased) == (code, counted, gain, vctrl)
    assert gains_biased == gains and gains[1] - gains[0] == pytest.approx(2 * spur.GAIN_SPAN)


def search_table(monkeypatch, full, bias):
    """Counts from a table of full counts, the short ones reading bias high, and the decks each count stood for."""
    calls = []

    def count(corner, code, vctrl, tag, search=False):
        calls.append(tag)
        return full[code] * (1 + bias[code]) if search else full[code]

    monkeypatch.setattr(spur, "count_frequency", count)
    return calls


def test_band_choice_follows_the_full_counts_where_the_short_ones_would_flip_it(monkeypatch):
    full = {code: 2.80e9 * (1 - 0.0115) ** code for code in range(16)}
    middle = 0.5 * (full[4] + full[5])
    for bias, target, nearest in ((0.003, middle + 2e6, 4), (-0.003, middle - 2e6, 5)):
        short = {code: frequency * (1 + bias) for code, frequency in full.items()}
        assert spur.search_band(short.__getitem__, target)[0] == 9 - nearest
        calls = search_table(monkeypatch, full, {code: bias for code in full})
        assert spur.choose_band(Corner, target) == (nearest, full[nearest])
        assert "band4" in calls and "band5" in calls


def test_band_clearly_nearest_takes_one_full_count(monkeypatch):
    full = {code: 2.80e9 * (1 - 0.0115) ** code for code in range(16)}
    target = full[5] * 1.001
    calls = search_table(monkeypatch, full, {code: 0.0026 + 0.0001 * (code % 3) for code in full})
    assert spur.choose_band(Corner, target) == (5, full[5])
    assert [tag for tag in calls if tag.startswith("band")] == ["band5"]
