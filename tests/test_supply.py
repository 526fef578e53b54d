import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
import noise  # noqa: E402
import supply  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply"
F_OSC = 2.56e9


def uneven_samples(function, stop, step=7.8e-12):
    """Time steps that vary as a transient's do."""
    time, t, number = [], 0.0, 0
    while t <= stop:
        time.append(t)
        number += 1
        t += step * (0.5 if number % 5 == 0 else 1.0)
    return time, [function(t) for t in time]


def modulated_tank(deviation, ripple, stop, phase=0.0):
    """Tank voltage whose frequency is F_OSC + deviation * sin(2 pi ripple t + phase)."""
    def tank(t):
        cycles = F_OSC * t - deviation / (2 * math.pi * ripple) * (math.cos(2 * math.pi * ripple * t + phase)
                                                                    - math.cos(phase))
        return 0.5 * math.sin(2 * math.pi * cycles)
    return uneven_samples(tank, stop)


# measurement
def test_sine_of_known_amplitude_and_phase_on_a_drift():
    ripple = 5e6
    time, values = uneven_samples(lambda t: 1.5 + 2e5 * t + 3e-3 * math.sin(2 * math.pi * ripple * t + 0.4), 500e-9)
    phasor, mean = supply.tone(time, values, ripple, 100e-9, 300e-9)
    assert abs(phasor) == pytest.approx(3e-3, rel=1e-3)
    # sin(wt + 0.4) = sin(0.4) cos(wt) + cos(0.4) sin(wt), with t counted from the window's start
    assert phasor.real == pytest.approx(3e-3 * math.sin(0.4 + 2 * math.pi * ripple * 100e-9), abs=1e-5)
    assert mean == pytest.approx(1.5 + 2e5 * 200e-9, abs=1e-5)


def test_a_harmonic_is_not_read_as_the_tone():
    ripple = 10e6
    time, values = uneven_samples(lambda t: 1e-3 * math.cos(2 * math.pi * ripple * t)
                                  + 0.5e-3 * math.sin(4 * math.pi * ripple * t + 1.0), 300e-9)
    phasor, _ = supply.tone(time, values, ripple, 113e-9, 213e-9)
    assert abs(phasor) == pytest.approx(1e-3, rel=2e-3)


def test_tones_present_together_are_read_apart():
    parts = [(1e6, 2e-3, 0.3), (4.65e6, 1e-3, -1.1), (5e6, 0.5e-3, 2.0), (20e6, 3e-3, 0.0)]
    time, values = uneven_samples(lambda t: 1.5 - 4e5 * t + sum(a * math.sin(2 * math.pi * f * t + p)
                                                                 for f, a, p in parts), 1.2e-6, step=50e-12)
    phasors, mean = supply.tones(time, values, [f for f, _, _ in parts], 100e-9, 1.1e-6)
    for frequency, size, phase in parts:
        assert abs(phasors[frequency]) == pytest.approx(size, rel=2e-3)
        # size * sin(w t + phase) reads size * (sin(phase) + j cos(phase)), phase counted from the window's start
        expected = phase + 2 * math.pi * frequency * 100e-9
        assert math.cos(math.atan2(phasors[frequency].real, phasors[frequency].imag) - expected) == pytest.approx(
            1.0, abs=1e-5)
    assert mean == pytest.approx(1.5 - 4e5 * 600e-9, abs=1e-5)


def test_repeated_tones_fail():
    time, values = uneven_samples(lambda t: 1.0, 1e-6, step=1e-9)
    with pytest.raises(MeasureError):
        supply.tones(time, values, [1e6, 1e6], 0.0, 1e-6)


