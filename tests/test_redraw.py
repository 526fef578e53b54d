import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCES = sorted((ROOT / "tests" / "cases" / "redraw").glob("*.spice"))
SETUP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
MATCH = "Final result: Circuits match uniquely."


def built(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is not built; run make all"
    return netlist


def ports(netlist, cell):
    text = re.sub(r"\n\+", " ", netlist.read_text())
    lines = [line.split() for line in text.splitlines()]
    heads = [line for line in lines if len(line) > 1 and line[0].lower() == ".subckt" and line[1] == cell]
    assert len(heads) == 1, f"{netlist}: no single .subckt {cell}"
    return heads[0][2:]


def lvs(reference, netlist, cell, folder):
    netgen = shutil.which("netgen")
    assert netgen, "netgen is not installed"
    assert SETUP.is_file(), f"{SETUP} is missing"
    assert reference.is_file(), f"{reference} is missing"
    report = folder / f"{cell}.report"
    run = subprocess.run(
        [netgen, "-batch", "lvs", f"{reference} {cell}", f"{netlist} {cell}", str(SETUP), str(report)],
        cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"netgen exited {run.returncode}\n{run.stderr[-2000:]}"
    assert report.is_file(), f"netgen wrote no report\n{run.stdout[-2000:]}"
    return report.read_text()


def matches(report):
    lines = [line.strip() for line in report.splitlines()]
    while lines and lines[-1] in ("", "."):
        lines.pop()
    return bool(lines) and lines[-1] == MATCH


def test_references_are_there():
    assert {path.stem for path in REFERENCES} >= {"lpf", "pfd", "cp"}


@pytest.mark.parametrize("reference", REFERENCES, ids=lambda path: path.stem)
def test_schematic_matches_its_reference(reference, tmp_path):
    cell = reference.stem
    netlist = built(cell)
    assert ports(netlist, cell) == ports(reference, cell), "port order differs"
    report = lvs(reference, netlist, cell, tmp_path)
    assert matches(report), report[-3000:]


# known answers on the filter, against its own built netlist

def changed(tmp_path, old, new):
    text = (ROOT / "tests" / "cases" / "redraw" / "lpf.spice").read_text()
    assert old in text
    copy = tmp_path / "changed" / "lpf.spice"
    copy.parent.mkdir()
    copy.write_text(text.replace(old, new, 1))
    return copy


@pytest.mark.parametrize("old, new", [
    ("L=21.92", "L=10.96"),
    ("MF=110 m=110", "MF=109 m=109"),
    ("Cw1 vcp vss 10f", "Cw1 vcp vss 20f"),
    ("XR3 vctrl vcp vss", "XR3 vctrl zero vss"),
    ("Cw2 vctrl vss", "Cw2 vcp vss"),
    ("XC1 zero vss", "XC1 zero"),
], ids=["length", "multiplier", "wire_load", "connection", "load_moved", "pin_dropped"])
def test_a_changed_circuit_fails(tmp_path, old, new):
    copy = changed(tmp_path, old, new)
    assert not matches(lvs(copy, built("lpf"), "lpf", tmp_path))


def test_swapped_ports_fail(tmp_path):
    copy = changed(tmp_path, ".subckt lpf vss vcp vctrl", ".subckt lpf vss vctrl vcp")
    assert ports(copy, "lpf") != ports(built("lpf"), "lpf")


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(AssertionError):
        assert matches(lvs(tmp_path / "lpf.spice", built("lpf"), "lpf", tmp_path))


def test_a_cut_reference_fails(tmp_path):
    copy = changed(tmp_path, ".ends", "")
    copy.write_text(copy.read_text()[:400])
    with pytest.raises(AssertionError):
        assert matches(lvs(copy, built("lpf"), "lpf", tmp_path))


def test_report_verdict():
    assert matches(f"Cell pin lists are equivalent.\n\n{MATCH}\n.\n")
    assert not matches(f"{MATCH}\nProperty errors were found.\n")
    assert not matches("Final result: Netlists do not match.\n")
    assert not matches("")
