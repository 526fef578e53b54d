import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import Corner  # noqa: E402


def bands(top=2.80e9, step=0.0115):
    return {code: top * (1 - step) ** code for code in range(16)}


def test_search_finds_the_band_nearest_the_target():
    table = bands()
    for target in (2.502e9, 2.56e9, 2.618e9, 2.70e9):
        code, _ = loop.search_band(table.__getitem__, target)
        assert code == min(table, key=lambda c: abs(table[c] - target))


def test_search_takes_the_lower_band_when_it_is_nearer():
    table = {code: 3.0e9 - code * 0.04e9 for code in range(16)}
    assert loop.search_band(table.__getitem__, 2.79e9)[0] == 5
    assert loop.search_band(table.__getitem__, 2.77e9)[0] == 6


def test_search_reaches_both_ends():
    table = bands()
    assert loop.search_band(table.__getitem__, 3.5e9)[0] == 0
    assert loop.search_band(table.__getitem__, 1.5e9)[0] == 15


def test_search_counts_few_bands():
    counted = []
    table = bands()

    def frequency_of(code):
        counted.append(code)
        return table[code]

    loop.search_band(frequency_of, 2.56e9)
    assert len(counted) <= 5
    assert len(set(counted)) == len(counted)


def test_gain_from_two_counts_in_either_order():
    assert loop.gain_between((0.95, 2.55e9), (1.05, 2.57e9)) == pytest.approx(200e6)
    assert loop.gain_between((1.05, 2.57e9), (0.95, 2.55e9)) == pytest.approx(200e6)


def test_gain_refuses_a_falling_or_degenerate_pair():
    with pytest.raises(MeasureError, match="not positive"):
        loop.gain_between((0.95, 2.57e9), (1.05, 2.55e9))
    with pytest.raises(MeasureError, match="one voltage"):
        loop.gain_between((0.95, 2.55e9), (0.95, 2.57e9))


def test_preset_lands_on_the_target_either_side():
    assert loop.preset_vctrl((1.05, 2.57e9), 100e6, 2.56e9) == pytest.approx(0.95)
    assert loop.preset_vctrl((0.65, 2.55e9), 100e6, 2.56e9) == pytest.approx(0.75)
    assert loop.preset_vctrl((0.90, 2.56e9), 50e6, 2.56e9) == pytest.approx(0.90)


def test_preset_stays_in_the_control_window():
    assert loop.preset_vctrl((1.05, 2.52e9), 100e6, 2.60e9) == loop.VCTRL_HIGH
    assert loop.preset_vctrl((0.65, 2.60e9), 100e6, 2.50e9) == loop.VCTRL_LOW


def test_preset_refuses_a_falling_gain():
    with pytest.raises(MeasureError):
        loop.preset_vctrl((0.85, 2.56e9), -10e6, 2.57e9)


def model_response(offset, cycles=4, step=500e-12, period=12.5e-9):
    """A linear stand-in for the model: the phase error decays and a start frequency error adds a ramp."""
    return [(k * period, step * 0.9 ** k - 5e-18 * offset * k) for k in range(cycles)]


def test_start_frequency_meets_the_first_cycles():
    measured = model_response(-1.2e6)
    found = loop.first_cycles_offset(measured, model_response(0.0), model_response(256e3), 256e3)
    assert found == pytest.approx(-1.2e6, rel=1e-6)
    faster = model_response(+3e5)
    assert loop.first_cycles_offset(faster, model_response(0.0), model_response(256e3), 256e3) == \
        pytest.approx(3e5, rel=1e-6)


def test_start_frequency_reads_only_the_first_cycles():
    measured = model_response(-1.2e6)
    measured[3] = (measured[3][0], measured[3][1] + 100e-12)
    found = loop.first_cycles_offset(measured, model_response(0.0), model_response(256e3), 256e3)
    assert found == pytest.approx(-1.2e6, rel=1e-6)


def test_start_frequency_refuses_a_model_deaf_to_it_or_too_few_cycles():
    with pytest.raises(MeasureError, match="do not follow"):
        loop.first_cycles_offset(model_response(1e5), model_response(0.0), model_response(0.0), 256e3)
    with pytest.raises(MeasureError, match="fewer than"):
        loop.first_cycles_offset(model_response(1e5, 2), model_response(0.0), model_response(256e3), 256e3)


