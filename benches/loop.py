#!/usr/bin/env python3
"""The closed loop: band choice and preset by count, the settling, in-lock and step runs or one whole transistor run,
lock count, power and the model comparison."""
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import (NUMERICS, TOP, SimulationError, corner_from_arguments, figures, print_figures,  # noqa: E402
                   run_ngspice, subckt)

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL_CELLS = ROOT / "benches" / "behavioural" / "cells.spice"
BEHAVIOURAL_OSC = ROOT / "benches" / "behavioural" / "pll_osc.spice"

N_DIV = 32
BANDS = 16
MAX_STEP_PS = 7.8
START_ERROR_NS = 0.5
LOCK_WINDOW_PS = 50
POWER_WINDOW_NS = 400
SETTLE_NS = 1500
STEP_NS = 500
IN_LOCK_CYCLES = 10
# the pump's charge resolves a fraction of a picosecond; a smaller spread of the phase error shows no sign
LEAST_SPREAD_PS = 1.0
# the model starts at the frequency error that meets the step run's first two cycles; its response to that
# error is linear, so a second model run shifted by 100 ppm gives the slope
START_CYCLES = 2
PROBE_PPM = 100
LEAST_SHIFT_PS = 0.01
# the behavioural oscillator has no tank to integrate, so its settling run takes a longer step
BEHAVIOURAL_STEP_PS = 50
STARTUP_NS = 45
# the first fb edge comes 9.5 to 10.1 ns after the start at every corner, on transistors or behavioural
FIRST_EDGE_NS = 15
LIFT_WINDOW_NS = (1.0, 4.0)
LIFT_WINDOW = tuple(t * 1e-9 for t in LIFT_WINDOW_NS)
REF_EDGE_PS = 200
SOURCE_START_NS = 0.1
REF_SOURCE_OHM = 50
LOAD_FF = 150
# pll_ctrl's input gates and their wire
CONTROL_LOAD_FF = 10
VCTRL_LOW, VCTRL_HIGH = 0.40, 1.30
BAND_VCTRL_V = 0.85
DESIGN_GAIN = 100e6
GAIN_SPAN_V = 0.1
KICK_V = 0.05
PRESET_HOLD_V = 0.1

# each count starts the regulator and bandgap from the voltages that the count before left. The search counts
# only rank bands 1.15 % apart, so they may read 0.1 % high while vctrl's start lift decays. The gain counts span
# whole fb cycles, so that the dividers' own supply ripple averages out, and what is left of the lift by 40 ns
# moves both counts of a pair alike
SEARCH_COUNT = dict(start_ns=15, cycles=16)
GAIN_COUNT = dict(start_ns=40, cycles=64)
# from a warm start the oscillator settles with a time constant near 20 ns (sc), so the preset is counted once
# more from 100 ns over four fb cycles, within 5 ppm of a count from 150 ns over eight
SETTLED_COUNT = dict(start_ns=100, cycles=128)
DESIGN_BAND_STEP = 0.0115
# the gain and settled counts run within a few tenths of a percent of the target, so their windows end sooner
NEAR_SHARE = 0.97
# the regulator and bandgap start into a resistor that draws the core's VREG current of the first design
CORE_VREG_A = 8.6e-3
WARM_US = 10

# blocks that a count leaves out: without them the settled count at tt read 8 ppm lower in a third less time, and the
# band counts through the hold path within 55 ppm
COUNT_LEAVES = ["xrefrx", "xshift_ref", "xshift_fb", "xbuf_ref", "xbuf_fb", "xclkbuf_80m", "xwindow"]

# blocks beside the loop's phase path, which the settling and in-lock runs leave out and the step run keeps. They
# took a third of the settling run's time
SIDE_BLOCKS = ["xclkbuf_80m", "xwindow"]

# nodes on the regulator's and bandgap's large capacitors, preset from the count before, with the pass gate:
# VREG held alone at the operating point leaves the amplifier railed, and VREG then jumps toward VDD at the
# release. Every other node of those blocks settles within nanoseconds from these; presetting them all left
# the operating point at ff without a solution (gmin and source stepping both failed)
SETTLED_NETS = {"vreg": "ldo", "xpll.xldo.gp": "ldo", "xpll.xldo.cnf": "ldo", "xpll.vbg": "bandgap",
                "xpll.xbandgap.pg": "bandgap"}
OSCILLATOR = "xpll.xosc"
BAND_PORTS = ["b0", "b1", "b2", "b3"]
DIVIDER_FLOPS = ["half", "quarter", "eighth", "retimed", "aligned"]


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


def bracket_band(frequency_of, target):
    """The two neighbouring bands that bracket the target and the nearer of them, as the sequencer's search ends.
    The first guess follows the design's band step from the middle code, and each count that misses moves the
    pair by one code. The bands fall in frequency with the code."""
    counted = {}

    def count(code):
        if code not in counted:
            counted[code] = frequency_of(code)
        return counted[code]

    middle = BANDS // 2
    guess = middle + math.log(target / count(middle)) / math.log(1 - DESIGN_BAND_STEP)
    low = min(max(math.floor(guess), 0), BANDS - 2)
    while True:
        if count(low) <= target:
            if low == 0:
                return 0, counted
            low -= 1
        elif count(low + 1) > target:
            if low + 1 == BANDS - 1:
                return BANDS - 1, counted
            low += 1
        else:
            break
    return min((low, low + 1), key=lambda c: (abs(count(c) - target), c)), counted


