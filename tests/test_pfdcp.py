import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pfdcp.sp"
STAND_IN = Path(__file__).resolve().parent / "cases" / "pfdcp" / "stand_in.spice"


def run_deck(folder, zero_ps, gain=1.0, up_ua=400, down_ua=400, cell=STAND_IN):
    """The deck as signoff assembles it, on stand-in cells whose net charge per cycle is known."""
    title, body = DECK.read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.param vdd=1.8 vreg=1.5 fref=80e6\n"
                    f".param zero_ps={zero_ps} gain={gain} up_ua={up_ua} down_ua={down_ua}\n"
                    f".include {cell}\n.param vctrl=0.85\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    found = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    return text, found


@pytest.mark.parametrize("zero_ps", [7.0, -12.0, 1.5])
def test_static_phase_is_the_zero_of_the_charge(tmp_path, zero_ps):
    _, found = run_deck(tmp_path, zero_ps)
    assert found["static_phase_ps"] == pytest.approx(zero_ps, abs=0.05)
    # the stand-in's 200 ps up and dn pulses overlap for 200 ps less the skew
    assert found["reset_delay_ps"] == pytest.approx(200 - abs(zero_ps), abs=0.05)


def test_a_charge_slope_below_the_up_current_still_finds_the_zero(tmp_path):
    _, found = run_deck(tmp_path, -9.0, gain=0.7)
    assert found["static_phase_ps"] == pytest.approx(-9.0, abs=0.05)


def test_the_reset_delay_is_read_at_the_zero(tmp_path):
    _, found = run_deck(tmp_path, -9.0, gain=0.9)
    assert found["static_phase_ps"] == pytest.approx(-9.0, abs=0.05)
    assert found["reset_delay_ps"] == pytest.approx(191.0, abs=0.05)


@pytest.mark.parametrize("up_ua, down_ua, mismatch", [(400, 396, 1.005), (396, 400, -1.005)])
def test_pump_currents_and_mismatch(tmp_path, up_ua, down_ua, mismatch):
    _, found = run_deck(tmp_path, 3.0, up_ua=up_ua, down_ua=down_ua)
    assert found["pump_up_ua"] == pytest.approx(up_ua, rel=1e-3)
    assert found["pump_down_ua"] == pytest.approx(down_ua, rel=1e-3)
    assert found["pump_mismatch_pct"] == pytest.approx(mismatch, abs=0.01)


def test_a_pump_whose_charge_ignores_the_skew_gives_no_static_phase(tmp_path):
    text, found = run_deck(tmp_path, 0.0, gain=0.0)
    assert "static_phase_ps" not in found
    assert "no zero of the pump charge found" in text


def test_a_missing_cell_prints_no_static_phase(tmp_path):
    _, found = run_deck(tmp_path, 0.0, cell=tmp_path / "none.spice")
    assert "static_phase_ps" not in found


def test_a_detector_without_its_dynamic_nodes_prints_no_static_phase(tmp_path):
    cell = tmp_path / "no_dynamic_nodes.spice"
    cell.write_text("".join(line for line in STAND_IN.read_text().splitlines(keepends=True)
                            if not line.startswith(("ryu", "ryd"))))
    _, found = run_deck(tmp_path, 0.0, cell=cell)
    assert "static_phase_ps" not in found
