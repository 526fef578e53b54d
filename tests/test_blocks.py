import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from blocks import FitError  # noqa: E402


# filter: impedances of a known cell, as the AC deck writes them
def impedance_rows(r, c1, c2, r3, bias=blocks.AC_BIAS_OHM, frequencies=(1e3, 1e4, 1e5, 1e6, 1e7)):
    rows = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        at_vcp = 1 / (1 / bias + s * c2 + 1 / (r + 1 / (s * c1)))
        rows.append([frequency, at_vcp.real, at_vcp.imag, frequency, r3, 0.0])
    return rows


def test_filter_fit_recovers_the_cell():
    fit = blocks.fit_filter(impedance_rows(7.5e3, 100e-12, 0.32e-12, 2.5e3))
    assert fit["r_ohm"] == pytest.approx(7.5e3, rel=1e-3)
    assert fit["c1_f"] == pytest.approx(100e-12, rel=1e-3)
    assert fit["c2_f"] == pytest.approx(0.32e-12, rel=1e-3)
    assert fit["r3_ohm"] == pytest.approx(2.5e3, rel=1e-6)


def test_filter_fit_sees_a_short_c1():
    fit = blocks.fit_filter(impedance_rows(7.5e3, 100e-12 * 5 / 55, 0.32e-12, 2.5e3))
    assert fit["c1_f"] == pytest.approx(100e-12 * 5 / 55, rel=1e-3)
    assert fit["r_ohm"] == pytest.approx(7.5e3, rel=1e-3)


def test_filter_fit_needs_both_frequencies():
    rows = impedance_rows(7.5e3, 100e-12, 0.32e-12, 2.5e3, frequencies=(1e3, 1e4))
    with pytest.raises(FitError):
        blocks.fit_filter(rows)


def test_filter_fit_rejects_a_non_filter():
    rows = impedance_rows(7.5e3, 100e-12, 0.32e-12, 2.5e3)
    rows = [[row[0], -row[1], row[2], row[3], row[4], row[5]] for row in rows]
    with pytest.raises(FitError):
        blocks.fit_filter(rows)


# pump: charge of each cycle for known currents, with a fixed charge at every edge pair
def charges(up, down, offset=-3e-15, skews=blocks.PUMP_SKEWS_NS):
    return [offset + (up * skew * 1e-9 if skew > 0 else down * skew * 1e-9) for skew in skews]


@pytest.mark.parametrize("up, down", [(410e-6, 390e-6), (390e-6, 410e-6)])
def test_pump_fit_in_both_orders(up, down):
    fit = blocks.fit_pump(charges(up, down))
    assert fit["icp_up_a"] == pytest.approx(up, rel=1e-9)
    assert fit["icp_down_a"] == pytest.approx(down, rel=1e-9)
    assert fit["icp_a"] == pytest.approx(400e-6, rel=1e-9)
    assert fit["icp_mismatch"] == pytest.approx((up - down) / 400e-6, rel=1e-9)


def test_pump_fit_needs_two_skews_each_side():
    with pytest.raises(FitError):
        blocks.fit_pump([0.0, 1e-13, -1e-13], skews_ns=(0.0, 1.0, -1.0))


def test_pump_fit_rejects_a_reversed_pump():
    with pytest.raises(FitError):
        blocks.fit_pump(charges(-400e-6, 400e-6))


def test_hold_fit_recovers_the_norton_source():
    resistance, source = 4.8e3, 0.843
    points = [(volts, (source - volts) / resistance) for volts in (0.70, 0.74)]
    fit = blocks.fit_hold(points[0][1], points[0][0], points[1][1], points[1][0])
    assert fit["hold_r_ohm"] == pytest.approx(resistance, rel=1e-9)
    assert fit["vctrl_hold_v"] == pytest.approx(source, rel=1e-9)


def test_hold_fit_needs_a_change():
    with pytest.raises(FitError):
        blocks.fit_hold(2e-5, 0.7, 2e-5, 0.7)


# oscillator sweep: a tank whose frequency follows a known law while vctrl ramps
def sweep_rows(f0=2.56e9, gain=120e6, curve=40e6, c3=1.3e-12, start=0.70, slope=1.5e6, stop=200e-9, step=5e-12):
    rows, phase, t = [], 0.0, 0.0
    while t <= stop:
        v = start + slope * t
        frequency = f0 + gain * (v - 0.85) + curve * (v - 0.85) ** 2
        rows.append([t, math.sin(2 * math.pi * phase) + 1e-9, t, v, t, c3 * slope])
        phase += frequency * step
        t += step
    return rows


