import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import regulator  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "regulator"


def log_grid(low, high, per_decade=40):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (i / per_decade) for i in range(count + 1)]


def two_pole_loop(freqs, unity, pole):
    """K/(s (1 + s/p)) scaled so that |T| = 1 at unity; its margin is 90 less atan(unity/pole)."""
    w_unity, w_pole = 2 * math.pi * unity, 2 * math.pi * pole
    gain = w_unity * abs(1 + 1j * w_unity / w_pole)
    return [gain / (1j * 2 * math.pi * f * (1 + 1j * 2 * math.pi * f / w_pole)) for f in freqs]


def injections(gains, source, load):
    """What the two injections read on a loop with forward gain G, driving impedance Zs and load impedance Zl."""
    ratios, currents = [], []
    for gain in gains:
        ratios.append(-(gain + source / load))
        v = 1 / ((1 + gain) / source + 1 / load)
        currents.append((1 + gain) * v / source)
    return ratios, currents


# interpolation and rejection

def test_interpolation_is_linear_in_log_frequency():
    assert regulator.interpolate_log([1e6, 100e6], [10.0, 30.0], 10e6) == pytest.approx(20.0)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        regulator.interpolate_log([1e6, 10e6], [1.0, 2.0], 20e6)


def test_rejection_of_a_tenth_and_a_hundredth():
    assert regulator.rejection_db([1e6, 2e6], [0.1, 0.01j]) == pytest.approx([20.0, 40.0])


def test_zero_ripple_fails():
    with pytest.raises(MeasureError):
        regulator.rejection_db([1e6], [0])


@pytest.mark.parametrize("values, worst", [([12.0, 30.0, 35.0, 40.0], 12.0), ([40.0, 35.0, 30.0, 12.0], 12.0),
                                           ([40.0, 25.0, 35.0, 40.0], 25.0)])
def test_worst_rejection_in_band_either_end_or_inside(values, worst):
    freqs = [1e6, 3e6, 10e6, 20e6]
    assert regulator.worst_in_band(freqs, values, 1e6, 20e6) == pytest.approx(worst)


def test_band_end_between_samples_is_interpolated():
    assert regulator.worst_in_band([0.5e6, 2e6, 30e6], [10.0, 30.0, 40.0], 1e6, 20e6) == pytest.approx(20.0)


# loop gain

def test_double_injection_gives_the_loop_gain_under_heavy_loading():
    freqs = log_grid(1e3, 1e9)
    true = two_pole_loop(freqs, 5e6, 20e6)
    ratios, currents = injections(true, source=2e3, load=500.0)
    measured = regulator.loop_gain(ratios, currents)
    forward = [gain * 500.0 / 2500.0 for gain in true]
    for got, want in zip(measured, forward):
        assert abs(got - want) < 1e-9 * abs(want)
    voltage_only = [-ratio for ratio in ratios]
    assert abs(voltage_only[0]) > 4 * abs(forward[0])


def test_injections_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        regulator.loop_gain([1, 2], [0.5])


def test_phase_margin_of_a_two_pole_loop():
    freqs = log_grid(1e3, 1e9)
    for unity, pole, margin in ((5e6, 20e6, 90 - math.degrees(math.atan(0.25))),
                                (5e6, 2.5e6, 90 - math.degrees(math.atan(2.0)))):
        pm, crossing = regulator.phase_margin(freqs, two_pole_loop(freqs, unity, pole))
        assert pm == pytest.approx(margin, abs=0.3)
        assert crossing == pytest.approx(unity, rel=0.01)


def test_an_unstable_loop_reads_a_negative_margin():
    freqs = log_grid(1e3, 1e9)
    w1, w2 = 2 * math.pi * 1e5, 2 * math.pi * 3e5
    gains = [1e4 / ((1 + 1j * 2 * math.pi * f / w1) * (1 + 1j * 2 * math.pi * f / w2)
                    * (1 + 1j * 2 * math.pi * f / w2)) for f in freqs]
    pm, _ = regulator.phase_margin(freqs, gains)
    assert pm < -30


