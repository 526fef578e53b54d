import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_an_extracted_cell_replaces_its_schematic_netlist(tmp_path):
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir()
    for cell in ("div2", "div8", "tankbuf"):
        (tmp_path / "build" / "xschem" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    (tmp_path / "build" / "extracted" / "div2.spice").write_text(".subckt div2\n.ends\n")
    (tmp_path / "build" / "extracted" / "nocell.spice").write_text(".subckt nocell\n.ends\n")
    found = spice.cell_netlists(tmp_path)
    assert [path.relative_to(tmp_path).as_posix() for path in found] == [
        "build/extracted/div2.spice", "build/xschem/div8.spice", "build/xschem/tankbuf.spice"]


def test_without_extraction_every_schematic_netlist_is_used(tmp_path):
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "div2.spice").write_text(".subckt div2\n.ends\n")
    assert spice.cell_netlists(tmp_path) == [tmp_path / "build" / "xschem" / "div2.spice"]


def test_no_built_netlist_gives_none(tmp_path):
    assert spice.cell_netlists(tmp_path) == []


def test_a_crossing_gets_its_own_header_and_an_unknown_corner_fails(tmp_path, monkeypatch):
    import pytest
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setattr(spice, "cell_netlists", lambda: [])
    with pytest.raises(spice.SimulationError, match="not built"):
        spice.Corner.outside_signoff("ss_rc_low", tmp_path)
    header = (tmp_path / "ss_rc_low.spice").read_text()
    assert "/kit/sky130A/libs.tech/combined/corners/ss.spice" in header and "res_low__cap_low.spice" in header
    with pytest.raises(spice.SimulationError, match="no corner or crossing named warm"):
        spice.Corner.outside_signoff("warm", tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.Corner.outside_signoff("ff_rc_high", tmp_path / "other")


def test_runs_outside_signoff_read_the_hspice_mode(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spice.start_up(tmp_path)
    settings = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in settings and "set num_threads=1" in settings
    import os
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path)
