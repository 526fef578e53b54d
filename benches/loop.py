#!/usr/bin/env python3
"""The closed loop on transistors: band choice, preset, a 2.5 us run, lock count and power."""
import argparse
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import NUMERICS, SimulationError, figures, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "iglcgen.spice"
BEHAVIOURAL_CELLS = ROOT / "benches" / "behavioural" / "cells.spice"
BEHAVIOURAL_OSC = ROOT / "benches" / "behavioural" / "pll_osc.spice"

RUN_NS = 2500
MAX_STEP_PS = 7.8
START_ERROR_NS = 0.5
LOCK_WINDOW_PS = 50
POWER_WINDOW_NS = 500
COUNT_START_NS = 60
COUNT_CYCLES = 24
VCTRL_SEARCH = 0.85
VCTRL_LOW, VCTRL_HIGH = 0.40, 1.30
REF_EDGE_PS = 200
REF_SOURCE_OHM = 50
LOAD_FF = 150
BANDS = 16

# band choice, as the sequencer does it
def search_band(frequency_of, target):
    """Binary search from the MSB, keeping a bit while the band is still too fast, then the nearer of c and c+1."""
    counted = {}

    def count(code):
        if code not in counted:
            counted[code] = frequency_of(code)
        return counted[code]

    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if count(trial) > target:
            code = trial
    candidates = [c for c in (code, code + 1) if c < BANDS]
    return min(candidates, key=lambda c: (abs(count(c) - target), c)), counted


def preset_vctrl(f_search, f_other, v_other, target):
    """vctrl that puts the band on target, by a straight line through two measured points."""
    if v_other == VCTRL_SEARCH:
        raise MeasureError("two tuning points at one voltage")
    gain = (f_other - f_search) / (v_other - VCTRL_SEARCH)
    if gain <= 0:
        raise MeasureError(f"oscillator gain is {gain / 1e6:.1f} MHz/V, not positive")
    vctrl = VCTRL_SEARCH + (target - f_search) / gain
    return min(max(vctrl, VCTRL_LOW), VCTRL_HIGH), gain


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