def test_no_crossing_fails():
    freqs = log_grid(1e3, 1e6)
    with pytest.raises(MeasureError):
        regulator.phase_margin(freqs, [0.5 + 0j] * len(freqs))
    with pytest.raises(MeasureError):
        regulator.phase_margin(freqs, [1e3 + 0j] * len(freqs))


def write_margin_tables(folder, margins_by_load):
    freqs = log_grid(1e3, 1e9)
    for load, pole in margins_by_load.items():
        forward = [2 * gain for gain in two_pole_loop(freqs, 5e6, pole)]
        ratios, currents = injections(forward, source=1e3, load=1e3)
        lines = ["frequency ratio_re ratio_im probe_re probe_im"]
        lines += [f"{f:.8e} {r.real:.12e} {r.imag:.12e} {c.real:.12e} {c.imag:.12e}"
                  for f, r, c in zip(freqs, ratios, currents)]
        (folder / f"margin_{load}ma.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worst_load", [0, 12])
def test_least_margin_over_loads_in_either_order(tmp_path, worst_load):
    poles = {load: 50e6 for load in regulator.MARGIN_LOADS_MA}
    poles[worst_load] = 5e6
    write_margin_tables(tmp_path, poles)
    report = regulator.margins(tmp_path)
    assert report["pm_min_deg"] == pytest.approx(45.0, abs=0.5)
    assert report[f"pm_{worst_load}ma_deg"] == pytest.approx(45.0, abs=0.5)


def test_a_missing_margin_table_fails(tmp_path):
    write_margin_tables(tmp_path, {0: 50e6, 2: 50e6, 6: 50e6})
    with pytest.raises(MeasureError):
        regulator.margins(tmp_path)


def test_a_garbled_table_fails():
    with pytest.raises(MeasureError):
        regulator.read_complex(CASES / "table_garbled.txt", ["vreg"])


# start and load steps

def test_settling_of_an_exponential_recovery():
    tau = 100e-9
    time = [i * 1e-9 for i in range(2001)]
    signal = [1.5 - 0.1 * math.exp(-t / tau) for t in time]
    settle, final = regulator.settle_time(time, signal, 0.0, 0.01, 200e-9)
    assert final == pytest.approx(1.5, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(0.1 / 0.015), abs=2e-9)


def test_settling_counts_the_last_excursion():
    time = [i * 1e-9 for i in range(1001)]
    signal = [1.5 - (0.05 if 100e-9 < t < 120e-9 or 600e-9 < t < 610e-9 else 0.0) for t in time]
    settle, _ = regulator.settle_time(time, signal, 0.0, 0.01, 200e-9)
    assert settle == pytest.approx(609e-9, abs=1.5e-9)


def test_a_rail_still_moving_at_the_end_fails():
    time = [i * 1e-9 for i in range(1001)]
    signal = [1.0 + 0.5 * t / 1e-6 for t in time]
    with pytest.raises(MeasureError):
        regulator.settle_time(time, signal, 0.0, 0.01, 200e-9)


def test_ring_after_a_load_step():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 10.0]
    signal = [1.5, 1.5, 1.4, 1.52, 1.5, 1.5]
    assert regulator.ring_pct(time, signal, 1.0, 10.0) == pytest.approx(20.0)


def test_a_step_without_a_dip_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        regulator.ring_pct(time, [1.5, 1.5, 1.5, 1.5], 1.0, 3.0)


# the break in the netlist

def test_the_break_cuts_only_the_pass_gate():
    broken = regulator.broken_ldo((CASES / "ldo_small.spice").read_text())
    lines = broken.splitlines()
    assert lines[0] == ".subckt ldo_broken vdd vss en vref ib vreg gate_drive gate_load"
    assert lines[1].startswith("XM21 gate_drive en vdd vdd")
    assert lines[2].startswith("XM16 gate_drive cnf nb vss")
    assert lines[3].startswith("XM19 vreg gate_load vdd vdd")
    assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=2400" in lines[3]
    assert lines[5] == "Cw1 gate_drive vss 50f m=1"
    assert not any(" gp " in line for line in lines)


def test_two_pass_devices_fail():
    with pytest.raises(SimulationError):
        regulator.broken_ldo((CASES / "ldo_two_pass.spice").read_text())


