import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
LEAVES = {"bandgap", "bias", "ldo", "refrx", "lvlshift", "pfd", "cp", "lpf",
          "vco", "tankbuf", "div2", "div8", "outbuf", "clkbuf", "window"}
COIL = {"L1", "L2", "R2", "R3", "C2", "C3"}


def elements(text):
    body = re.sub(r"\n\+", " ", text)
    return [line.split() for line in body.splitlines()
            if line.strip() and not line.startswith(("*", "."))]


def test_every_leaf_block_is_a_schematic():
    assert set(CELLS) == LEAVES


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_holds_kit_devices_and_wire_loads_only(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is not built; run make all"
    for fields in elements(netlist.read_text()):
        name = fields[0]
        if name.upper().startswith("X"):
            models = [field for field in fields if field.startswith("sky130_fd_pr__")]
            assert models, f"{cell}: {name} is not a kit device"
        elif name.startswith("Cw"):
            continue
        else:
            assert cell == "vco" and name in COIL, f"{cell}: {name} is an ideal element"


def test_levels_above_the_leaves_hold_only_instances():
    text = (ROOT / "netlist" / "iglcgen.spice").read_text()
    for fields in elements(text):
        assert fields[0].lower().startswith("x"), f"{fields[0]} is not a block instance"
        assert fields[-1] in LEAVES | {"pll_osc"}, f"{fields[0]} instantiates {fields[-1]}"
