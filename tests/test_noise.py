import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from noise import BudgetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"


def plan(**changes):
    params = dict(fref_hz=80e6, n_div=32, icp_a=400e-6, r_ohm=7.5e3, c1_f=100e-12, c2_f=0.3e-12,
                  r3_ohm=2.5e3, c3_f=0.9e-12, band_kvco_hz_per_v=[100e6] * 16)
    params.update(changes)
    return params


# loop transfer
def test_plan_filter_crosses_near_1p48_mhz_with_72_degrees():
    # the plan's exact-transfer figures: 1.48 MHz and 72 degrees at 100 MHz/V with the half-period delay
    fc, pm = noise.margin(plan(), 100e6)
    assert fc == pytest.approx(1.48e6, rel=0.01)
    assert pm == pytest.approx(72.6, abs=0.3)


def test_delay_costs_its_phase_at_crossover():
    fc, with_delay = noise.margin(plan(), 100e6)
    same_fc, without = noise.margin(plan(), 100e6, delay=False)
    assert same_fc == fc
    # Tref/2 = 6.25 ns at 1.48 MHz is 3.33 degrees
    assert without - with_delay == pytest.approx(360 * fc * 6.25e-9, abs=1e-6)
    assert without - with_delay == pytest.approx(3.33, abs=0.02)


def test_twice_the_gain_nearly_doubles_the_crossover():
    fc, pm = noise.margin(plan(), 100e6)
    fc2, pm2 = noise.margin(plan(), 200e6)
    assert 1.9 < fc2 / fc < 2.0
    assert pm2 < pm - 3


def test_tenth_of_c1_fails_the_margin():
    assert min(noise.phase_margins(plan(c1_f=10e-12))) < 55
    assert min(noise.phase_margins(plan())) > 55


def test_margins_follow_each_code_in_both_orders():
    rising = [50e6 + 10e6 * code for code in range(16)]
    margins = noise.phase_margins(plan(band_kvco_hz_per_v=rising))
    falling = noise.phase_margins(plan(band_kvco_hz_per_v=rising[::-1]))
    assert margins == pytest.approx(falling[::-1])
    assert margins.index(min(margins)) != falling.index(min(falling))
    crossings = noise.crossover_hz(plan(band_kvco_hz_per_v=rising))
    assert crossings == sorted(crossings)