def test_a_missing_regulator_fails():
    with pytest.raises(SimulationError):
        regulator.broken_ldo(".subckt bias vdd vss en ib\n.ends\n")


# the two parts of the bench

def regulator_corner(tmp_path):
    from spice import Corner
    return Corner("tt", tmp_path / "header.spice", CASES / "ldo_small.spice", tmp_path, 1.8, 1.5, 80e6, 27)


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                     for row in rows))


def fake_runs(tmp_path, monkeypatch):
    """Stand-ins for ngspice: each deck's tables and log with known answers, and the decks' names in order."""
    ran = []

    def run_deck(folder, name, text):
        ran.append(name)
        (folder / f"{name}.sp").write_text(text)
        if name == "dc":
            return "vreg_0ma_v = 1.5\nvreg_12ma_v = 1.49\n"
        if name == "rejection":
            freqs = log_grid(1e5, 1e8)
            write_table(folder / "rejection.txt", ["frequency", "vreg_re", "vreg_im"],
                        [(f, 0.01 if f < 5e6 else 0.1, 0.0) for f in freqs])
            write_table(folder / "noise.txt", ["frequency", "onoise_spectrum"], [(f, 200e-9) for f in freqs])
            return "vreg_trough_v = 1.489\npass_vds_v = 0.3\n"
        if name == "margin":
            write_margin_tables(folder, {load: 5e6 for load in regulator.MARGIN_LOADS_MA})
            return ""
        if name == "step":
            time = [i * 1e-9 for i in range(regulator.STEP_RUN_NS + 1)]
            for index, _ in enumerate(regulator.STEP_LOADS_MA):
                dip = [1.5 - (0.1 if i == 600 else 0.0) + (0.02 if i == 700 else 0.0) for i in range(len(time))]
                write_table(folder / f"step_{index}.txt", ["time", "v(vreg)"], zip(time, dip))
            return ""
        if name == "start":
            time = [i * 1e-9 for i in range(regulator.START_RUN_NS + 1)]
            vreg = [1.5 - 0.1 * math.exp(-t / 100e-9) for t in time]
            write_table(folder / "start.txt", ["time", "v(vreg)", "vdd_ma"], [(t, v, 11.0) for t, v in zip(time, vreg)])
            return ""
        raise AssertionError(f"unexpected deck {name}")

    monkeypatch.setattr(regulator, "run_deck", run_deck)
    return ran


def test_loop_part_runs_everything_but_the_start(tmp_path, monkeypatch):
    ran = fake_runs(tmp_path, monkeypatch)
    report = regulator.run(regulator_corner(tmp_path), "loop")
    assert ran == ["dc", "rejection", "margin", "step"]
    assert report["rejection_min_db"] == pytest.approx(20.0, abs=0.01)
    assert report["rejection_1mhz_db"] == pytest.approx(40.0, abs=0.01)
    assert report["pm_min_deg"] == pytest.approx(45.0, abs=0.5)
    assert report["step_ring_max_pct"] == pytest.approx(20.0)
    assert report["noise_max_nv_rthz"] == pytest.approx(200.0)
    assert "start_settle_ns" not in report and report["cpu_s"] >= 0


def test_start_part_runs_the_start_alone(tmp_path, monkeypatch):
    ran = fake_runs(tmp_path, monkeypatch)
    report = regulator.run(regulator_corner(tmp_path), "start")
    assert ran == ["start"]
    assert report["start_settle_ns"] == pytest.approx(100 * math.log(0.1 / 0.015), abs=2)
    assert report["vreg_v"] == pytest.approx(1.5, abs=1e-3)
    assert "pm_min_deg" not in report and report["cpu_s"] >= 0


def test_start_deck_saves_what_it_writes(tmp_path):
    deck = regulator.start_deck(regulator_corner(tmp_path), tmp_path)
    assert "\nsave v(vreg) i(vsup)\ntran " in deck
    assert "wrdata " in deck and deck.split("wrdata ")[1].split("\n")[0].split()[1:] == ["v(vreg)", "vdd_ma"]
    assert "let vdd_ma = -i(vsup)*1e3" in deck


def test_an_unknown_part_fails():
    with pytest.raises(SystemExit):
        regulator.main(["nopart", "--corner", "tt"])