def gain_between(low, high):
    """Oscillator gain from two (vctrl, frequency) counts."""
    (v_low, f_low), (v_high, f_high) = sorted([low, high])
    if v_high - v_low < 1e-3:
        raise MeasureError("two tuning points at one voltage")
    gain = (f_high - f_low) / (v_high - v_low)
    if gain <= 0:
        raise MeasureError(f"oscillator gain is {gain / 1e6:.1f} MHz/V, not positive")
    return gain


def preset_vctrl(point, gain, target):
    """vctrl that puts the band on target, along the gain from a counted point, kept in the control window."""
    vctrl, frequency = point
    if gain <= 0:
        raise MeasureError(f"oscillator gain is {gain / 1e6:.1f} MHz/V, not positive")
    return min(max(vctrl + (target - frequency) / gain, VCTRL_LOW), VCTRL_HIGH)


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def first_cycles_offset(transistor, unshifted, shifted, shift, cycles=START_CYCLES):
    """Start frequency error that brings the model's phase errors onto the run's over the first cycles after
    the start, from two model runs whose start frequencies differ by shift. Each response is one (time, error)
    pair a reference cycle."""
    if min(len(transistor), len(unshifted), len(shifted)) <= cycles:
        raise MeasureError(f"fewer than {cycles + 1} cycles to place the start frequency")
    slopes = [(moved - error) / shift for (_, error), (_, moved) in zip(unshifted[1:cycles + 1],
                                                                         shifted[1:cycles + 1])]
    misses = [measured - error for (_, measured), (_, error) in zip(transistor[1:cycles + 1],
                                                                   unshifted[1:cycles + 1])]
    if max(abs(slope * shift) for slope in slopes) < LEAST_SHIFT_PS * 1e-12:
        raise MeasureError("the model's phase errors do not follow its start frequency")
    return sum(slope * miss for slope, miss in zip(slopes, misses)) / sum(slope * slope for slope in slopes)


# netlists
def band_bias_nodes(text):
    """Nodes of the vco's band switches and their bias inverters, by the band bit that drives them."""
    lines = re.sub(r"\n\+", " ", subckt(text, "vco")).lower().splitlines()
    supplies = set(lines[0].split()[2:4])
    nodes = {}
    for line in lines[1:]:
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0] != "x" or "fet" not in tokens[5]:
            continue
        drain, gate, source = tokens[1:4]
        if gate in BAND_PORTS:
            for node in (drain, source):
                if node not in supplies:
                    nodes[node] = BAND_PORTS.index(gate)
    if sorted(set(nodes.values())) != list(range(len(BAND_PORTS))):
        raise SimulationError("the vco netlist has no switch for every band bit")
    return nodes


def divider_state_nodes(text):
    """div8's flops as (output, slave node, master node): the slave node drives the output through an
    inverter, and the master node reaches the slave node through the slave's pass gate."""
    lines = re.sub(r"\n\+", " ", subckt(text, "div8")).lower().splitlines()
    supplies = set(lines[0].split()[2:4])
    fets = [tokens[1:4] for tokens in map(str.split, lines[1:])
            if len(tokens) > 5 and tokens[0][0] == "x" and "fet" in tokens[5]]
    flops = []
    for output in DIVIDER_FLOPS:
        slave = {gate for drain, gate, source in fets if drain == output and source in supplies}
        if len(slave) != 1:
            raise SimulationError(f"div8: {output} is not driven by one inverter")
        slave = slave.pop()
        keepers = {drain for drain, gate, source in fets if gate == output and source in supplies}
        masters = {node for drain, _, source in fets if slave in (drain, source) and source not in supplies
                   for node in (drain, source)} - {slave} - keepers
        if len(masters) != 1:
            raise SimulationError(f"div8: no single master latch behind {output}")
        flops.append((output, slave, masters.pop()))
    return flops