def test_band_bias_nodes_follow_each_bit(tmp_path):
    text = """.subckt vco vreg vss vctrl b0 b1 b2 b3 ib hold outp outn
XM1 tail ib vreg vreg sky130_fd_pr__pfet_01v8_lvt L=2 W=80
XM11 s0a b0 s0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16
XM12 n0 b0 vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM13 n0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XR6 n0 s0a vss sky130_fd_pr__res_high_po W=0.35 L=20
XM14 s1a b1 s1b vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=16
XM17 s2a b2 s2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16
XM20 s3a b3 s3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=16
.ends
"""
    nodes = loop.band_bias_nodes(text)
    assert nodes == {"s0a": 0, "s0b": 0, "n0": 0, "s1a": 1, "s1b": 1, "s2a": 2, "s2b": 2, "s3a": 3, "s3b": 3}
    with pytest.raises(loop.SimulationError, match="every band bit"):
        loop.band_bias_nodes(text.replace("XM20 s3a b3", "XM20 s3a b2"))
    with pytest.raises(loop.SimulationError, match="no subcircuit"):
        loop.band_bias_nodes(text.replace(".subckt vco", ".subckt osc"))


def test_band_bits_are_lsb_first():
    assert loop.band_bits(8) == [0, 0, 0, 1]
    assert loop.band_bits(5) == [1, 0, 1, 0]


def test_figures_are_read_by_name():
    text = "f_osc = 2.55e9\n  ref_delay = 1.5e-10\nnoise line\n"
    assert loop.figures(text) == {"f_osc": 2.55e9, "ref_delay": 1.5e-10}


def corner(tmp_path):
    cells = tmp_path / "cells.in"
    switches = "".join(f"xm{bit} s{bit}a b{bit} s{bit}b vss sky130_fd_pr__nfet_01v8 l=0.15 w=16\n" for bit in range(4))
    cells.write_text(f".subckt vco vreg vss vctrl b0 b1 b2 b3 ib hold outp outn\n{switches}.ends vco\n"
                     + "".join(f".subckt {name} a b\nr1 a inner 1k\n.ends {name}\n" for name in ("bandgap", "bias", "ldo"))
                     + DIV8)
    return Corner("tt", "header.spice", cells, tmp_path, 1.8, 1.5, 80e6, 27)


def test_a_failing_simulation_raises(tmp_path):
    deck = tmp_path / "broken_deck.sp"
    deck.write_text((Path(__file__).resolve().parent / "cases" / "broken_deck.sp").read_text())
    with pytest.raises(loop.SimulationError):
        loop.run_ngspice(deck, tmp_path / "broken_deck.log")


def test_the_bench_refuses_to_run_without_signoff_or_a_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="is not set"):
        loop.main([])


def test_fallback_swaps_in_the_fitted_oscillator(tmp_path):
    bench = loop.Bench(corner(tmp_path), fit=(2.55e9, 1.2e8, 0.91))
    includes = bench.includes()
    top = (tmp_path / "top_settle.spice").read_text()
    assert ".subckt pll_osc" not in top
    assert "pll_osc fband=2.550000e+09 kvco=1.200000e+08 vfit=0.9100" in top
    assert str(loop.BEHAVIOURAL_OSC) in includes
    assert bench.kick() == ""
    for left in loop.SIDE_BLOCKS:
        assert f"\n{left} " not in top
    for kept in ("xpfd ", "xcp ", "xlpf ", "xrefrx ", "xshift_fb ", "xbuf_fb ", "xldo "):
        assert f"\n{kept}" in top


def test_in_lock_top_leaves_out_the_blocks_beside_the_loop(tmp_path, monkeypatch):
    bench = loop.Bench(corner(tmp_path))
    probed, whole = bench.top_text(False, probe=True), bench.top_text(False)
    for block in loop.SIDE_BLOCKS:
        assert f"\n{block} " not in probed and f"\n{block} " in whole
    assert "vpump vcp_pump vcp 0" in probed and "\nxoutbuf " in probed and "\nxclkbuf_1g28 " in probed
    short = tmp_path / "short_top.spice"
    short.write_text(re.sub(r"^xclkbuf_80m .*\n", "", loop.TOP.read_text(), flags=re.M))
    monkeypatch.setattr(loop, "TOP", short)
    with pytest.raises(loop.SimulationError, match="beside the loop"):
        loop.Bench(corner(tmp_path), fit=(2.55e9, 1.2e8, 0.91)).top_text(False)
    with pytest.raises(loop.SimulationError, match="beside the loop"):
        bench.top_text(False, probe=True)


