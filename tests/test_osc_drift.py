import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc_drift  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

STEP = 5e-12
F0 = 2.5e9


def chirp(stop, ramp_per_s):
    """A tank whose frequency moves by ramp_per_s (relative) and a slow node that rises 1 mV/us."""
    time, tank, node = [], [], []
    phase = 0.0
    for i in range(int(stop / STEP) + 1):
        t = i * STEP
        time.append(t)
        tank.append(math.sin(phase))
        node.append(0.8 + 1e3 * t * 1e-3)
        phase += 2 * math.pi * F0 * (1 + ramp_per_s * t) * STEP
    return time, tank, node


def test_windows_read_the_frequency_and_the_mean_at_each_window_centre():
    time, tank, node = chirp(260e-9, -100e-6 / 1e-6)
    rows = osc_drift.windows(time, tank, {"v(node)": node}, 50e-9, 100e-9)
    assert len(rows) == 2
    for row in rows:
        centre = row["start"] + 50e-9
        assert row["frequency"] == pytest.approx(F0 * (1 - 100e-6 / 1e-6 * centre), rel=5e-6)
        assert row["v(node)"] == pytest.approx(0.8 + centre * 1e3 * 1e-3, abs=2e-7)
    assert rows[1]["frequency"] < rows[0]["frequency"]


def test_drift_keeps_its_sign_and_size():
    rows = [{"start": k * 100e-9, "frequency": F0 * (1 - 125e-6 * k * 0.1)} for k in range(6)]
    figures = osc_drift.summary(rows)
    assert figures["drift_early_ppm_per_us"] == pytest.approx(-125 / (1 - 125e-6 * 0.5), rel=1e-3)
    assert figures["drift_late_ppm_per_us"] == pytest.approx(-125 / (1 - 125e-6 * 0.5), rel=1e-3)
    assert figures["drift_total_ppm"] == pytest.approx(-62.5, rel=1e-3)
    rising = [{"start": row["start"], "frequency": 2 * F0 - row["frequency"]} for row in rows]
    assert osc_drift.summary(rising)["drift_late_ppm_per_us"] > 100


def test_early_and_late_drift_are_told_apart():
    ppm = [0, -30, -60, -90, -90, -90, -90]
    rows = [{"start": k * 100e-9, "frequency": F0 * (1 + value * 1e-6)} for k, value in enumerate(ppm)]
    figures = osc_drift.summary(rows)
    assert figures["drift_early_ppm_per_us"] == pytest.approx(-300, rel=1e-3)
    assert figures["drift_late_ppm_per_us"] == pytest.approx(0, abs=1e-6)


def test_a_run_without_enough_cycles_or_windows_fails():
    time, tank, node = chirp(140e-9, 0)
    with pytest.raises(MeasureError, match="fewer than two windows"):
        osc_drift.windows(time, tank, {"v(node)": node}, 50e-9, 50e-9)
    flat = [0.1] * len(time)
    with pytest.raises(MeasureError, match="rising crossings"):
        osc_drift.windows(time, flat, {"v(node)": node}, 50e-9, 40e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        osc_drift.interpolate(time, node, 1e-6)


def test_a_garbled_table_fails(tmp_path):
    table = tmp_path / osc_drift.TABLE
    table.write_text("time v(tankp)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasureError, match="no column"):
        osc_drift.measure.read_table(table, osc_drift.COLUMNS)


def test_the_tail_gate_is_forced_inside_the_vco_only():
    cells = (".subckt bias vdd vss\nR1 vdd vss 1k\n.ends\n"
             ".subckt vco vreg vss ib tgate\nR1 tgate ib 75k\n.ends\n"
             ".subckt div2 vreg vss\nR1 vreg vss 1k\n.ends\n")
    forced = osc_drift.force_tail_gate(cells)
    vco = forced[forced.index(".subckt vco"):forced.index(".subckt div2")]
    assert "etail_gate tgate vss ib vss 1\n.ends" in vco
    assert forced.count("etail_gate") == 1
    with pytest.raises(SimulationError, match="no subcircuit vco"):
        osc_drift.force_tail_gate(cells.replace("vco", "osc"))


def test_a_corner_without_a_lock_point_fails(tmp_path):
    class Corner:
        name = "ff"
        workdir = tmp_path
        cells = tmp_path / "cells.spice"
    with pytest.raises(SimulationError, match="no lock point"):
        osc_drift.run(Corner(), 100, 50, 7.8, None, False)


def test_the_deck_sets_the_lock_point_bits_and_hold():
    class Corner:
        name = "tt"
        header = "header.spice"
        vdd = 1.8
    text = osc_drift.deck(Corner(), "cells.spice", osc_drift.LOCK_POINTS["tt"], 1000, 7.8, ".option reltol=1e-4")
    assert "vb0 b0 0 0.0\nvb1 b1 0 1.8\nvb2 b2 0 1.8\nvb3 b3 0 0.0" in text
    assert "vvctrl vctrl 0 0.78" in text and "vreg_vco vreg_vco 0 1.4928" in text
    assert "vhold hold 0 0.0" in text and ".option reltol=1e-4" in text
    assert "tran 2p 1000n 0 7.8p" in text
    assert "vhold hold 0 1.8" in osc_drift.deck(Corner(), "cells.spice", osc_drift.LOCK_POINTS["ss"], 1000, 7.8,
                                                  "", 1.8)