class Bench:
    """One corner's loop bench: its netlists, its decks and their ngspice runs."""

    def __init__(self, corner, behavioural=(), fit=None, reltol=None):
        self.corner = corner
        self.workdir = Path(corner.workdir)
        self.behavioural = list(behavioural)
        self.fit = fit
        self.reltol = reltol
        self.tank_cm = None
        self.cells = self.cell_text()

    @property
    def vdd(self):
        return self.corner.vdd

    def cell_text(self):
        text = Path(self.corner.cells).read_text()
        for name in self.behavioural:
            text = re.sub(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n", "", text, flags=re.S | re.M | re.I)
        return text

    def kick(self):
        """Unequal tank voltages that start the oscillator; a behavioural one needs none. Once a count has
        found the tank's common mode, the kick is split evenly about it, so that the coupling capacitors of
        the varactor gates start with the charge they hold while the tank swings."""
        if "vco" in self.behavioural or self.fit:
            return ""
        if self.tank_cm is None:
            return f".ic v({OSCILLATOR}.tankp)=0.9 v({OSCILLATOR}.tankn)=0.6"
        return (f".ic v({OSCILLATOR}.tankp)={self.tank_cm + KICK_V:.4f} "
                f"v({OSCILLATOR}.tankn)={self.tank_cm - KICK_V:.4f}")

    def detector_clear(self):
        """Both detector flags start clear, with the evaluate nodes low so that a clock already high cannot set them."""
        if "pfd" in self.behavioural:
            return ""
        return (f".ic v(xpll.xpfd.yu)={self.vdd} v(xpll.xpfd.yd)={self.vdd} "
                f"v(xpll.xpfd.xu)=0 v(xpll.xpfd.xd)=0")

    def top_text(self, idle, probe=False, counting=False):
        top = TOP.read_text()
        if counting:
            # a count needs only the oscillator, its supplies and the filter as the pump holds it, so the
            # detector's outputs rest on sources and the blocks that only read fb, ref or vctrl are left out
            top, found = re.subn(rf"^(?:{'|'.join(COUNT_LEAVES)}) .*\n", "", top, flags=re.M)
            if found != len(COUNT_LEAVES):
                raise SimulationError(f"{TOP}: {found} of the {len(COUNT_LEAVES)} instances a count leaves out")
            rest = f"vup up vss 0\nvupb upb vss {self.vdd}\nvdn dn vss 0\nvdnb dnb vss {self.vdd}\n"
            top, found = re.subn(r"^xpfd vdd vss \S+ \S+ up upb dn dnb pfd\n", rest, top, flags=re.M)
            if found != 1:
                raise SimulationError(f"{TOP}: no single detector instance to rest")
        if probe:
            top, found = re.subn(r"^(xcp .*) vcp cp$", r"\1 vcp_pump cp\nvpump vcp_pump vcp 0", top, flags=re.M)
            if found != 1:
                raise SimulationError(f"{TOP}: no single pump instance to probe")
        if probe or self.fit:
            top, found = re.subn(rf"^(?:{'|'.join(SIDE_BLOCKS)}) .*\n", "", top, flags=re.M)
            if found != len(SIDE_BLOCKS):
                raise SimulationError(f"{TOP}: {found} of the {len(SIDE_BLOCKS)} blocks beside the loop to leave out")
        if idle and not counting:
            # the detector's fb input is held low, so the pump stays idle while fb runs into its other loads
            top, found = re.subn(r"^(xpfd \S+ \S+ \S+ )fb_pfd ", r"\1vss ", top, flags=re.M)
            if found != 1:
                raise SimulationError(f"{TOP}: no single detector instance to idle")
        if self.fit:
            top = re.sub(r"^\.subckt pll_osc .*?^\.ends[^\n]*\n", "", top, flags=re.S | re.M)
            fband, kvco, vfit, *loads = self.fit
            fitted = f"fband={fband:.6e} kvco={kvco:.6e} vfit={vfit:.4f} fnominal={N_DIV * self.corner.fref:.6e}"
            fitted += "".join(f" c3={c3:.4e}" for c3 in loads)
            top, found = re.subn(r"^(xosc .* pll_osc)$", rf"\1 {fitted}", top, flags=re.M)
            if found != 1:
                raise SimulationError(f"{TOP}: no single oscillator instance to replace")
        return top

    def includes(self, idle=False, probe=False, counting=False):
        cells = self.workdir / "cells.spice"
        cells.write_text(self.cells)
        lines = [f".include {self.corner.header}", f".include {cells}"]
        if self.behavioural:
            behavioural = self.workdir / "behavioural.spice"
            keep = [block for block in re.findall(r"^\.subckt .*?^\.ends[^\n]*\n", BEHAVIOURAL_CELLS.read_text(),
                                                  flags=re.S | re.M)
                    if block.split()[1] in self.behavioural]
            behavioural.write_text("".join(keep))
            lines.append(f".include {behavioural}")
        if self.fit:
            lines.append(f".include {BEHAVIOURAL_OSC}")
        name = "count" if counting else "idle" if idle else "probe" if probe else "settle" if self.fit else None
        top = self.workdir / (f"top_{name}.spice" if name else "top.spice")
        top.write_text(self.top_text(idle, probe, counting))
        lines.append(f".include {top}")
        lines.append(NUMERICS)
        if self.reltol:
            lines.append(f".option reltol={self.reltol:g}")
        return "\n".join(lines)

    def settled_nodes(self):
        return [node for node, cell in SETTLED_NETS.items() if cell not in self.behavioural]

    def band_guess(self, code, vreg):
        """Starting guesses for the band switches: a closed switch sits at ground and an open one at VREG.
        Without them the operating point at ff needs source stepping, and with the presets it fails."""
        if "vco" in self.behavioural or self.fit:
            return ""
        bits = band_bits(code)
        guesses = " ".join(f"v({OSCILLATOR}.xvco.{node})={0 if bits[bit] else vreg:.4f}"
                           for node, bit in band_bias_nodes(self.cells).items())
        return f".nodeset {guesses}"

    def feedback_start(self, vreg):
        """div8 starts at a count of zero, every latch of its flops pinned to agree with its output. Left to the
        operating point, a flop whose clock sat high kept its master latch at the metastable point, and the
        count resolved at random: at tt the first fb cycle was then half a period long, and the reference,
        placed from the first edge, met the second one 6.5 ns late. Pinned, they also give the ff decks an
        operating point under signoff's ngspice settings."""
        if self.fit or "div8" in self.behavioural:
            return ""
        pins = []
        for output, slave, master in divider_state_nodes(self.cells):
            pins += [f"v({OSCILLATOR}.xdiv8.{output})=0", f"v({OSCILLATOR}.xdiv8.{slave})={vreg:.4f}",
                     f"v({OSCILLATOR}.xdiv8.{master})={vreg:.4f}"]
        return ".ic " + " ".join(pins)

    def circuit(self, code, hold, idle, reference, presets, probe=False, counting=False):
        """The whole analog core with its loads, the band, pump code and enables from sources."""
        vdd = self.vdd
        bands = "".join(f"vband{i} band{i} 0 {bit * vdd}\n" for i, bit in enumerate(band_bits(code)))
        preset = " ".join(f"v({node})={value:.5f}" for node, value in presets.items())
        return f"""{self.includes(idle, probe, counting)}
vvdd vdd 0 {vdd}
{reference}
rref_src ref_src ref_in {REF_SOURCE_OHM}
{bands}vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vhold hold 0 {vdd if hold else 0}
vldo_en ldo_en 0 {vdd}
vbias_en bias_en 0 {vdd}
xpll vdd 0 ref_in band0 band1 band2 band3 icp0 icp1 hold ldo_en bias_en
+ clk2g56_p clk2g56_n clk1g28 clk80m ref_pfd fb_pfd vctrl vreg ref_ctrl fb_ctrl vctrl_low vctrl_high iglcgen
cload_p clk2g56_p 0 {LOAD_FF}f
cload_n clk2g56_n 0 {LOAD_FF}f
cload_1g28 clk1g28 0 {LOAD_FF}f
cload_80m clk80m 0 {LOAD_FF}f
cload_low vctrl_low 0 {CONTROL_LOAD_FF}f
cload_high vctrl_high 0 {CONTROL_LOAD_FF}f
{".ic " + preset if preset else ""}
{self.band_guess(code, presets.get("vreg", self.corner.vreg))}
{self.feedback_start(presets.get("vreg", self.corner.vreg))}
{"" if counting else self.detector_clear()}
{self.kick()}
.option klu"""

    def run(self, deck_name, text):
        deck = self.workdir / deck_name
        deck.write_text(text)
        return run_ngspice(deck, deck.with_suffix(".log"))


def filter_preset(vctrl):
    return {"vctrl": vctrl, "xpll.vcp": vctrl, "xpll.xlpf.zero": vctrl}


# frequency count on the oscillator, its supplies, the pump and the filter with the reference held: through the
# pump's hold path, or with the pump idle and the filter preset; the time step is the loop run's, so both integrate
# the tank alike
def count_deck(bench, code, vctrl, start_ns, cycles, state, slowest=None):
    hold = vctrl is None
    presets = dict(state) if hold else {**state, **filter_preset(vctrl)}
    # bands run up to 15 % off the target, so the window leaves room for the slowest
    slowest = slowest or 0.8 * N_DIV * bench.corner.fref
    stop_ns = start_ns + (cycles + 2) / slowest * 1e9
    window = (f"meas tran t_first when tank=0 rise=1 from={start_ns}n\n"
              f"meas tran t_last when tank=0 rise={cycles + 1} from={start_ns}n\n"
              f"let f_osc = {cycles}/(t_last-t_first)\n"
              f"echo \"f_osc = $&f_osc\"\n"
              f"meas tran vctrl_mean avg v(vctrl) from=t_first to=t_last\n"
              f"meas tran vreg_mean avg v(vreg) from=t_first to=t_last\n"
              f"meas tran tank_cm avg tank_cm from=t_first to=t_last\n"
              f"echo \"vctrl_mean = $&vctrl_mean\"\n"
              f"echo \"vreg_mean = $&vreg_mean\"\n"
              f"echo \"tank_cm = $&tank_cm\"\n")
    for index, node in enumerate(bench.settled_nodes()):
        window += (f"meas tran node_mean_{index} avg v({node}) from=t_first to=t_last\n"
                   f"echo \"node_mean_{index} = $&node_mean_{index}\"\n")
    saved = dict.fromkeys([f"v({OSCILLATOR}.tankp)", f"v({OSCILLATOR}.tankn)", "v(vctrl)", "v(vreg)",
                           *(f"v({node})" for node in bench.settled_nodes())])
    return f"""oscillator count
{bench.circuit(code, hold, not hold, "vref_src ref_src 0 0", presets, counting=True)}
.control
set num_threads=1
save {" ".join(saved)}
tran 2p {stop_ns:.1f}n 0 {MAX_STEP_PS}p
let tank = v({OSCILLATOR}.tankp)-v({OSCILLATOR}.tankn)
let tank_cm = (v({OSCILLATOR}.tankp)+v({OSCILLATOR}.tankn))/2
{window}.endc
.end
"""


class Count:
    """Counts of one corner in sequence. Each starts the regulator and bandgap from the capacitor voltages
    that the one before left, as they stay powered through the sequencer's search."""

    def __init__(self, bench):
        self.bench = bench
        self.state = {}

    def __call__(self, code, vctrl, tag, start_ns, cycles, slowest=None):
        """Frequency, mean vctrl and mean VREG of one band, held (vctrl None) or preset with the pump idle.
        The count's window ends where the cycles of a band at slowest (Hz) would."""
        bench = self.bench
        deck = f"count_{tag}.sp"
        found = figures(bench.run(deck, count_deck(bench, code, vctrl, start_ns, cycles, self.state, slowest)))
        for name in ("f_osc", "vctrl_mean", "vreg_mean", "tank_cm"):
            if name not in found:
                raise SimulationError(f"{bench.workdir / deck}: no {name} measured")
        if vctrl is not None and abs(found["vctrl_mean"] - vctrl) > PRESET_HOLD_V:
            raise MeasureError(f"{bench.workdir / deck}: vctrl averaged {found['vctrl_mean']:.3f} V against a "
                               f"preset of {vctrl:.3f} V, so the pump was not idle")
        state = {}
        for index, node in enumerate(bench.settled_nodes()):
            if f"node_mean_{index}" not in found:
                raise SimulationError(f"{bench.workdir / deck}: no mean of {node}")
            state[node] = found[f"node_mean_{index}"]
        self.state = state
        bench.tank_cm = found["tank_cm"]
        return found["f_osc"], found["vctrl_mean"], found["vreg_mean"]


def warm_state(bench):
    """Capacitor voltages of the regulator and bandgap after they start into a resistor that draws the core's
    VREG current, so that the first count starts them near where the core's own load will hold them."""
    nodes = bench.settled_nodes()
    if not nodes:
        return {}
    local = {node: node.replace("xpll.", "") for node in nodes}
    readings = "".join(f"meas tran node_{index} find v({local[node]}) at={WARM_US}u\n"
                       f"echo \"node_{index} = $&node_{index}\"\n" for index, node in enumerate(nodes))
    vdd = bench.vdd
    saved = " ".join(f"v({local[node]})" for node in nodes)
    text = bench.run("warm.sp", f"""regulator and bandgap warm-up
{bench.includes()}
vvdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
xbandgap vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco ib_ldo ib_cp bias
xldo vdd 0 en vbg ib_ldo vreg ldo
{blocks.stand_in("ib_vco", "vreg")}
{blocks.stand_in("ib_cp", "vdd")}
rload vreg 0 {bench.corner.vreg / CORE_VREG_A:.2f}
.control
set num_threads=1
save {saved}
tran 2n {WARM_US}u
{readings}.endc
.end
""")
    found = figures(text)
    missing = [node for index, node in enumerate(nodes) if f"node_{index}" not in found]
    if missing:
        raise SimulationError(f"{bench.workdir / 'warm.sp'}: no reading of {', '.join(missing)}")
    return {node: found[f"node_{index}"] for index, node in enumerate(nodes)}


# the whole loop
def loop_deck(bench, code, presets, ref_delay, stop_ns, table, idle=False, probe=False):
    period = 1 / bench.corner.fref
    edge = REF_EDGE_PS * 1e-12
    if ref_delay is None:
        reference = "vref_src ref_src 0 0"
    else:
        reference = (f"vref_src ref_src 0 pulse(0 {bench.vdd} {ref_delay:.6e} {edge:.3e} {edge:.3e} "
                     f"{period / 2 - edge:.6e} {period:.6e})")
    columns = "v(ref_pfd) v(fb_pfd) i(vvdd) v(vctrl) v(vreg) v(xpll.vcp)" + (" ipump" if probe else "")
    saved = "v(ref_pfd) v(fb_pfd) vvdd#branch v(vctrl) v(vreg) v(xpll.vcp)" + (" v.xpll.vpump#branch" if probe else "")
    step = BEHAVIOURAL_STEP_PS if bench.fit else MAX_STEP_PS
    return f"""closed loop
{bench.circuit(code, False, idle, reference, presets, probe)}
.control
set num_threads=1
save {saved}
tran 2p {stop_ns}n 0 {step}p
set wr_singlescale
set wr_vecnames
{"let ipump = i(v.xpll.vpump)" if probe else ""}
wrdata {table} {columns}
.endc
.end
"""


def run_loop(bench, code, presets, ref_delay, stop_ns, tag, idle=False, probe=False):
    table = bench.workdir / f"loop_{tag}.txt"
    bench.run(f"loop_{tag}.sp", loop_deck(bench, code, presets, ref_delay, stop_ns, table.name, idle, probe))
    columns = ["time", "v(ref_pfd)", "v(fb_pfd)", "i(vvdd)", "v(vctrl)", "v(vreg)", "v(xpll.vcp)"]
    data = measure.read_table(table, columns + (["ipump"] if probe else []))
    threshold = bench.vdd / 2
    return data, measure.rising_edges(data["time"], data["v(ref_pfd)"], threshold), \
        measure.rising_edges(data["time"], data["v(fb_pfd)"], threshold)


def reference_path_delay(bench):
    """Delay from ref_in to the detector's input, on the receiver and shifter with their loads."""
    period = 1 / bench.corner.fref
    edge = REF_EDGE_PS * 1e-12
    vdd = bench.vdd
    text = bench.run("refpath.sp", f"""reference path delay
{bench.includes()}
vvdd vdd 0 {vdd}
vreg vreg 0 {bench.corner.vreg}
vref_src ref_src 0 pulse(0 {vdd} 2n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rref_src ref_src ref_in {REF_SOURCE_OHM}
xrefrx vreg 0 ref_in ref_reg refrx
xshift vreg vdd 0 ref_reg ref_pfd lvlshift
xpfd vdd 0 ref_pfd 0 up upb dn dnb pfd
xbuf_ref vdd 0 ref_pfd ref_ctrl clkbuf
.control
set num_threads=1
save v(ref_src) v(ref_pfd)
tran 2p 20n 0 4p
meas tran ref_delay trig v(ref_src) val={vdd / 2} rise=2 targ v(ref_pfd) val={vdd / 2} rise=2
echo "ref_delay = $&ref_delay"
.endc
.end
""")
    found = figures(text)
    if "ref_delay" not in found:
        raise SimulationError(f"{bench.workdir / 'refpath.sp'}: no reference path delay")
    return found["ref_delay"]


def reference_source_delay(fb_edges, ref_delay, start_error_ns=START_ERROR_NS):
    """Delay of the reference source that puts its edge at the detector the start error ahead of the first fb
    edge, or behind it where the dividers' first edge comes sooner than the reference path can lead it. An fb
    edge with no reference edge near it would start the run with a down pulse of a whole reference period."""
    if not fb_edges:
        raise MeasureError("no feedback edge in the start run")
    for error in (start_error_ns, -start_error_ns):
        delay = fb_edges[0] - error * 1e-9 - ref_delay - REF_EDGE_PS * 1e-12 / 2
        if delay >= SOURCE_START_NS * 1e-9:
            return delay

    # the reference as early as it can be, while the step stays within twice the start error
    lag = SOURCE_START_NS * 1e-9 + ref_delay + REF_EDGE_PS * 1e-12 / 2 - fb_edges[0]
    if lag <= 2 * start_error_ns * 1e-9:
        return SOURCE_START_NS * 1e-9
    raise MeasureError(f"the first feedback edge, at {fb_edges[0] * 1e9:.2f} ns, comes before the reference path "
                       f"({ref_delay * 1e9:.2f} ns) can reach the detector within {2 * start_error_ns} ns of it")


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def choose_band(counter, target, report):
    """Band search through the hold path, then the gain and the preset from two counts either side of the
    expected lock value, with the pump idle and the filter preset."""
    held = {}

    def frequency_of(code):
        held[code] = counter(code, None, f"band{code}", **SEARCH_COUNT)
        return held[code][0]

    code, _ = bracket_band(frequency_of, target)
    f_hold, v_hold = held[code][0], held[code][1]
    guess = min(max(v_hold + (target - f_hold) / DESIGN_GAIN, VCTRL_LOW + GAIN_SPAN_V / 2),
                VCTRL_HIGH - GAIN_SPAN_V / 2)
    slowest = NEAR_SHARE * target
    points = []
    for side, vctrl in (("low", guess - GAIN_SPAN_V / 2), ("high", guess + GAIN_SPAN_V / 2)):
        f_osc, v_mean, _ = counter(code, vctrl, f"band{code}_{side}", slowest=slowest, **GAIN_COUNT)
        points.append((v_mean, f_osc))
    gain = gain_between(*points)
    nearer = min(points, key=lambda point: abs(point[1] - target))
    estimate = preset_vctrl(nearer, gain, target)

    f_osc, v_mean, vreg = counter(code, estimate, f"band{code}_settled", slowest=slowest, **SETTLED_COUNT)
    nearer = (v_mean, f_osc)
    vctrl = preset_vctrl(nearer, gain, target)
    report.update(band=code, bands_counted=len(held), vctrl_hold_v=v_hold, band_hold_ghz=f_hold / 1e9,
                  kvco_mhz_per_v=gain / 1e6, vctrl_counted_v=nearer[0], band_counted_ghz=nearer[1] / 1e9,
                  vreg_counted_v=vreg, vctrl_preset_v=vctrl)
    return code, gain, vctrl, nearer, vreg


def loop_parameters(corner, fitted, code, gain, point, vreg):
    """Model parameters for the step response. The pump, filter and C3 are fitted in this run, and the band's
    frequency and gain come from the counts. The step response starts with the supplies up and hold low, so the
    regulator, bias, hold and divider entries keep their design values, which it never reads."""
    params = model_run.design_parameters(corner.fref)
    params.update(fitted)
    f_counted, v_counted = point[1], point[0]
    params["band_kvco_hz_per_v"] = list(params["band_kvco_hz_per_v"])
    params["band_f_hz"] = list(params["band_f_hz"])
    params["band_kvco_hz_per_v"][code] = gain
    params["band_f_hz"][code] = f_counted + gain * (BAND_VCTRL_V - v_counted)
    params["vreg_v"] = vreg
    return params


def start_frequency(corner, params, code, vctrl, errors):
    """The tank's frequency error at the start of the step run, as its first cycles show it. The pump corrects
    from the first reference edge, so the fb periods alone overstate it, and the model's own response to a
    start frequency error takes that correction off."""
    start = errors[0][0]
    transistor = [(time - start, error) for time, error in errors]
    shift = PROBE_PPM * 1e-6 * N_DIV * corner.fref
    unshifted, shifted = (model_run.step_response(params, Path(corner.workdir) / f"model_start_{index}", code, vctrl,
                                                  errors[0][1], offset, START_CYCLES + 1)
                          for index, offset in enumerate((0.0, shift)))
    return first_cycles_offset(transistor, unshifted, shifted, shift)


def model_error(corner, params, code, vctrl, freq0, errors):
    """The model's step response from the run's own start against the run's, and the largest difference in
    percent of the step."""
    start = errors[0][0]
    transistor = [(time - start, error) for time, error in errors]
    model = model_run.step_response(params, Path(corner.workdir) / "model_step", code, vctrl, errors[0][1], freq0,
                                    len(errors))
    return measure.model_error_pct(transistor, model, errors[0][1])


def lifted_presets(bench, code, presets, report):
    """The oscillator's start moves charge from the varactor wells into vctrl and vcp, which would lift them by
    tens of millivolts for the first 50 ns. A first idle start measures that lift, and the presets of vctrl
    and vcp take it off, so that the runs start as from a running oscillator."""
    vctrl = presets["vctrl"]
    lifted, _, _ = run_loop(bench, code, presets, None, LIFT_WINDOW_NS[1], "lift", idle=True)
    lift_vctrl = measure.mean_over(lifted["time"], lifted["v(vctrl)"], *LIFT_WINDOW) - vctrl
    lift_vcp = measure.mean_over(lifted["time"], lifted["v(xpll.vcp)"], *LIFT_WINDOW) - vctrl
    report.update(start_lift_vctrl_mv=lift_vctrl * 1e3, start_lift_vcp_mv=lift_vcp * 1e3)
    return {**presets, "vctrl": vctrl - lift_vctrl, "xpll.vcp": vctrl - lift_vcp}


def first_feedback_edge(bench, code, presets, tag):
    """The first rising fb edge of the loop's own deck with the reference held, since the dividers' state at the
    operating point differs from deck to deck. The pump acts only after that edge. fb may start high, so the
    deck runs a fixed time."""
    _, _, fb_edges = run_loop(bench, code, presets, None, FIRST_EDGE_NS, tag)
    if not fb_edges:
        raise MeasureError(f"no fb edge within {FIRST_EDGE_NS} ns of the start ({bench.workdir / f'loop_{tag}.sp'})")
    return fb_edges[0]


def step_run(bench, code, presets, fb_first, ref_delay, stop_ns, tag, report, prefix):
    """The loop from the reference the start error ahead of the first fb edge: phase errors, lock count and
    the state at the end."""
    fref = bench.corner.fref
    source_delay = reference_source_delay([fb_first], ref_delay)
    data, ref_edges, fb_edges = run_loop(bench, code, presets, source_delay, stop_ns, tag)
    errors = measure.phase_errors(ref_edges, fb_edges)
    stop = data["time"][-1]
    last_cycle = (ref_edges[-1] - 1 / fref, ref_edges[-1])
    report.update({f"{prefix}run_ns": stop * 1e9, f"{prefix}start_error_ps": errors[0][1] * 1e12,
                   f"{prefix}final_error_ps": errors[-1][1] * 1e12,
                   f"{prefix}lock_cycles": measure.lock_cycles(ref_edges, fb_edges, LOCK_WINDOW_PS * 1e-12),
                   f"{prefix}vctrl_final_v": measure.mean_over(data["time"], data["v(vctrl)"], *last_cycle)})
    return data, errors


def in_lock_run(bench, code, presets, fb_first, ref_delay, report):
    """Ten reference cycles on transistors from lock: the reference edge on the first fb edge and vctrl at its
    lock value. Fails unless every reference edge has one fb edge and the pump's charge follows the phase
    error with a positive slope."""
    fref = bench.corner.fref
    period = 1 / fref
    source_delay = reference_source_delay([fb_first], ref_delay, 0.0)
    stop_ns = (fb_first + IN_LOCK_CYCLES * period) * 1e9
    data, ref_edges, fb_edges = run_loop(bench, code, presets, source_delay, stop_ns, "in_lock", probe=True)
    ref_edges = ref_edges[:IN_LOCK_CYCLES]
    if len(ref_edges) != IN_LOCK_CYCLES:
        raise MeasureError(f"in-lock run: {len(ref_edges)} reference edges, {IN_LOCK_CYCLES} expected")
    count = measure.cycle_count(ref_edges, fb_edges, period)
    report.update(in_lock_ref_edges=count["ref"], in_lock_fb_edges=count["fb"],
                  in_lock_worst_error_ps=count["worst_error"] * 1e12)
    if count["slipped"]:
        raise MeasureError(f"in-lock run: {count['fb']} fb edges against {count['ref']} reference edges, worst "
                           f"phase error {count['worst_error'] * 1e12:.1f} ps: the loop slipped")
    errors = [error for _, error in measure.phase_errors(ref_edges, fb_edges)]
    charges = measure.cycle_charges(data["time"], data["ipump"], ref_edges, period)
    slope = measure.correction_gain(errors, charges, LEAST_SPREAD_PS * 1e-12)
    report.update(in_lock_error_span_ps=(max(errors) - min(errors)) * 1e12, in_lock_pump_gain_ua=slope * 1e6)
    if slope <= 0:
        raise MeasureError(f"in-lock run: the pump's charge falls with the phase error ({slope * 1e6:.1f} uA), "
                           f"so the loop corrects with the wrong sign")


def bench(corner, stop_ns=None, behavioural=(), model=True, reltol=None):
    """Every figure of the loop bench at one corner, by name: the two-run form, or with stop_ns one whole
    transistor run of that length. The fits for the comparison run beside the counts, one deck at a time."""
    cpu_start = cpu_seconds()
    blocks.WORKERS = 1
    with ThreadPoolExecutor(max_workers=1) as fitting:
        pump_filter = fitting.submit(blocks.measure_pump_filter, corner) if model else None
        report = loop_runs(corner, stop_ns, behavioural, fitting, pump_filter, reltol)
    report["loop_cpu_s"] = report["cpu_s"] = cpu_seconds() - cpu_start
    return report


def loop_runs(corner, stop_ns, behavioural, fitting, pump_filter, reltol=None):
    whole = stop_ns is not None
    print(f"loop bench at {corner.name} in {corner.workdir}: "
          + (f"counts, then one {stop_ns:g} ns run of the whole loop on transistors (schematic)" if whole else
             "counts, a settling run with the behavioural oscillator and dividers, ten cycles on transistors "
             f"from lock and {STEP_NS} ns of the whole loop on transistors (schematic)"))
    loop = Bench(corner, behavioural, reltol=reltol)
    fref = corner.fref
    target = N_DIV * fref
    report = {}

    # each phase's CPU time holds the fits' runs that end in it
    mark = cpu_seconds()

    def phase(name):
        nonlocal mark
        report[f"{name}_cpu_s"] = cpu_seconds() - mark
        mark = cpu_seconds()

    counter = Count(loop)
    counter.state = warm_state(loop)
    code, gain, vctrl, point, vreg = choose_band(counter, target, report)
    state = counter.state
    report["preset_nodes"] = len(state)
    capacitance = None
    if pump_filter is not None:
        capacitance = fitting.submit(lambda: blocks.measure_control_capacitance(corner, code, vctrl, vreg,
                                                                                pump_filter.result()))
    presets = {**state, **filter_preset(vctrl)}
    ref_delay = reference_path_delay(loop)
    phase("counts")

    if not whole:
        loads = [capacitance.result()] if capacitance is not None else []
        settling = Bench(corner, behavioural, fit=(point[1], gain, point[0], *loads), reltol=reltol)
        settle_first = first_feedback_edge(settling, code, presets, "settle_start")
        step_run(settling, code, presets, settle_first, ref_delay, SETTLE_NS, "settle", report, "settle_")
        report["lock_cycles"] = report.pop("settle_lock_cycles")
        report["final_error_ps"] = report.pop("settle_final_error_ps")
        print(f"settling run: {SETTLE_NS} ns, oscillator and dividers behavioural and fitted to the counts, the "
              f"supplies, reference path, shifters and their buffers, detector, pump and filter on transistors; gives "
              f"lock_cycles and final_error_ps")
        phase("settling")

    presets = lifted_presets(loop, code, presets, report)
    fb_first = first_feedback_edge(loop, code, presets, "start")
    if whole:
        run_ns, prefix = stop_ns, ""
    else:
        in_lock_run(loop, code, presets, fb_first, ref_delay, report)
        print(f"in-lock run: {IN_LOCK_CYCLES} reference cycles on transistors from lock, without "
              f"{' and '.join(block[1:] for block in SIDE_BLOCKS)}; gives the count and the sign of the correction "
              f"(in_lock_*)")
        phase("in_lock")
        run_ns, prefix = fb_first * 1e9 + STEP_NS, "step_"

    data, errors = step_run(loop, code, presets, fb_first, ref_delay, run_ns, "run", report, prefix)
    stop = data["time"][-1]
    current = [-i for i in data["i(vvdd)"]]
    report["power_mw"] = measure.average_power(data["time"], current, corner.vdd, stop - POWER_WINDOW_NS * 1e-9,
                                               stop) * 1e3
    report["vreg_v"] = measure.mean_over(data["time"], data["v(vreg)"], stop - 1 / fref, stop)
    print(f"{'loop' if whole else 'step'} run: {run_ns - fb_first * 1e9:.0f} ns of the whole loop on transistors "
          f"from the {START_ERROR_NS} ns start; gives "
          + ("lock_cycles, " if whole else "") + "power_mw and the transistor side of model_error_pct")
    phase("loop" if whole else "step")

    if pump_filter is not None:
        fitted = dict(pump_filter.result(), c3_f=capacitance.result())
        report.update(icp_ua=fitted["icp_a"] * 1e6, icp_mismatch_pct=fitted["icp_mismatch"] * 100,
                      reset_delay_ps=fitted["reset_delay_s"] * 1e12, r_kohm=fitted["r_ohm"] / 1e3,
                      c1_pf=fitted["c1_f"] * 1e12, c3_pf=fitted["c3_f"] * 1e12)
        params = loop_parameters(corner, fitted, code, gain, point, vreg)
        freq0 = start_frequency(corner, params, code, vctrl, errors)
        report["start_frequency_error_ppm"] = freq0 / target * 1e6
        report["model_error_pct"] = model_error(corner, params, code, vctrl, freq0, errors)
    return report


def main(argv=None):
    def options(parser):
        parser.add_argument("--behavioural", default="", help="comma-separated cells replaced by behavioural ones")
        parser.add_argument("--stop-ns", type=float,
                            help="one whole transistor run of this length in place of the two-run form")
        parser.add_argument("--no-model", action="store_true", help="leave out the comparison with the model")
        parser.add_argument("--reltol", type=float, help="ngspice's reltol in every deck of the loop (default 1e-3)")

    try:
        corner, args = corner_from_arguments(__doc__, argv, options)
    except SimulationError as error:
        sys.exit(f"loop.py: {error}")
    behavioural = [name for name in args.behavioural.split(",") if name]
    try:
        report = bench(corner, args.stop_ns, behavioural, not args.no_model, args.reltol)
    except (SimulationError, MeasureError, blocks.FitError, model_run.ModelError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