def test_transistor_run_keeps_the_oscillator(tmp_path):
    bench = loop.Bench(corner(tmp_path))
    includes = bench.includes()
    top = (tmp_path / "top.spice").read_text()
    assert ".subckt pll_osc" in top
    for kept in loop.SIDE_BLOCKS:
        assert f"\n{kept} " in top
    assert str(loop.BEHAVIOURAL_OSC) not in includes
    assert "tankp" in bench.kick()


def test_reltol_reaches_every_deck_only_when_given(tmp_path):
    assert ".option reltol" not in loop.Bench(corner(tmp_path)).includes()
    tight = loop.Bench(corner(tmp_path), reltol=1e-4)
    assert ".option reltol=0.0001" in tight.includes()
    assert ".option reltol=0.0001" in tight.includes(counting=True)
    fitted = loop.Bench(corner(tmp_path), fit=(2.55e9, 1.2e8, 0.91), reltol=1e-4)
    assert ".option reltol=0.0001" in fitted.includes()


def test_idle_top_holds_only_the_detector_fb_input(tmp_path):
    bench = loop.Bench(corner(tmp_path))
    loop_top, idle_top = bench.top_text(False), bench.top_text(True)
    assert "xpfd vdd vss ref_pfd fb_pfd up" in loop_top
    assert "xpfd vdd vss ref_pfd vss up" in idle_top
    changed = [(a, b) for a, b in zip(loop_top.splitlines(), idle_top.splitlines()) if a != b]
    assert len(changed) == 1
    assert "xshift_fb vreg vdd vss fb_reg fb_pfd lvlshift" in idle_top


def test_count_deck_holds_or_presets_the_filter(tmp_path):
    bench = loop.Bench(corner(tmp_path))
    held = loop.count_deck(bench, 5, None, 40, 32, {"xpll.xldo.zc": 0.71, "vreg": 1.48})
    assert "vhold hold 0 1.8" in held and "v(xpll.vcp)" not in held
    assert ".ic v(xpll.xldo.zc)=0.71000 v(vreg)=1.48000" in held
    assert "v(xpll.xosc.xvco.s0a)=0.0000 " in held and "v(xpll.xosc.xvco.s1b)=1.4800 " in held
    assert "clk_div" not in held
    idle = loop.count_deck(bench, 5, 1.02, 40, 32, {})
    assert "vhold hold 0 0" in idle
    counting_top = (tmp_path / "top_count.spice").read_text()
    assert "xpfd" not in counting_top
    assert "vup up vss 0\nvupb upb vss 1.8\nvdn dn vss 0\nvdnb dnb vss 1.8\n" in counting_top
    assert "xpll.xpfd" not in idle and "xpll.xpfd" not in held
    assert str(tmp_path / "top_count.spice") in held and not (tmp_path / "top.spice").exists()
    assert ".ic v(vctrl)=1.02000 v(xpll.vcp)=1.02000 v(xpll.xlpf.zero)=1.02000" in idle
    assert "v(xpll.xosc.xvco.s2a)=0.0000 v(xpll.xosc.xvco.s2b)=0.0000 v(xpll.xosc.xvco.s3a)=1.5000" in idle
    assert "meas tran node_mean_0 avg v(vreg)" in idle
    assert "meas tran node_mean_4 avg v(xpll.xbandgap.pg)" in idle
    assert "\nxvco " not in idle
    assert f"{loop.MAX_STEP_PS}p" in idle and "rise=33 from=40n" in idle


def test_counting_top_keeps_the_oscillator_supplies_and_filter(tmp_path, monkeypatch):
    bench = loop.Bench(corner(tmp_path))
    counting = bench.top_text(True, counting=True)
    for kept in ("xosc ", "xldo ", "xbandgap ", "xbias ", "xcp ", "xlpf ", "xtankbuf ", "xdiv8 "):
        assert kept in counting
    for left in loop.COUNT_LEAVES + ["xpfd"]:
        assert f"\n{left} " not in counting
    assert len(counting.splitlines()) == len(loop.TOP.read_text().splitlines()) - len(loop.COUNT_LEAVES) + 3
    short = tmp_path / "short_top.spice"
    short.write_text(re.sub(r"^xwindow .*\n", "", loop.TOP.read_text(), flags=re.M))
    monkeypatch.setattr(loop, "TOP", short)
    with pytest.raises(loop.SimulationError, match="leaves out"):
        bench.top_text(True, counting=True)