def test_sweep_fit_recovers_frequency_gain_and_capacitance():
    fit = blocks.fit_sweep(blocks.sweep_windows(sweep_rows(), 20e-9))
    assert fit["f_hz"] == pytest.approx(2.56e9, rel=2e-5)
    assert fit["kvco_hz_per_v"] == pytest.approx(120e6, rel=1e-2)
    assert fit["c3_f"] == pytest.approx(1.3e-12, rel=1e-3)


def test_sweep_that_misses_the_band_voltage_fails():
    with pytest.raises(FitError):
        blocks.fit_sweep(blocks.sweep_windows(sweep_rows(start=0.90), 20e-9))


def test_sweep_without_oscillation_fails():
    rows = [[k * 1e-11, 0.3, k * 1e-11, 0.85, k * 1e-11, 0.0] for k in range(20000)]
    with pytest.raises(FitError):
        blocks.sweep_windows(rows, 20e-9)


def true_band(code):
    return 1 / math.sqrt(1 / 2.8e9 ** 2 + code * 0.02 / 2.8e9 ** 2)


def true_gain(code):
    return 150e6 * (true_band(code) / 2.8e9) ** 2.1


def test_band_law_fills_every_code():
    swept = {code: (true_band(code), true_gain(code)) for code in (15, 0, 5)}
    law = blocks.band_law(swept)
    for code in range(blocks.BANDS):
        assert law["band_f_hz"][code] == pytest.approx(true_band(code), rel=1e-9)
        assert law["band_kvco_hz_per_v"][code] == pytest.approx(true_gain(code), rel=1e-9)
    assert law["band_f_hz"][0] > law["band_f_hz"][15]
    assert law["law_residual"] < 1e-9


def test_band_law_needs_the_end_codes():
    swept = {code: (true_band(code), 100e6) for code in (3, 7, 15)}
    with pytest.raises(FitError):
        blocks.band_law(swept)


def test_band_law_rejects_a_reversed_bank():
    swept = {code: (true_band(15 - code), 100e6) for code in (0, 5, 10, 15)}
    with pytest.raises(FitError):
        blocks.band_law(swept)


def test_divider_delay_after_the_last_tank_edge():
    period = 1 / 2.56e9
    assert blocks.divider_delay(64 * period + 150e-12, 2.56e9) == pytest.approx(150e-12, rel=1e-6)
    assert blocks.divider_delay(65 * period - 10e-12, 2.56e9) == pytest.approx(period - 10e-12, rel=1e-6)


def test_garbled_and_short_data_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.1 1e-9 0.85 1e-9 x\n")
    with pytest.raises(FitError):
        blocks.read_columns(garbled, 6)
    short = tmp_path / "short.txt"
    short.write_text("1e-9 0.1 1e-9 0.85\n")
    with pytest.raises(FitError):
        blocks.read_columns(short, 6)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(FitError):
        blocks.read_columns(empty, 6)


# saved vectors: every transient deck keeps exactly what it writes or measures
def saved_and_read(text):
    control = text.split(".control", 1)[1]
    saved = re.search(r"^save (.*)$", control, re.M)
    assert saved, "no save line"
    after = control.split("\ntran ", 1)[1]
    return set(saved.group(1).split()), set(re.findall(r"\b[vi]\([^()]*\)", after))


def deck_corner(tmp_path):
    from spice import Corner
    return Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 1.5, 80e6, 27)


@pytest.mark.parametrize("name", ["ldo", "pump", "hold", "osc", "divider"])
def test_each_transient_saves_what_it_reads(tmp_path, name):
    corner = deck_corner(tmp_path)
    decks = {"ldo": lambda: blocks.ldo_deck(corner), "pump": lambda: blocks.pump_deck(corner),
             "hold": lambda: blocks.hold_deck(corner), "divider": lambda: blocks.divider_deck(corner),
             "osc": lambda: blocks.osc_deck(corner, 5, 1.5, dict(c1_f=200e-12, r_ohm=7.5e3))}
    saved, read = saved_and_read(decks[name]())
    assert read and saved == read


def test_a_deck_reading_an_unsaved_vector_is_caught(tmp_path):
    text = blocks.ldo_deck(deck_corner(tmp_path)).replace("save v(vreg) i(vmcp)", "save v(vreg)")
    saved, read = saved_and_read(text)
    assert read - saved == {"i(vmcp)"}
