import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_drift  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loop_drift"
PERIOD = 1.222494e-08


def test_every_branch_on_vcp_and_vctrl_gets_its_own_source():
    text, sources = loop_drift.sense((CASES / "top.spice").read_text(), "iglcgen", ("vcp", "vctrl"), "vsense_")
    assert sources == ["vsense_xcp_vcp", "vsense_xlpf_vcp", "vsense_xlpf_vctrl", "vsense_xosc_vctrl",
                       "vsense_rleak_vctrl"]
    assert "xlpf vss vcp_xlpf vctrl_xlpf lpf" in text
    assert "rleak vctrl_rleak vss 1e9" in text
    assert "vsense_xosc_vctrl vctrl vctrl_xosc 0" in text
    assert "+ vctrl vreg" in text


def test_pump_devices_are_sensed_by_node_not_by_parameter():
    text, sources = loop_drift.sense((CASES / "cells.spice").read_text(), "cp", ("vcp",), "vsense_")
    assert sources == ["vsense_xmsh_vcp", "vsense_xmr1_vcp", "vsense_cw6_vcp"]
    assert "XMr1 pa vcp_xmr1 tailn vss sky130_fd_pr__nfet_01v8_lvt" in text
    assert "vcp=1" in text
    assert "Cw7 xu vss 3f m=1" in text
    assert "R1 vcp vctrl 7.5k" in text


def test_a_net_that_no_element_meets_fails():
    with pytest.raises(SimulationError, match="no element on vbias"):
        loop_drift.sense((CASES / "cells.spice").read_text(), "cp", ("vcp", "vbias"), "vsense_")
    with pytest.raises(SimulationError, match="no subcircuit vco"):
        loop_drift.sense((CASES / "cells.spice").read_text(), "vco", ("vctrl",), "vsense_")