def test_kick_is_split_about_the_counted_common_mode(tmp_path):
    bench = loop.Bench(corner(tmp_path))
    assert bench.kick() == ".ic v(xpll.xosc.tankp)=0.9 v(xpll.xosc.tankn)=0.6"
    bench.tank_cm = 0.58
    assert bench.kick() == ".ic v(xpll.xosc.tankp)=0.6300 v(xpll.xosc.tankn)=0.5300"


def test_a_preset_count_whose_vctrl_ran_away_fails(tmp_path, monkeypatch):
    bench = loop.Bench(corner(tmp_path))
    figures = ("f_osc = 2.5e9\nvctrl_mean = {}\nvreg_mean = 1.49\ntank_cm = 0.58\n"
               + "".join(f"node_mean_{i} = 0.5\n" for i in range(5)))
    counter = loop.Count(bench)
    monkeypatch.setattr(bench, "run", lambda deck, text: figures.format(0.83))
    assert counter(5, 0.85, "near", 40, 32) == (2.5e9, 0.83, 1.49)
    assert bench.tank_cm == 0.58 and len(counter.state) == 5
    monkeypatch.setattr(bench, "run", lambda deck, text: figures.format(0.017))
    with pytest.raises(MeasureError, match="not idle"):
        counter(5, 0.85, "away", 40, 32)
    assert counter(5, None, "held", 40, 32)[1] == 0.017



def test_reference_leads_the_first_feedback_edge():
    delay = loop.reference_source_delay([3.0e-9, 15.5e-9], 1.0e-9)
    assert delay == pytest.approx(3.0e-9 - 0.5e-9 - 1.0e-9 - 0.1e-9)


def test_reference_follows_a_feedback_edge_it_cannot_lead():
    delay = loop.reference_source_delay([1.5e-9, 13.6e-9], 1.0e-9)
    assert delay == pytest.approx(1.5e-9 + 0.5e-9 - 1.0e-9 - 0.1e-9)


def test_reference_as_early_as_it_can_be_within_twice_the_start_error():
    assert loop.reference_source_delay([0.6e-9, 13.0e-9], 1.0e-9) == pytest.approx(loop.SOURCE_START_NS * 1e-9)


def test_a_feedback_edge_too_early_for_either_side_fails():
    with pytest.raises(MeasureError, match="before the reference path"):
        loop.reference_source_delay([0.1e-9, 13.0e-9], 1.0e-9)
    with pytest.raises(MeasureError, match="no feedback edge"):
        loop.reference_source_delay([], 1.0e-9)


def flop(name, clock, data, output):
    """One static master-slave flop drawn as div8 draws it, with inner node names of its own."""
    m, mb, mk, s, sk = (f"{name}_{node}" for node in ("m", "mb", "mk", "s", "sk"))
    return (f"x{name}t1n {m} {name}_n {data} vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n"
            f"x{name}i1p {mb} {m} vreg vreg sky130_fd_pr__pfet_01v8 l=0.15 w=1\n"
            f"x{name}k1n {mk} {mb} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42\n"
            f"x{name}t2n {mk} {name}_p {m} vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n"
            f"x{name}t3n {s} {name}_p {mb} vss sky130_fd_pr__nfet_01v8 l=0.15\n+ w=0.5\n"
            f"x{name}i2n {output} {s} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n"
            f"x{name}k2p {sk} {output} vreg vreg sky130_fd_pr__pfet_01v8 l=0.15 w=0.42\n"
            f"x{name}t4n {sk} {name}_n {s} vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n"
            f"x{name}c1n {name}_n {clock} vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n")


DIV8 = (".subckt div8 vreg vss clk clk_retime out\n"
        + flop("f1", "clk", "d1", "half") + "xd1 d1 half vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n"
        + flop("f2", "half", "d2", "quarter") + flop("f3", "quarter", "d3", "eighth")
        + flop("f4", "clk", "eighth", "retimed") + flop("f5", "clk_retime", "retimed", "aligned")
        + "xo out aligned vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5\n.ends\n")


def test_divider_state_nodes_are_each_flops_latches():
    assert loop.divider_state_nodes(DIV8) == [("half", "f1_s", "f1_mb"), ("quarter", "f2_s", "f2_mb"),
                                              ("eighth", "f3_s", "f3_mb"), ("retimed", "f4_s", "f4_mb"),
                                              ("aligned", "f5_s", "f5_mb")]
    with pytest.raises(loop.SimulationError, match="one inverter"):
        loop.divider_state_nodes(DIV8.replace("xf3i2n eighth", "xf3i2n other"))
    with pytest.raises(loop.SimulationError, match="master latch"):
        loop.divider_state_nodes(DIV8.replace("xf4t4n f4_sk f4_n f4_s", "xf4t4n f4_mk f4_n f4_s"))
    with pytest.raises(loop.SimulationError, match="no subcircuit"):
        loop.divider_state_nodes(DIV8.replace(".subckt div8", ".subckt div4"))