def test_stimulus_follows_the_regulator_in_size_and_phase():
    # VREG at a tenth of VDD and 0.5 rad behind it at 2 MHz, in phase and at a hundredth at 20 MHz
    def phasor(size, phase):
        return complex(size * math.sin(phase), size * math.cos(phase))
    regulator = {2e6: dict(vdd=phasor(0.015, 1.0), vreg=phasor(0.0015, 0.5)),
                 20e6: dict(vdd=phasor(0.015, -0.2), vreg=phasor(0.00015, -0.2))}
    vdd_parts, vreg_parts = supply.oscillator_stimulus([2e6, 20e6], regulator, 0.015)
    assert [a for _, a, _ in vdd_parts] == [0.015, 0.015]
    assert vreg_parts[0][1] == pytest.approx(0.0015) and vreg_parts[1][1] == pytest.approx(0.00015)
    assert vreg_parts[0][2] - vdd_parts[0][2] == pytest.approx(-0.5)
    assert vreg_parts[1][2] - vdd_parts[1][2] == pytest.approx(0.0, abs=1e-12)


def test_pair_keeps_the_response_and_drops_the_drift():
    response, drift = complex(3e3, -4e3), complex(-1e3, 2e3)
    plus = {1e6: dict(vdd=0.015j, vreg=1e-4 + 0j, vctrl=1e-5j, deviation=response + drift)}
    minus = {1e6: dict(vdd=-0.015j, vreg=-1e-4 + 0j, vctrl=-1e-5j, deviation=-response + drift)}
    pair = supply.pair_difference(plus, minus)[1e6]
    assert pair["deviation"] == pytest.approx(response)
    assert pair["drift"] == pytest.approx(drift)
    assert (pair["vdd"], pair["vreg"]) == (pytest.approx(0.015j), pytest.approx(1e-4))
    # swapped runs give the negative response, whose size is the same
    assert abs(supply.pair_difference(minus, plus)[1e6]["deviation"]) == pytest.approx(abs(response))


def test_negated_tones_are_half_a_period_on():
    parts = [(1e6, 0.015, 0.3), (20e6, 0.001, -2.0)]
    for (f, a, p), (g, b, q) in zip(parts, supply.negated(parts)):
        assert (g, b) == (f, a)
        assert math.sin(q) == pytest.approx(-math.sin(p)) and math.cos(q) == pytest.approx(-math.cos(p))


def test_schroeder_phases_keep_the_crest_low():
    frequencies = [1e6, 2e6, 3e6, 4.65e6, 5e6, 7.5e6, 10e6, 20e6]
    parts = [(f, 0.015, p) for f, p in zip(frequencies, supply.tone_phases(len(frequencies)))]
    assert supply.crest(parts, 0.0, 1.1e-6) < 0.070
    assert supply.crest([(f, 0.015, math.pi / 2) for f in frequencies], 0.0, 1.1e-6) == pytest.approx(0.120)


def test_tones_expression_sums_every_tone():
    text = supply.tones_expression(1.5, [(1e6, 1e-3, 0.5), (2e6, 2e-3, -1.0)])
    assert text.startswith("1.500000 + 1.000000e-03*sin(6.283185307e+06*time+0.500000000)")
    assert "2.000000e-03*sin(1.256637061e+07*time+-1.000000000)" in text


def test_period_deviation_of_a_modulated_tank():
    deviation, ripple = 80e3, 5e6
    time, tank = modulated_tank(deviation, ripple, 460e-9, phase=0.3)
    middles, frequencies = supply.period_deviation(noise.rising_crossings(time, tank))
    phasor, mean = supply.tone(middles, frequencies, ripple, 150e-9, 350e-9)
    assert abs(phasor) == pytest.approx(deviation, rel=0.01)
    assert mean == pytest.approx(F_OSC, rel=1e-6)


def test_period_deviation_needs_ordered_crossings():
    with pytest.raises(MeasureError):
        supply.period_deviation([1e-9, 1.4e-9, 1.3e-9, 1.7e-9])
    with pytest.raises(MeasureError):
        supply.period_deviation([1e-9, 1.4e-9])