def test_windows_hold_whole_periods_at_both_ends():
    span = loop_drift.windows(2.5e-6, PERIOD)
    count = int(1e-6 / PERIOD) // 2 * 2
    assert span["first"] == (0.0, pytest.approx(count // 2 * PERIOD))
    assert span["last_late"][1] == pytest.approx(2.5e-6)
    assert span["last"][0] == pytest.approx(2.5e-6 - count * PERIOD)
    assert span["last_late"][0] - span["last"][0] == pytest.approx(count // 2 * PERIOD)


def test_a_run_too_short_for_two_spans_fails():
    with pytest.raises(MeasureError, match="no two spans"):
        loop_drift.windows(1.5e-6, PERIOD)


def test_drift_slope_has_its_sign_and_size():
    span = {"first": (0, 0.5e-6), "first_late": (0.5e-6, 1e-6), "last": (1.5e-6, 2e-6),
            "last_late": (2e-6, 2.5e-6)}
    rising = {"first": 0.80, "first_late": 0.82, "last": 0.83, "last_late": 0.84}
    first, last, slope = loop_drift.drift(rising, span)
    assert (first, last) == (pytest.approx(0.81), pytest.approx(0.835))
    assert slope == pytest.approx(0.02)
    falling = dict(rising, last=0.84, last_late=0.83)
    assert loop_drift.drift(falling, span)[2] == pytest.approx(-0.02)


def test_probes_are_read_from_the_log():
    probes = ["v(vctrl)", "i(v.xpll.vsense_xosc_vctrl)"]
    names = ["first", "first_late", "last", "last_late"]
    found = loop_drift.read_probes((CASES / "drift.log").read_text(), probes, names)
    assert found[("v(vctrl)", "last")] == pytest.approx(0.83)
    assert found[("i(v.xpll.vsense_xosc_vctrl)", "last_late")] == pytest.approx(4e-9)


def test_a_missing_or_garbled_probe_fails():
    probes = ["v(vctrl)", "i(v.xpll.vsense_xosc_vctrl)"]
    names = ["first", "first_late", "last", "last_late"]
    with pytest.raises(MeasureError, match="vsense_xosc_vctrl"):
        loop_drift.read_probes((CASES / "drift_cut.log").read_text(), probes, names)
    with pytest.raises(MeasureError, match="not a number"):
        loop_drift.read_probes((CASES / "drift_garbled.log").read_text(), probes, names)


def test_deck_gets_sensed_copies_a_longer_run_and_its_probes(tmp_path):
    deck = (CASES / "deck.sp").read_text()
    deck = deck.replace("TOP", str(CASES / "top.spice")).replace("CELLS", str(CASES / "cells.spice"))
    text, probes, names = loop_drift.probe_deck(deck, tmp_path, 2500)
    assert f".include {tmp_path / 'top_drift.spice'}" in text
    assert f".include {tmp_path / 'cells_drift.spice'}" in text
    assert "tran 2p 2500n 0 7.8p" in text
    assert "wrdata loop_drift.txt v(ref_pfd) v(fb_pfd)" in text
    assert "i(v.xpll.xcp.vsense_xmr1_vcp)" in probes
    assert "v(xpll.xosc.xvco.tgate)" not in probes
    assert text.count("meas tran") == len(probes) * len(names)
    assert (tmp_path / "top_drift.spice").read_text().count("\nvsense_") == 5


def test_a_deck_without_a_reference_source_fails(tmp_path):
    deck = (CASES / "deck.sp").read_text()
    deck = deck.replace("TOP", str(CASES / "top.spice")).replace("CELLS", str(CASES / "cells.spice"))
    with pytest.raises(SimulationError, match="reference source"):
        loop_drift.probe_deck(deck.replace("vref_src", "* vref_src"), tmp_path, 2500)


def write_edges(path, errors, period=PERIOD, vdd=1.8):
    """A table of ref and fb pulses, fb late by each cycle's error."""
    rows = ["time v(ref_pfd) v(fb_pfd)"]
    width = 0.4 * period
    for cycle, error in enumerate(errors):
        ref = (cycle + 1) * period
        fb = ref + error
        for time in sorted({ref - 1e-12, ref + 1e-12, fb - 1e-12, fb + 1e-12, ref + width, fb + width}):
            ref_level = vdd if ref <= time < ref + width else 0
            fb_level = vdd if fb <= time < fb + width else 0
            rows.append(f"{time:.12e} {ref_level} {fb_level}")
    path.write_text("\n".join(rows) + "\n")


def test_phase_drift_is_the_fitted_change_over_the_last_span(tmp_path):
    cycles = 205
    stop = (cycles + 1) * PERIOD
    errors = [10e-12 + 4e-12 * (cycle * PERIOD) / 1e-6 for cycle in range(cycles)]
    table = tmp_path / "table.txt"
    write_edges(table, errors)
    span = loop_drift.windows(stop, PERIOD)
    final, change = loop_drift.phase_drift(table, 0.9, span)
    assert change == pytest.approx(4 * (span["last_late"][1] - span["last"][0]) / 1e-6, rel=0.02)
    late = [error for cycle, error in enumerate(errors)
            if span["last_late"][0] <= (cycle + 1) * PERIOD < span["last_late"][1]]
    assert final == pytest.approx(sum(late) / len(late) * 1e12)
    write_edges(table, [-error for error in errors])
    assert loop_drift.phase_drift(table, 0.9, span)[1] == pytest.approx(-change, rel=0.02)


def test_vdd_is_read_from_the_deck_or_fails():
    assert loop_drift.deck_vdd("closed loop\nvvdd vdd 0 1.71\n") == pytest.approx(1.71)
    with pytest.raises(SimulationError, match="no VDD"):
        loop_drift.deck_vdd("closed loop\nvvdd vdd 0 pulse(0 1.8 0 1n)\n")


def test_oscillator_nodes_are_probed_only_with_a_transistor_oscillator(tmp_path):
    deck = (CASES / "deck.sp").read_text()
    deck = deck.replace("TOP", str(CASES / "top_oscillator.spice")).replace("CELLS", str(CASES / "cells.spice"))
    _, probes, _ = loop_drift.probe_deck(deck, tmp_path, 2500)
    assert "v(xpll.xosc.xvco.tgate)" in probes