def test_every_deck_starts_div8_at_zero(tmp_path):
    bench = loop.Bench(corner(tmp_path))
    pins = (".ic v(xpll.xosc.xdiv8.half)=0 v(xpll.xosc.xdiv8.f1_s)=1.5000 v(xpll.xosc.xdiv8.f1_mb)=1.5000 "
            "v(xpll.xosc.xdiv8.quarter)=0")
    deck = loop.loop_deck(bench, 5, {}, 1e-9, 100, "run.txt")
    assert pins in deck and "v(xpll.xosc.xdiv8.f5_mb)=1.5000" in deck
    count = loop.count_deck(bench, 5, None, 40, 32, {"vreg": 1.49})
    assert "v(xpll.xosc.xdiv8.f5_s)=1.4900" in count and "xdiv8.retimed)=0" in count


def test_bracket_finds_the_band_nearest_the_target_for_any_step():
    for step in (0.009, 0.0115, 0.015):
        table = bands(step=step)
        for target in (2.35e9, 2.502e9, 2.56e9, 2.618e9, 2.70e9):
            code, _ = loop.bracket_band(table.__getitem__, target)
            assert code == min(table, key=lambda c: (abs(table[c] - target), c))
            assert code == loop.search_band(table.__getitem__, target)[0]


def test_bracket_takes_the_lower_band_when_it_is_nearer_or_tied():
    table = {code: 3.0e9 - code * 0.04e9 for code in range(16)}
    assert loop.bracket_band(table.__getitem__, 2.79e9)[0] == 5
    assert loop.bracket_band(table.__getitem__, 2.77e9)[0] == 6
    assert loop.bracket_band(table.__getitem__, 2.78e9)[0] == 5


def test_bracket_reaches_both_ends():
    table = bands()
    assert loop.bracket_band(table.__getitem__, 3.5e9)[0] == 0
    assert loop.bracket_band(table.__getitem__, 1.5e9)[0] == 15


def test_bracket_counts_fewer_bands_than_the_binary_search():
    for step in (0.011, 0.0115, 0.015):
        for target in (2.502e9, 2.56e9, 2.618e9):
            counted = []
            table = bands(step=step)

            def frequency_of(code):
                counted.append(code)
                return table[code]

            loop.bracket_band(frequency_of, target)
            assert len(counted) <= 4 and len(set(counted)) == len(counted)
            assert len(counted) <= len(loop.search_band(table.__getitem__, target)[1])


def in_lock_table(path, fb_first, period, errors, pump_ua):
    """A loop run's table with the reference edge on fb_first and fb edges at the given phase errors; the pump
    drives pump_ua for each cycle's error, from the reference edge, with 0.1 ps edges."""
    edge = 25e-12
    ref_edges = [fb_first + k * period for k in range(len(errors) + 1)]
    fb_edges = [t + error for t, error in zip(ref_edges, errors + [0.0])]
    stop = fb_first + len(errors) * period
    times = {round(k * 5e-12, 15) for k in range(int(stop / 5e-12) + 2)}
    for ref, error in zip(ref_edges, errors):
        times |= {ref - 0.1e-12, ref, ref + abs(error), ref + abs(error) + 0.1e-12}

    def level(t, edges):
        near = min(edges, key=lambda e: abs(t - e))
        return 1.8 * min(max((t - near) / (2 * edge) + 0.5, 0.0), 1.0) if t < near + period / 2 else 0.0

    rows = ["time v(ref_pfd) v(fb_pfd) i(vvdd) v(vctrl) v(vreg) v(xpll.vcp) ipump"]
    for t in sorted(times):
        current = 0.0
        for ref, error in zip(ref_edges, errors):
            if error and ref <= t <= ref + abs(error):
                current = pump_ua * 1e-6 * (1 if error > 0 else -1)
        rows.append(f"{t:.12e} {level(t, ref_edges):.4f} {level(t, fb_edges):.4f} -0.0107 0.85 1.5 0.85 "
                    f"{current:.6e}")
    path.write_text("\n".join(rows) + "\n")