def test_closed_loop_is_low_pass_for_the_reference_and_high_pass_for_the_oscillator():
    params = plan()
    assert noise.reference_transfer(params, 100e6, 10e3) == pytest.approx(1, abs=0.01)
    assert noise.reference_transfer(params, 100e6, 40e6) < 0.01
    assert noise.oscillator_transfer(params, 100e6, 10e3) < 1e-3
    assert noise.oscillator_transfer(params, 100e6, 40e6) == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("changes", [
    dict(r_ohm="7.5k"), dict(c1_f=float("nan")), dict(icp_a=-400e-6), dict(band_kvco_hz_per_v=[100e6] * 15),
    dict(band_kvco_hz_per_v=[100e6] * 15 + [0.0]), dict(band_kvco_hz_per_v="100e6"), dict(n_div=True),
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(BudgetError):
        noise.phase_margins(plan(**changes))


def test_missing_parameter_fails():
    params = plan()
    del params["c2_f"]
    with pytest.raises(BudgetError):
        noise.phase_margins(params)


def test_parameter_file_reads_back_and_garbled_files_fail():
    params = noise.read_params(CASES / "params_plan.txt")
    assert params["n_div"] == 32
    assert noise.margin(params, params["band_kvco_hz_per_v"][3]) == noise.margin(plan(), 100e6)
    for name in ("params_missing_band.txt", "params_garbled.txt", "missing.txt"):
        with pytest.raises(BudgetError):
            noise.read_params(CASES / name)


# spectra
def test_integral_of_known_spectra():
    grid = noise.log_grid(10e3, 40e6)
    assert noise.integrate(grid, [2.0] * len(grid)) == pytest.approx(2.0 * (40e6 - 10e3), rel=1e-9)
    assert noise.integrate(grid, [1e6 / f ** 2 for f in grid]) == pytest.approx(1e6 * (1 / 10e3 - 1 / 40e6),
                                                                                 rel=1e-9)
    assert noise.integrate(grid, [3.0 / f for f in grid]) == pytest.approx(3.0 * math.log(4000), rel=1e-9)


def test_integral_rejects_bad_spectra():
    with pytest.raises(BudgetError):
        noise.integrate([1e4, 1e5], [1.0])
    with pytest.raises(BudgetError):
        noise.integrate([1e5, 1e4], [1.0, 1.0])
    with pytest.raises(BudgetError):
        noise.integrate([1e4, 1e5], [1.0, -1.0])


def test_dbc_of_a_phase_density():
    assert noise.dbc(2e-11) == pytest.approx(-110, abs=1e-9)


# crossings and the impulse sensitivity function
def test_rising_crossings_of_a_sampled_sine():
    period = 390e-12
    time = [i * period / 200 + 1e-13 * math.sin(i) for i in range(2000)]
    signal = [math.sin(2 * math.pi * t / period + 0.3) for t in time]
    crossings = noise.rising_crossings(time, signal)
    first = (2 * math.pi - 0.3) / (2 * math.pi) * period
    for k, t in enumerate(crossings):
        assert t == pytest.approx(first + k * period, abs=1e-4 * period)


def synthetic_run(isf, charge, period=390e-12, drift=2e-6):
    """Crossing times of an oscillator whose phase steps by isf(phase) x charge at each kick, with a slow
    frequency drift and a settling tail of two cycles after each kick."""
    spacing = noise.KICK_SPACING_CYCLES + noise.KICK_STEP
    kick_times = [100 * period + j * spacing * period for j in range(noise.KICKS)]
    free, t = [], 0.0
    while t < kick_times[-1] + (noise.KICK_SPACING_CYCLES + 1) * period:
        free.append(t)
        t += period * (1 + drift * t / period / 1000)

    def kicked(steps):
        result = []
        for t in free:
            delay = 0.0
            for kick, _, shift in steps:
                if t > kick:
                    delay -= shift * (1 - math.exp(-(t - kick) / (2 * period))) * period / (2 * math.pi)
            result.append(t + delay)
        return result

    steps = []
    for kick in kick_times:
        crossings = kicked(steps)
        last = max(c for c in crossings if c <= kick)
        following = min(c for c in crossings if c > kick)
        phase = 2 * math.pi * (kick - last) / (following - last)
        steps.append((kick, phase, isf(phase) * charge))
    return kicked(steps), kick_times, steps


def test_isf_from_synthetic_kicks():
    def isf(phase):
        return 3e11 * math.cos(phase) - 1e11 * math.sin(phase) + 2e10 * math.cos(2 * phase)

    crossings, kicks, steps = synthetic_run(isf, 20e-15)
    samples = noise.isf_from_kicks(crossings, kicks, 20e-15, 390e-12)
    assert len(samples) == len(kicks)
    for (phase, value), (_, true_phase, _) in zip(samples, steps):
        assert phase == pytest.approx(true_phase, abs=0.01)
        assert value == pytest.approx(isf(true_phase), abs=0.01 * 3e11)
    coefficients = noise.fourier_fit(samples)
    assert coefficients[1] == pytest.approx(3e11, rel=0.02)
    assert coefficients[2] == pytest.approx(-1e11, rel=0.05)
    assert coefficients[3] == pytest.approx(2e10, rel=0.1)


def test_a_kick_that_delays_the_edges_gives_a_negative_isf():
    crossings, kicks, _ = synthetic_run(lambda phase: -2e11, 20e-15)
    samples = noise.isf_from_kicks(crossings, kicks, 20e-15, 390e-12)
    assert all(value == pytest.approx(-2e11, rel=0.02) for _, value in samples)
    flipped = noise.isf_from_kicks(crossings, kicks, -20e-15, 390e-12)
    assert all(value == pytest.approx(2e11, rel=0.02) for _, value in flipped)


def test_isf_needs_settled_cycles_around_each_kick():
    crossings, kicks, _ = synthetic_run(lambda phase: 1e11, 20e-15)
    with pytest.raises(BudgetError):
        noise.isf_from_kicks(crossings[:200], kicks, 20e-15, 390e-12)
    with pytest.raises(BudgetError):
        noise.isf_from_kicks(crossings, kicks, 0.0, 390e-12)


def test_phase_density_of_white_and_flicker_noise():
    # constant ISF h and white density S: h^2 S / (2 pi f)^2
    density = noise.oscillator_phase_density([2e11] * 12, [1e-22] * 12, [0.0] * 12, 1e6)
    assert density == pytest.approx(4e22 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-12)
    # flicker that changes sign with the ISF is upconverted, flicker against a zero-mean ISF is not
    isf = [2e11 * math.cos(2 * math.pi * k / 12) for k in range(12)]
    along = [1e-10 * math.cos(2 * math.pi * k / 12) for k in range(12)]
    upconverted = noise.oscillator_phase_density(isf, [0.0] * 12, along, 1e6)
    assert upconverted == pytest.approx((2e11 * 1e-10 / 2) ** 2 / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    assert noise.oscillator_phase_density(isf, [0.0] * 12, [1e-10] * 12, 1e6) == pytest.approx(0, abs=1e-30)


def test_phase_density_rejects_mismatched_or_negative_input():
    with pytest.raises(BudgetError):
        noise.oscillator_phase_density([1.0] * 12, [1.0] * 11, [0.0] * 12, 1e6)
    with pytest.raises(BudgetError):
        noise.oscillator_phase_density([1.0] * 2, [1.0, -1.0], [0.0] * 2, 1e6)


def test_differential_amplitude_keeps_the_sign_of_a_split_source():
    # a resistor across the tank pushes into one node and pulls from the other
    assert noise.differential_amplitude(1.0, 1.0, 4.0, True) == pytest.approx(1.0)
    # a tail source split evenly into both nodes gives no differential current
    assert noise.differential_amplitude(1.0, 1.0, 0.0, True) == pytest.approx(0.0)
    # a tail source split unevenly, in both orders
    assert noise.differential_amplitude(0.81, 0.01, 0.64, True) == pytest.approx(0.4)
    assert noise.differential_amplitude(0.01, 0.81, 0.64, True) == pytest.approx(-0.4)
    assert noise.differential_amplitude(0.01, 0.81, 0.64, False) == pytest.approx(-0.4)


def test_edge_jitter_is_noise_over_slew():
    assert noise.edge_jitter([1e-3, 2e-3], [1e10, 1e10]) == pytest.approx([1e-13, 2e-13])
    with pytest.raises(BudgetError):
        noise.edge_jitter([1e-3], [0.0])
    with pytest.raises(BudgetError):
        noise.edge_jitter([1e-3], [])


# ngspice noise tables
def test_device_densities_add_up_and_name_their_blocks():
    data = noise.read_raw(CASES / "two_devices.raw")
    densities = noise.device_densities(data)
    assert sorted(densities) == ["onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.xb.r1"]
    assert densities["onoise_r.xb.r1"] == pytest.approx([9e-18, 16e-18])
    grouped = noise.group_densities(densities, {"xa": "pump_detector", "xb": "filter"})
    assert set(grouped) == {"pump_detector", "filter"}
    with pytest.raises(BudgetError):
        noise.group_densities(densities, {"xa": "pump_detector"})


@pytest.mark.parametrize("name", ["garbled.raw", "cut.raw", "missing.raw"])
def test_garbled_noise_tables_fail(name):
    with pytest.raises(BudgetError):
        noise.read_raw(CASES / name)


def test_noise_table_whose_devices_miss_the_total_fails():
    with pytest.raises(BudgetError):
        noise.device_densities(noise.read_raw(CASES / "wrong_total.raw"))


def test_instance_of_each_kind_of_noise_generator():
    assert noise.instance_of("onoise.m.xvco.xm3.msky130_fd_pr__pfet_01v8_lvt") == "xvco"
    assert noise.instance_of("onoise_r.xbias.xr1.rbody") == "xbias"
    assert noise.instance_of("onoise_q.xbandgap_a.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40") == "xbandgap_a"
    assert noise.instance_of("onoise_r1") == "r1"


def test_block_noise_scales_flicker_apart_from_white_noise():
    table = noise.read_raw(CASES / "two_devices.raw")
    groups = {"xa": "pump_detector", "xb": "filter"}
    plain = noise.block_noise(table, groups, [1e3, 1e6], 2.0)
    assert plain["pump_detector"] == pytest.approx([32e-18, 18e-18])
    # the 1 kHz density of xa is 16e-18 of which 9e-18 is flicker
    split = noise.block_noise(table, groups, [1e3, 1e6], 2.0, 0.5)
    assert split["pump_detector"] == pytest.approx([2 * 7e-18 + 0.5 * 9e-18, 18e-18])
    assert split["filter"] == pytest.approx([18e-18, 32e-18])


def test_frequency_before_a_time():
    period = 390e-12
    crossings = [k * period for k in range(100)]
    assert noise.frequency_before(crossings, 60.5 * period, 40) == pytest.approx(1 / period, rel=1e-12)
    with pytest.raises(BudgetError):
        noise.frequency_before(crossings, 30.5 * period, 40)


def test_budget_setup_fails_on_missing_band_table(tmp_path):
    class Corner:
        name, workdir, vdd, vreg = "tt", tmp_path, 1.8, 1.5

    params = plan(vctrl_hold_v=0.85, band_f_hz=[2.8e9 * (1 - 0.0115) ** code for code in range(16)])
    setup = noise.Setup(Corner, params)
    assert setup.code == 8
    assert setup.vctrl == pytest.approx(0.85 + (2.56e9 - params["band_f_hz"][8]) / 100e6)
    del params["band_f_hz"]
    with pytest.raises(BudgetError):
        noise.Setup(Corner, params)


def test_budget_setup_picks_nearest_band_and_lowest_gain_in_both_orders(tmp_path):
    class Corner:
        name, workdir, vdd, vreg = "tt", tmp_path, 1.8, 1.5

    bands = [2.8e9 * (1 - 0.0115) ** code for code in range(16)]
    gains = [60e6 + 5e6 * code for code in range(16)]
    forward = noise.Setup(Corner, plan(vctrl_hold_v=0.85, band_f_hz=bands, band_kvco_hz_per_v=gains))
    backward = noise.Setup(Corner, plan(vctrl_hold_v=0.85, band_f_hz=bands[::-1], band_kvco_hz_per_v=gains[::-1]))
    assert (forward.code, backward.code) == (8, 7)
    assert forward.kvco_lock == backward.kvco_lock == 100e6
    assert forward.kvco_low == backward.kvco_low == 60e6


def test_gate_response_is_a_share_of_its_low_frequency_value():
    share = noise.gate_response({"frequency": [1e3, 1e5, 1e6], "gate_gain": [2000.0, 1000.0, 200.0]})
    assert share == pytest.approx([1.0, 0.5, 0.1])


def test_gate_response_refuses_a_dead_gate():
    with pytest.raises(noise.BudgetError):
        noise.gate_response({"frequency": [1e3, 1e5], "gate_gain": [0.0, 0.0]})


@pytest.mark.parametrize("extra_bias", [0.0, noise.BIAS_STEP_A])
def test_kicked_run_saves_exactly_the_vectors_it_writes(tmp_path, extra_bias):
    from spice import Corner
    corner = Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 1.5, 80e6, 27)
    bands = [2.8e9 * (1 - 0.0115) ** code for code in range(16)]
    setup = noise.Setup(corner, plan(vctrl_hold_v=0.85, band_f_hz=bands))
    text = noise.transient_deck(setup, noise.kick_times(setup), "table.txt", extra_bias)
    saved = text.split("\nsave ", 1)[1].split("\n", 1)[0].split()
    written = text.split("\nwrdata table.txt ", 1)[1].split("\n", 1)[0].split()
    positive, negative = setup.tank
    assert saved == written
    assert saved[:3] == [f"v({positive})", f"v({negative})", "i(vvreg)"]
    assert text.index("\nsave ") < text.index("\ntran ")
