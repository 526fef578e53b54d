import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bandgap_start.sp"
STAND_IN = Path(__file__).resolve().parent / "cases" / "bandgap_start" / "stand_in.spice"


def run_deck(folder, target, cell=STAND_IN):
    """The deck as signoff assembles it: title, parameters, cells, then the deck's body."""
    title, body = DECK.read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n.param vbg_target={target}\n.include {cell}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    found = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    return result.returncode, text, found


@pytest.mark.parametrize("target, error", [(0.7395, -1.4), (0.7605, 1.4)])
def test_error_is_signed_percent_of_0v75(tmp_path, target, error):
    _, _, found = run_deck(tmp_path, target)
    assert found["vbg_error_pct"] == pytest.approx(error, abs=1e-3)


def test_start_time_and_branch_current(tmp_path):
    _, _, found = run_deck(tmp_path, 0.7395)

    # vbg crosses 0.7125 V where vdd is 1.5 V x 0.7125 / 0.7395 on its 10 us ramp to 1.8 V
    assert found["start_us"] == pytest.approx(10 * 1.5 * 0.7125 / 0.7395 / 1.8, rel=1e-3)
    assert found["start_up_current_na"] == pytest.approx(4000, rel=1e-3)


def test_a_bandgap_that_never_starts_fails(tmp_path):
    _, text, found = run_deck(tmp_path, 0)
    assert found["vbg_error_pct"] == pytest.approx(-100)
    assert "start_us" not in found
    assert re.search(r"^Error: measure\s+start_time", text, re.M)


def test_a_missing_cell_prints_no_error_figure(tmp_path):
    _, text, found = run_deck(tmp_path, 0.75, cell=tmp_path / "none.spice")
    assert "vbg_error_pct" not in found
    assert re.search(r"error", text, re.I)


def test_the_probed_device_is_the_start_up_switch():
    schematic = (ROOT / "cells" / "bandgap.sch").read_text()
    switch = re.search(r"\{name=M13 [^\n]*model=(\w+)", schematic)
    assert switch and switch.group(1) == "nfet_01v8"
    assert "@m.xbandgap.xm13.msky130_fd_pr__nfet_01v8[id]" in DECK.read_text()