def test_window_outside_the_run_fails():
    time, values = uneven_samples(lambda t: math.sin(2 * math.pi * 1e6 * t), 500e-9)
    with pytest.raises(MeasureError):
        supply.tone(time, values, 1e6, 0.0, 1e-6)


def test_a_value_that_is_not_a_number_fails():
    time, values = uneven_samples(lambda t: math.sin(2 * math.pi * 20e6 * t), 100e-9)
    values[len(values) // 2] = math.nan
    with pytest.raises(MeasureError):
        supply.tone(time, values, 20e6, 10e-9, 60e-9)


def test_pushing_sign_follows_the_phase():
    assert supply.signed_ratio(complex(-2.0, 0.1), complex(1.0, 0.0)) == pytest.approx(-abs(complex(-2.0, 0.1)))
    assert supply.signed_ratio(complex(0.0, 3.0), complex(0.0, 1.5)) == pytest.approx(2.0)


# stimulus
def test_ripple_tones_join_without_a_step():
    segments = supply.schedule([1e6, 20e6, 4.62e6], 40e-9, 60e-9)
    assert [s[0] for s in segments] == [20e6, 4.62e6, 1e6]
    for (frequency, start, window, end), following in zip(segments, segments[1:] + [None]):
        assert window - start == pytest.approx(60e-9)
        assert end - window == pytest.approx(1 / frequency)
        if following:
            assert following[1] == end
            before = supply.ripple_at(end - 1e-13, 1.8, 0.015, segments)
            after = supply.ripple_at(end + 1e-13, 1.8, 0.015, segments)
            assert after == pytest.approx(before, abs=2e-5)
            slope_before = supply.ripple_at(end - 1e-13, 1.8, 0.015, segments) - supply.ripple_at(
                end - 2e-13, 1.8, 0.015, segments)
            slope_after = supply.ripple_at(end + 2e-13, 1.8, 0.015, segments) - supply.ripple_at(
                end + 1e-13, 1.8, 0.015, segments)
            assert slope_before * slope_after >= 0
    assert supply.ripple_at(10e-9, 1.8, 0.015, segments) == 1.8
    peak = max(supply.ripple_at(segments[-1][2] + i * 1e-9, 1.8, 0.015, segments) for i in range(1000))
    assert peak == pytest.approx(1.815, abs=1e-5)


def test_expression_names_every_tone_once():
    segments = supply.schedule([2e6, 10e6], 40e-9, 60e-9)
    expression = supply.ripple_expression(1.8, 0.015, segments)
    assert expression.startswith("1.8 + 0.015*")
    assert expression.count("sin(") == 2
    assert f"{2 * math.pi * 10e6:.9e}" in expression and f"{2 * math.pi * 2e6:.9e}" in expression


# conversion to ps
def test_pushing_conversion_is_peak_to_peak():
    # 1 ps of peak timing deviation at 1 MHz needs 2 pi x 1 MHz x 2.56 GHz x 1 ps of frequency deviation
    deviation = 2 * math.pi * 1e6 * F_OSC * 1e-12
    assert supply.pushing_pp_ps(deviation, 1e6, F_OSC, 1.0) == pytest.approx(2.0, rel=1e-9)
    assert supply.pushing_pp_ps(deviation, 2e6, F_OSC, 0.5) == pytest.approx(0.5, rel=1e-9)


def test_path_conversion_is_peak_to_peak():
    # the first loop's 1228 ps/V difference and 1.06 mV of VREG ripple give 2.6 ps peak-to-peak
    assert supply.path_pp_ps(-1228, 1.06e-3, 1.0) == pytest.approx(2.6, abs=0.01)
    assert supply.path_pp_ps(1000, 1e-3, 0.5) == pytest.approx(1.0, rel=1e-9)


def test_each_term_on_a_known_case():
    params = model_run.design_parameters(80e6)
    f_osc = 32 * 80e6
    deviation = 2 * math.pi * 1e6 * f_osc * 1e-12
    tones = {1e6: (deviation, 1e-3), 5e6: (deviation, 2e-3)}
    paths = {"vreg_difference_ps_per_v": -500.0, "vdd_difference_ps_per_v": 20.0}
    pump = {1e6: 0.01, 5e6: 0.002}
    result = supply.terms(params, tones, paths, pump, f_osc, 0.015)

    value, (frequency, kvco) = result["pushing"]
    assert (frequency, kvco) == (1e6, supply.KVCO_LOW)
    assert value == pytest.approx(2.0 * supply.highpass(params, supply.KVCO_LOW, 1e6), rel=1e-9)

    value, key = result["vreg_path"]
    expected = {(f, k): 2 * 500 * tones[f][1] * supply.lowpass(params, k, f)
                for f in tones for k in (supply.KVCO_LOW, supply.KVCO_HIGH)}
    assert key == max(expected, key=expected.get)
    assert value == pytest.approx(expected[key], rel=1e-9)

    value, key = result["vdd_path"]
    assert value == pytest.approx(2 * 20 * 0.015 * supply.lowpass(params, *reversed(key)), rel=1e-9)

    value, (frequency, kvco) = result["pump"]
    swing = kvco * pump[frequency] * 0.015
    assert value == pytest.approx(
        2 * swing / (2 * math.pi * frequency * f_osc) * supply.highpass(params, kvco, frequency) * 1e12, rel=1e-9)


def test_loop_magnitudes_are_not_squared():
    params = model_run.design_parameters(80e6)
    assert supply.lowpass(params, 100e6, 20e6) ** 2 == pytest.approx(
        noise.reference_transfer(params, 100e6, 20e6), rel=1e-12)
    assert supply.highpass(params, 100e6, 1e6) ** 2 == pytest.approx(
        noise.oscillator_transfer(params, 100e6, 1e6), rel=1e-12)


def test_worst_is_picked_in_either_order():
    assert supply.worst({(1e6, 50e6): 0.4, (5e6, 200e6): 0.9}) == (0.9, (5e6, 200e6))
    assert supply.worst({(5e6, 200e6): 0.9, (1e6, 50e6): 0.4}) == (0.9, (5e6, 200e6))
    assert supply.worst({(5e6, 200e6): 0.4, (1e6, 50e6): 0.9}) == (0.9, (1e6, 50e6))


def test_worst_of_nothing_or_of_a_bad_term_fails():
    with pytest.raises(MeasureError):
        supply.worst({})
    with pytest.raises(MeasureError):
        supply.worst({(1e6, 50e6): 0.4, (2e6, 50e6): math.nan})


def test_peaking_lies_between_crossover_and_the_band_edge():
    params = model_run.design_parameters(80e6)
    for kvco in (supply.KVCO_LOW, supply.KVCO_HIGH):
        peak = supply.peaking(params, kvco)
        assert noise.margin(params, kvco)[0] < peak < supply.BAND_HIGH_HZ
        assert supply.highpass(params, kvco, peak) > 1.0


# detector paths
def test_path_sensitivities_from_the_deck_figures():
    period = 1 / F_OSC
    found = {"fb_edge_vreg_low": 20e-9 + 30e-12, "fb_edge_vreg_high": 20e-9 - 100e-12 + period,
             "ref_delay_vreg_low": 1.0e-9, "ref_delay_vreg_high": 0.992e-9,
             "fb_edge_vdd_low": 21e-9, "fb_edge_vdd_high": 21e-9 - 1e-12,
             "ref_delay_vdd_low": 1.0e-9, "ref_delay_vdd_high": 0.998e-9}
    result = supply.path_sensitivities(found, 0.05, F_OSC)
    # -130 ps over 0.1 V once the whole tank period is folded out
    assert result["fb_vreg_ps_per_v"] == pytest.approx(-1300, rel=1e-6)
    assert result["ref_vreg_ps_per_v"] == pytest.approx(-80, rel=1e-6)
    assert result["vreg_difference_ps_per_v"] == pytest.approx(-1220, rel=1e-6)
    assert result["vdd_difference_ps_per_v"] == pytest.approx(-10 + 20, rel=1e-6)


def test_a_missing_path_figure_fails():
    with pytest.raises(SimulationError):
        supply.path_sensitivities({"fb_edge_vreg_low": 1e-9}, 0.05, F_OSC)


# tables
@pytest.mark.parametrize("name", ["ripple_garbled.txt", "ripple_cut.txt", "ripple_no_tank.txt", "absent.txt"])
def test_a_bad_oscillator_table_fails(name):
    with pytest.raises(MeasureError):
        supply.read_oscillator(CASES / name, [20e6, 40e6], 0.0, 50e-9)


@pytest.mark.parametrize("name", ["ripple_garbled.txt", "ripple_cut.txt", "absent.txt"])
def test_a_bad_regulator_table_fails(name):
    segments = supply.schedule([20e6], 0.0, 0.0)
    with pytest.raises(MeasureError):
        supply.read_regulator(CASES / name, segments)


def test_band_and_vctrl_from_one_count(monkeypatch):
    params = model_run.design_parameters(80e6)
    step = params["band_f_hz"][1] / params["band_f_hz"][0]
    # band 8 counts two steps slow, so band 6 meets the target and vctrl stays at the count's 0.85 V
    monkeypatch.setattr(supply, "count", lambda corner, code, vctrl: (2.56e9 * step ** 2, 5e-3))
    code, counted, vctrl, load = supply.lock_point(None, params, 2.56e9)
    assert (code, vctrl, load) == (6, pytest.approx(0.85, abs=1e-9), 5e-3)
    # 0.4 of a step slow: band 8 stays and vctrl rises along the design gain
    monkeypatch.setattr(supply, "count", lambda corner, code, vctrl: (2.56e9 * step ** 0.4, 5e-3))
    code, counted, vctrl, _ = supply.lock_point(None, params, 2.56e9)
    assert code == 8
    assert vctrl == pytest.approx(0.85 + (2.56e9 - 2.56e9 * step ** 0.4) / supply.DESIGN_GAIN, abs=1e-9)
    assert vctrl > 0.85


class QuietCorner:
    vdd = 1.8
    vreg = 1.5
    cells = CASES / "vco_bands.spice"


def test_start_state_opens_and_closes_the_band_switches():
    # band 5: bits 0 and 2 closed, at ground; bits 1 and 3 open, at VREG
    text = supply.start_state(QuietCorner(), 5)
    nodeset, start = text.splitlines()
    assert nodeset.startswith(".nodeset ")
    guesses = dict(item.split("=") for item in nodeset.split()[1:])
    assert guesses["v(xvco.s0a)"] == guesses["v(xvco.g0)"] == guesses["v(xvco.s2b)"] == "0.0000"
    assert guesses["v(xvco.s1b)"] == guesses["v(xvco.g1)"] == guesses["v(xvco.s3a)"] == "1.5000"
    assert start == ".ic v(clk_div)=0"
    assert supply.start_state(QuietCorner(), 5, ic=False).splitlines()[1] == ".nodeset v(clk_div)=0"


def test_a_vco_without_a_switch_for_every_bit_fails(tmp_path):
    corner = QuietCorner()
    corner.cells = tmp_path / "cells.spice"
    corner.cells.write_text("\n".join(line for line in (CASES / "vco_bands.spice").read_text().splitlines()
                                      if " b3 " not in line) + "\n")
    with pytest.raises(SimulationError):
        supply.start_state(corner, 5)


COUNT = ("count\nvvreg vreg 0 1.5\nxbandgap vdd 0 en vbg bandgap\nxbias vdd 0 en ib_vco vdd ib_cp bias\n"
         "xcp vdd 0 low vdd low vdd vbg ib_cp vdd low low vcp cp\nxlpf 0 vcp vctrl lpf\n.ic v(tankp)=0.9\n\n"
         ".control\nSAVEtran 2p 73n 0 4p\n.endc\n.end\n")


def test_count_deck_takes_the_start_state_and_the_vreg_current(monkeypatch):
    monkeypatch.setattr(supply.spur, "count_deck", lambda corner, code, vctrl: COUNT.replace("SAVE", ""))
    text = supply.count_deck(QuietCorner(), 8, 0.85)
    assert text.index(".nodeset") < text.index(".control") < text.index("avg i(vvreg)") < text.index(".endc")
    assert f"\nsave v(tankp) v(tankn) i(vvreg)\ntran 2p 73n 0 {supply.MAX_STEP_PS}p\n" in text
    monkeypatch.setattr(supply.spur, "count_deck", lambda corner, code, vctrl: (
        COUNT.replace("SAVE", "save v(tankp) v(tankn)\n")))
    assert supply.count_deck(QuietCorner(), 8, 0.85).count("\nsave ") == 1
    monkeypatch.setattr(supply.spur, "count_deck", lambda corner, code, vctrl: (
        "count\nxbandgap vdd 0 en vbg bandgap\nxcp vdd 0 cp\nxlpf 0 vcp vctrl lpf\n.control\n.endc\n"))
    with pytest.raises(SimulationError):
        supply.count_deck(QuietCorner(), 8, 0.85)


def test_count_deck_leaves_out_the_idle_pump(monkeypatch):
    monkeypatch.setattr(supply.spur, "count_deck", lambda corner, code, vctrl: COUNT.replace("SAVE", ""))
    names = [line.split()[0] for line in supply.count_deck(QuietCorner(), 8, 0.85).splitlines() if line]
    assert "xcp" not in names and "xbandgap" not in names
    assert names.index("xbias") < names.index("xdcp") < names.index("xlpf")
    monkeypatch.setattr(supply.spur, "count_deck", lambda corner, code, vctrl: (
        COUNT.replace("SAVE", "").replace("xcp vdd", "* xcp vdd")))
    with pytest.raises(SimulationError):
        supply.count_deck(QuietCorner(), 8, 0.85)


def test_hold_is_released_after_the_start():
    text = supply.held_oscillator(QuietCorner(), 5)
    assert "vosc_hold osc_hold 0 pwl(0 1.8 30n 1.8 31n 0)" in text
    assert "vosc_hold osc_hold 0 0" not in text


def test_a_moved_hold_source_fails(monkeypatch):
    monkeypatch.setattr(supply.spur, "oscillator", lambda corner, code, hold: "xvco vreg 0 vctrl vco")
    with pytest.raises(SimulationError):
        supply.held_oscillator(QuietCorner(), 5)


class DeckCorner(QuietCorner):
    def includes(self, top):
        return ".include cells.spice"


def test_ripple_decks_save_what_they_write():
    parts = [(1e6, 15e-3, 0.0)]
    text = supply.oscillator_deck(DeckCorner(), 5, 0.85, 1.5, parts, parts, 1.2e-6, "oscillator.txt")
    saved = text.split("\nsave ")[1].split("\n")[0].split()
    written = text.split("\nwrdata oscillator.txt ")[1].split("\n")[0].split()
    assert saved == ["v(tankp)", "v(tankn)", "v(vreg)", "v(vdd)", "v(vctrl)"]
    assert set(written) - {"tank"} <= set(saved)
    assert text.index("\nsave ") < text.index("\ntran ")
    segments = supply.schedule([1e6, 2e6], 40e-9, 50e-9)
    text = supply.regulator_deck(DeckCorner(), segments, 10e-3, "regulator.txt")
    assert text.index("\nsave v(vreg) v(vdd)\n") < text.index("\ntran ")