def in_lock_bench(tmp_path, monkeypatch, table_writer):
    bench = loop.Bench(corner(tmp_path))

    def run(deck, text):
        table_writer(tmp_path / "loop_in_lock.txt")
        return ""

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(loop, "reference_source_delay", lambda edges, delay, error=0.5: edges[0] - delay)
    return bench


def test_in_lock_run_shows_the_count_and_the_pump_gain(tmp_path, monkeypatch):
    period = 12.5e-9
    errors = [0.0, 3e-12, 6e-12, 8e-12, 10e-12, 11e-12, 12e-12, 12.5e-12, 13e-12, 13e-12]
    bench = in_lock_bench(tmp_path, monkeypatch, lambda path: in_lock_table(path, 10e-9, period, errors, 400))
    report = {}
    loop.in_lock_run(bench, 5, {}, 10e-9, 1e-9, report)
    assert (report["in_lock_ref_edges"], report["in_lock_fb_edges"]) == (10, 10)
    assert report["in_lock_pump_gain_ua"] == pytest.approx(400, rel=0.03)
    assert report["in_lock_error_span_ps"] == pytest.approx(13, abs=0.2)


def test_in_lock_run_with_the_pump_reversed_fails(tmp_path, monkeypatch):
    period = 12.5e-9
    errors = [0.0, 3e-12, 6e-12, 8e-12, 10e-12, 11e-12, 12e-12, 12.5e-12, 13e-12, 13e-12]
    bench = in_lock_bench(tmp_path, monkeypatch, lambda path: in_lock_table(path, 10e-9, period, errors, -400))
    with pytest.raises(MeasureError, match="wrong sign"):
        loop.in_lock_run(bench, 5, {}, 10e-9, 1e-9, {})


def test_in_lock_run_with_a_slip_fails(tmp_path, monkeypatch):
    period = 12.5e-9
    errors = [k * 0.4e-9 for k in range(10)]
    bench = in_lock_bench(tmp_path, monkeypatch, lambda path: in_lock_table(path, 10e-9, period, errors, 400))
    with pytest.raises(MeasureError, match="slipped"):
        loop.in_lock_run(bench, 5, {}, 10e-9, 1e-9, {})


def test_in_lock_run_without_a_table_or_with_a_cut_one_fails(tmp_path, monkeypatch):
    bench = in_lock_bench(tmp_path, monkeypatch, lambda path: None)
    with pytest.raises(MeasureError, match="cannot be read"):
        loop.in_lock_run(bench, 5, {}, 10e-9, 1e-9, {})
    cut = Path(__file__).resolve().parent / "cases" / "loop" / "in_lock_cut_row.txt"
    bench = in_lock_bench(tmp_path, monkeypatch, lambda path: path.write_text(cut.read_text()))
    with pytest.raises(MeasureError, match="fields"):
        loop.in_lock_run(bench, 5, {}, 10e-9, 1e-9, {})


def saved_and_read(deck):
    """Vectors a deck's save line keeps and those its measurements, lets and table read."""
    control = deck.split(".control", 1)[1]
    saved = set(re.search(r"^save (.*)$", control, re.M).group(1).split())
    saved |= {f"i({name[:-len('#branch')]})" for name in saved if name.endswith("#branch")}
    read = {match for line in control.splitlines() if line.split()[:1] in (["meas"], ["let"], ["wrdata"])
            for match in re.findall(r"[vi]\([^()]+\)", line)}
    return saved, read


def test_every_deck_saves_what_it_reads(tmp_path):
    bench = loop.Bench(corner(tmp_path))
    state = {"vreg": 1.49, "xpll.xldo.gp": 0.8, "xpll.xldo.cnf": 1.0, "xpll.vbg": 0.75, "xpll.xbandgap.pg": 0.9}
    decks = [loop.count_deck(bench, 5, None, 15, 16, state), loop.count_deck(bench, 5, 0.9, 40, 64, state),
             loop.loop_deck(bench, 5, {}, 1e-9, 100, "run.txt"),
             loop.loop_deck(bench, 5, {}, 1e-9, 100, "run.txt", probe=True)]
    for deck in decks:
        saved, read = saved_and_read(deck)
        assert read and read <= saved, read - saved
    saved, read = saved_and_read(decks[-1])
    assert "i(v.xpll.vpump)" in read and "vvdd#branch" in saved
    assert "v(xpll.xbandgap.pg)" in saved_and_read(decks[0])[1]