# netlists
class Setup:
    def __init__(self, header, cells, workdir, vdd, vreg, fref, behavioural, fallback):
        self.header = header
        self.cells = cells
        self.workdir = workdir
        self.vdd = vdd
        self.vreg = vreg
        self.fref = fref
        self.behavioural = behavioural
        self.fallback = fallback
        self.fit = None

    def kick(self, path):
        """Unequal tank voltages that start the oscillator; a behavioural one needs none."""
        if "vco" in self.behavioural or self.fit:
            return ""
        return f".ic v({path}.tankp)=0.9 v({path}.tankn)=0.6"

    def detector_clear(self):
        """Both detector flags start clear, with the evaluate nodes low so that a clock already high cannot set them."""
        if "pfd" in self.behavioural:
            return ""
        return (f".ic v(xpll.xpfd.yu)={self.vdd} v(xpll.xpfd.yd)={self.vdd} "
                f"v(xpll.xpfd.xu)=0 v(xpll.xpfd.xd)=0")

    def cell_text(self):
        text = Path(self.cells).read_text()
        for name in self.behavioural:
            text = re.sub(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n", "", text, flags=re.S | re.M | re.I)
        return text

    def includes(self):
        cells = Path(self.workdir) / "cells.spice"
        cells.write_text(self.cell_text())
        lines = [f".include {self.header}", f".include {cells}"]
        if self.behavioural:
            behavioural = Path(self.workdir) / "behavioural.spice"
            keep = []
            for block in re.findall(r"^\.subckt .*?^\.ends[^\n]*\n", BEHAVIOURAL_CELLS.read_text(),
                                    flags=re.S | re.M):
                if block.split()[1] in self.behavioural:
                    keep.append(block)
            behavioural.write_text("".join(keep))
            lines.append(f".include {behavioural}")
        top = TOP.read_text()
        if self.fit:
            top = re.sub(r"^\.subckt pll_osc .*?^\.ends[^\n]*\n", "", top, flags=re.S | re.M)
            fband, kvco = self.fit
            top, found = re.subn(r"^(xosc .* pll_osc)$", rf"\1 fband={fband:.6e} kvco={kvco:.6e}", top, flags=re.M)
            if found != 1:
                raise SimulationError(f"{TOP}: no single oscillator instance to replace")
            lines.append(f".include {BEHAVIOURAL_OSC}")
        (Path(self.workdir) / "top.spice").write_text(top)
        lines.append(f".include {Path(self.workdir) / 'top.spice'}")
        return "\n".join(lines)


# short count of one band at one vctrl, on the oscillator with its buffers and dividers
def oscillator_deck(setup, code, vctrl):
    bits = band_bits(code)
    first = COUNT_START_NS
    return f"""oscillator count
{setup.includes()}
{NUMERICS}
vreg vreg 0 {setup.vreg}
vvctrl vctrl 0 {vctrl}
{"".join(f"vband{i} band{i} 0 {bit * setup.vdd}{chr(10)}" for i, bit in enumerate(bits))}
xosc vreg 0 vctrl band0 band1 band2 band3 ib_vco clk2g56_p clk2g56_n clk1g28 fb_reg pll_osc
ibias ib_vco 0 50u
cload_p clk2g56_p 0 {LOAD_FF}f
cload_n clk2g56_n 0 {LOAD_FF}f
cload_1g28 clk1g28 0 {LOAD_FF}f
{setup.kick("xosc")}
.control
set num_threads=1
tran 2p {first + 12}n 0 4p
let tank = v(xosc.tankp)-v(xosc.tankn)
meas tran t_first when tank=0 rise=1 from={first}n
meas tran t_last when tank=0 rise={COUNT_CYCLES + 1} from={first}n
let f_osc = {COUNT_CYCLES}/(t_last-t_first)
echo "f_osc = $&f_osc"
.endc
.end
"""


def count_frequency(setup, code, vctrl, tag):
    deck = Path(setup.workdir) / f"count_{tag}.sp"
    deck.write_text(oscillator_deck(setup, code, vctrl))
    found = figures(run_ngspice(deck, deck.with_suffix(".log")))
    if "f_osc" not in found:
        raise SimulationError(f"{deck}: no frequency measured")
    return found["f_osc"]


# the whole loop
def loop_deck(setup, code, vctrl, ref_delay, stop_ns, table):
    bits = band_bits(code)
    period = 1 / setup.fref
    edge = REF_EDGE_PS * 1e-12
    if ref_delay is None:
        reference = "vref_src ref_src 0 0"
    else:
        reference = (f"vref_src ref_src 0 pulse(0 {setup.vdd} {ref_delay:.6e} {edge:.3e} {edge:.3e} "
                     f"{period / 2 - edge:.6e} {period:.6e})")
    return f"""closed loop
{setup.includes()}
{NUMERICS}
vvdd vdd 0 {setup.vdd}
{reference}
rref_src ref_src ref_in {REF_SOURCE_OHM}
{"".join(f"vband{i} band{i} 0 {bit * setup.vdd}{chr(10)}" for i, bit in enumerate(bits))}
vicp0 icp0 0 {setup.vdd}
vicp1 icp1 0 0
vhold hold 0 0
vldo_en ldo_en 0 {setup.vdd}
vbias_en bias_en 0 {setup.vdd}
xpll vdd 0 ref_in band0 band1 band2 band3 icp0 icp1 hold ldo_en bias_en
+ clk2g56_p clk2g56_n clk1g28 clk80m ref_pfd fb_pfd vctrl vreg iglcgen
cload_p clk2g56_p 0 {LOAD_FF}f
cload_n clk2g56_n 0 {LOAD_FF}f
cload_1g28 clk1g28 0 {LOAD_FF}f
cload_80m clk80m 0 {LOAD_FF}f
.ic v(vctrl)={vctrl:.4f} v(xpll.vcp)={vctrl:.4f} v(xpll.xlpf.zero)={vctrl:.4f}
{setup.detector_clear()}
{setup.kick("xpll.xosc")}
.option klu
.control
set num_threads=1
tran 2p {stop_ns}n 0 {MAX_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata {table} v(ref_pfd) v(fb_pfd) i(vvdd) v(vctrl) v(vreg)
.endc
.end
"""


def run_loop(setup, code, vctrl, ref_delay, stop_ns, tag):
    deck = Path(setup.workdir) / f"loop_{tag}.sp"
    table = Path(setup.workdir) / f"loop_{tag}.txt"
    deck.write_text(loop_deck(setup, code, vctrl, ref_delay, stop_ns, table.name))
    run_ngspice(deck, deck.with_suffix(".log"))
    data = measure.read_table(table, ["time", "v(ref_pfd)", "v(fb_pfd)", "i(vvdd)", "v(vctrl)", "v(vreg)"])
    threshold = setup.vdd / 2
    return data, measure.rising_edges(data["time"], data["v(ref_pfd)"], threshold), \
        measure.rising_edges(data["time"], data["v(fb_pfd)"], threshold)


def reference_path_delay(setup):
    """Delay from ref_in to the detector's input, on the receiver and shifter alone."""
    deck = Path(setup.workdir) / "refpath.sp"
    period = 1 / setup.fref
    edge = REF_EDGE_PS * 1e-12
    deck.write_text(f"""reference path delay
{setup.includes()}
{NUMERICS}
vvdd vdd 0 {setup.vdd}
vreg vreg 0 {setup.vreg}
vref_src ref_src 0 pulse(0 {setup.vdd} 2n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rref_src ref_src ref_in {REF_SOURCE_OHM}
xrefrx vreg 0 ref_in ref_reg refrx
xshift vreg vdd 0 ref_reg ref_pfd lvlshift
xpfd vdd 0 ref_pfd 0 up upb dn dnb pfd
.control
set num_threads=1
tran 2p 20n 0 4p
meas tran ref_delay trig v(ref_src) val={setup.vdd / 2} rise=2 targ v(ref_pfd) val={setup.vdd / 2} rise=2
echo "ref_delay = $&ref_delay"
.endc
.end
""")
    found = figures(run_ngspice(deck, deck.with_suffix(".log")))
    if "ref_delay" not in found:
        raise SimulationError(f"{deck}: no reference path delay")
    return found["ref_delay"]


def first_feedback_edge(fb_edges, earliest):
    later = [t for t in fb_edges if t >= earliest]
    if not later:
        raise MeasureError(f"no feedback edge after {earliest * 1e9:.2f} ns")
    return later[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    parser.add_argument("--behavioural", default="", help="comma-separated cells replaced by behavioural ones")
    parser.add_argument("--fallback", action="store_true", help="behavioural oscillator and dividers")
    parser.add_argument("--stop-ns", type=float, default=RUN_NS)
    parser.add_argument("--workdir", help="run folder outside signoff (default build/run/loop_CORNER)")
    args = parser.parse_args(argv)

    if args.corner:
        sys.path.insert(0, str(ROOT / "benches"))
        from corner import CORNERS
        corner = CORNERS[args.corner]
        workdir = Path(args.workdir).resolve() if args.workdir else ROOT / "build" / "run" / f"loop_{args.corner}"
        workdir.mkdir(parents=True, exist_ok=True)
        cells = workdir / "all_cells.spice"
        cells.write_text("".join(p.read_text() for p in sorted((ROOT / "build" / "xschem").glob("*.spice"))))
        setup = Setup(ROOT / "build" / "corner" / f"{args.corner}.spice", cells, workdir,
                      corner["vdd"], corner["vreg"], corner["fref"], [], args.fallback)
    else:
        env = os.environ
        try:
            setup = Setup(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                          float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREG"]), float(env["SIGNOFF_FREF"]),
                          [], args.fallback)
        except KeyError as missing:
            sys.exit(f"loop.py: {missing} is not set; give --corner to run outside signoff")
    setup.behavioural = [name for name in args.behavioural.split(",") if name]

    try:
        report = run(setup, args.stop_ns)
    except (SimulationError, MeasureError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(setup, stop_ns):
    target = 32 * setup.fref
    report = {}
    code, counted = search_band(lambda c: count_frequency(setup, c, VCTRL_SEARCH, f"band{c}"), target)
    f_search = counted[code] if code in counted else count_frequency(setup, code, VCTRL_SEARCH, f"band{code}")
    v_other = VCTRL_SEARCH + (0.2 if target > f_search else -0.2)
    f_other = count_frequency(setup, code, v_other, f"band{code}_tune")
    vctrl, gain = preset_vctrl(f_search, f_other, v_other, target)
    report.update(band=code, band_f_ghz=f_search / 1e9, kvco_mhz_per_v=gain / 1e6, vctrl_preset_v=vctrl)

    # the fallback settles on the oscillator and dividers fitted by the two counts just made
    if setup.fallback:
        setup.fit = (f_search, gain)
        report["behavioural_oscillator"] = 1

    ref_delay = reference_path_delay(setup)
    _, _, fb_edges = run_loop(setup, code, vctrl, None, 30, "start")
    t_fb = first_feedback_edge(fb_edges, 1.5e-9 + ref_delay + START_ERROR_NS * 1e-9)
    source_delay = t_fb - START_ERROR_NS * 1e-9 - ref_delay - REF_EDGE_PS * 1e-12 / 2

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    data, ref_edges, fb_edges = run_loop(setup, code, vctrl, source_delay, stop_ns, "run")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = measure.phase_errors(ref_edges, fb_edges)
    stop = data["time"][-1]
    report["start_error_ps"] = errors[0][1] * 1e12
    report["final_error_ps"] = errors[-1][1] * 1e12
    report["lock_cycles"] = measure.lock_cycles(ref_edges, fb_edges, LOCK_WINDOW_PS * 1e-12)
    if not setup.fit:
        current = [-i for i in data["i(vvdd)"]]
        report["power_mw"] = measure.average_power(data["time"], current, setup.vdd,
                                                   stop - POWER_WINDOW_NS * 1e-9, stop) * 1e3
    report["vreg_v"] = sum(data["v(vreg)"][-100:]) / 100
    report["loop_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return report


if __name__ == "__main__":
    sys.exit(main())
