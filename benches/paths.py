#!/usr/bin/env python3
"""Detector paths: the fb and reference edges' delay against VREG and VDD, the counter's slack before f4, the
last flop's margins and the fb edge's phase against the 1.28 GHz clock after reset and after a band change."""
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, rising_edges  # noqa: E402
from spice import SimulationError, corner_from_arguments, print_figures, run_ngspice  # noqa: E402

N_DIV = 32
TANK_COMMON_V = 0.75
TANK_SWING_V = 0.5
TANK_SOURCE_OHM = 132
REF_SOURCE_OHM = 50
REF_EDGE_PS = 200
LOAD_FF = 150
CONTROL_FF = 20
SUPPLY_STEP_V = 0.05
POINTS_PER_CYCLE = 50
BAND_STEP = 0.014

# the second fb and reference edges are timed, after the dividers have left their start
PATH_STOP_NS = 30
TIMED_FROM_NS = 13

# states of the second div2 (q_n) and div8 (its five flops' outputs), in VREG units
RESET_STATES = {
    "mixed_a": dict(q_n=1, half=1, quarter=0, eighth=1, retimed=1, aligned=0),
    "mixed_b": dict(q_n=0, half=1, quarter=1, eighth=0, retimed=0, aligned=1),
    "all_high": dict(q_n=1, half=1, quarter=1, eighth=1, retimed=1, aligned=1),
}
RESET_STOP_NS = 20
PHASE_FROM_NS = 6.5
BAND_CHANGE_NS = 8
BAND_SETTLE_NS = 2
BAND_STOP_NS = 23

# the last flop alone, its 640 MHz clock moved against its 1.28 GHz clock until the fb edge moves
CLOCK_EDGE_PS = 50
CLOCK_SOURCE_OHM = 200
SKEW_START_NS = 1
SKEW_STOP_NS = 6
BISECTIONS = 7
# an fb edge pushed out by this share of its clock-to-output delay, or onto another clock edge, fails
PUSHOUT_SHARE = 0.1

FB_COLUMNS = ["time", "v(ref_src)", "v(ref_pfd)", "v(clk_half)", "v(clk_quarter)", "v(fb_pfd)"]
RIPPLE_COLUMNS = ["time", "v(clk_quarter)", "v(xdiv8.eighth)"]


class PathError(Exception):
    pass


# measurements
def sensitivity(low, high, step):
    """Slope of a delay between two supply points, in seconds per volt."""
    if not step > 0:
        raise PathError("supply step must be positive")
    for value in (low, high):
        if value is None or not math.isfinite(value):
            raise PathError("a delay is missing")
    return (high - low) / (2 * step)


def wrapped(value, period):
    """value reduced to -period/2 .. period/2."""
    if not period > 0:
        raise PathError("period must be positive")
    return value - period * math.floor(value / period + 0.5)


def unwrapped_shift(edges, period):
    """Shift of an edge over a run of supply points, from the edge times of each point's own run.

    The tank is the same in every run but the dividers start from their own states, so two runs' edges differ
    by the delay change and whole tank periods. Each step is taken within half a period and the steps are
    summed, which holds while the delay changes by less than half a period from one point to the next."""
    if len(edges) < 2:
        raise PathError("fewer than two supply points")
    return sum(wrapped(later - earlier, period) for earlier, later in zip(edges, edges[1:]))


def phase_against(edge, clock_edges, period):
    """Delay of an edge after the last clock edge before it, taken modulo the clock period."""
    earlier = [t for t in clock_edges if t < edge]
    if not earlier:
        raise PathError(f"no clock edge before {edge * 1e9:.3f} ns")
    return (edge - earlier[-1]) % period


def phase_spread(phases, period):
    """Spread of phases on the circle of one period: the largest less the smallest about the first."""
    if len(phases) < 2:
        raise PathError("fewer than two phases")
    offsets = [wrapped(phase - phases[0], period) for phase in phases]
    return max(offsets) - min(offsets)


def edge_after(edges, start, what):
    later = [t for t in edges if t >= start]
    if not later:
        raise PathError(f"no {what} edge after {start * 1e9:.2f} ns")
    return later[0]


def detector_edges(data, threshold, source_threshold, start):
    """The first fb edge at the detector from start, and the reference delay from its source to the detector."""
    time = data["time"]
    fb = edge_after(rising_edges(time, data["v(fb_pfd)"], threshold), start, "fb")
    ref_out = edge_after(rising_edges(time, data["v(ref_pfd)"], threshold), start, "reference")
    sources = [t for t in rising_edges(time, data["v(ref_src)"], source_threshold) if t < ref_out]
    if not sources:
        raise PathError("no reference source edge before the detector's")
    return fb, ref_out - sources[-1]


def ripple_slack(time, data, clock, level, start):
    """Least time from an edge of the ripple counter's last output to the next 640 MHz edge, at which f4
    samples it."""
    edges = rising_edges(time, data, level) + rising_edges(time, [-v for v in data], -level)
    clock_edges = rising_edges(time, clock, level)
    slacks = []
    for edge in (t for t in edges if t >= start):
        later = [t for t in clock_edges if t > edge]
        if later:
            slacks.append(later[0] - edge)
    if not slacks:
        raise PathError(f"no counter edge with a 640 MHz edge after it from {start * 1e9:.2f} ns")
    return min(slacks)


def skew_timing(data, level, start, period):
    """The first falling data edge into the last flop after start, the 1.28 GHz edge that captured it, the fb
    edge's delay after that edge, and the lead of the 640 MHz edge that launched it."""
    time = data["time"]
    falling = [t for t in rising_edges(time, [-v for v in data["v(xdiv8.retimed)"]], -level) if t >= start]
    if not falling:
        raise PathError("no falling data edge into the last flop")
    out = edge_after(rising_edges(time, data["v(fb_reg)"], level), falling[0], "fb")
    clock = rising_edges(time, data["v(clk_half)"], level)
    capture = [t for t in clock if t < out]
    launch = [t for t in rising_edges(time, data["v(clk_quarter)"], level) if t < falling[0]]
    if not capture or not launch:
        raise PathError("no clock edge before the data edge")
    return capture[-1], out - capture[-1], phase_against(launch[-1], clock, period)


def skew_start(high):
    """Initial conditions of div8 for the margin runs. Every flop starts with its clock low, where it holds in
    its slave loop and a forced output sets its whole state: f1 to f3 low, f4 and f5 high."""
    levels = {"half": 0, "quarter": 0, "eighth": 0, "retimed": 1, "aligned": 1}
    return " ".join(f"v(xdiv8.{node})={level * high:.4f}" for node, level in levels.items())


def first_failure(passes, good, bad, steps):
    """Bisection between a passing and a failing value; the failing end of the last bracket."""
    if not passes(good):
        raise PathError(f"the nominal point {good:.4g} fails")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return bad


# decks
class Paths:
    def __init__(self, corner):
        self.corner = corner
        self.workdir = Path(corner.workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.f_tank = N_DIV * corner.fref
        self.step = 1 / (POINTS_PER_CYCLE * self.f_tank)
        self.done = set()

    def run(self, name, body, columns, stop_ns, uic=False):
        """One deck and its table. A deck already run by this bench with the same circuit is read again, not
        run twice."""
        deck = self.workdir / f"{name}.sp"
        table = f"{name}.txt"
        probes = " ".join(columns[1:])
        if (name, body, stop_ns) in self.done:
            try:
                return read_table(self.workdir / table, columns)
            except MeasureError as error:
                raise PathError(str(error)) from None
        self.done.add((name, body, stop_ns))
        deck.write_text(f"""detector paths, {name}
{self.corner.includes(top=False)}
{body}
.control
set num_threads=1
tran {self.step:.4e} {stop_ns}n 0 {self.step:.4e}{" uic" if uic else ""}
set wr_singlescale
set wr_vecnames
wrdata {table} {probes}
.endc
.end
""")
        run_ngspice(deck)
        try:
            return read_table(self.workdir / table, columns)
        except MeasureError as error:
            raise PathError(str(error)) from None

    def tank(self, stepped=False):
        """Differential tank-like sine through the tank's source impedance, its frequency stepped if asked."""
        f = self.f_tank
        if stepped:
            t0 = BAND_CHANGE_NS * 1e-9
            phase = f"(time < {t0:.4e} ? {f:.6e}*time : {f * t0:.6e}+{f * (1 + BAND_STEP):.6e}*(time-{t0:.4e}))"
            sources = (f"btank_p tank_p 0 v={TANK_COMMON_V}+{TANK_SWING_V}*sin(2*pi*{phase})\n"
                       f"btank_n tank_n 0 v={TANK_COMMON_V}-{TANK_SWING_V}*sin(2*pi*{phase})")
        else:
            sources = (f"vtank_p tank_p 0 sin({TANK_COMMON_V} {TANK_SWING_V} {f:.6e} 0 0 0)\n"
                       f"vtank_n tank_n 0 sin({TANK_COMMON_V} {TANK_SWING_V} {f:.6e} 0 0 180)")
        return f"""{sources}
rtank_p tank_p inp {TANK_SOURCE_OHM}
rtank_n tank_n inn {TANK_SOURCE_OHM}"""

    def circuit(self, vreg, vdd, tank):
        """Both detector paths with the loads that they have in the core. The reference source swings to the
        corner's VDD whatever the rail does, because it is driven from outside the IP. The decks start from
        their initial conditions without an operating point, which the dividers have no unique one for at ff;
        every node has settled before the first timed edge."""
        corner = self.corner
        period = 1 / corner.fref
        edge = REF_EDGE_PS * 1e-12
        return f"""vvreg vreg 0 {vreg:.5f}
vvdd vdd 0 {vdd:.5f}
{tank}
xtankbuf vreg 0 inp inn clk_div tankbuf
xdiv2a vreg 0 clk_div clk_half div2
xdiv2b vreg 0 clk_half clk_quarter div2
xdiv8 vreg 0 clk_quarter clk_half fb_reg div8
xclkbuf_1g28 vreg 0 clk_half clk1g28 clkbuf
cload_1g28 clk1g28 0 {LOAD_FF}f
vref_src ref_src 0 pulse(0 {corner.vdd} 1n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rref_src ref_src ref_in {REF_SOURCE_OHM}
xrefrx vreg 0 ref_in ref_reg refrx
xshift_ref vreg vdd 0 ref_reg ref_pfd lvlshift
xshift_fb vreg vdd 0 fb_reg fb_pfd lvlshift
xpfd vdd 0 ref_pfd fb_pfd up upb dn dnb pfd
xbuf_ref vdd 0 ref_pfd ref_ctrl clkbuf
xbuf_fb vdd 0 fb_pfd fb_ctrl clkbuf
xclkbuf_80m vdd 0 fb_ctrl clk80m clkbuf
cload_80m clk80m 0 {LOAD_FF}f
cctrl_ref ref_ctrl 0 {CONTROL_FF}f
cctrl_fb fb_ctrl 0 {CONTROL_FF}f"""

    def delays(self, name, vreg, vdd):
        """The first timed fb edge, and the reference delay from its source to the detector."""
        columns = FB_COLUMNS + RIPPLE_COLUMNS[2:]
        data = self.run(name, self.circuit(vreg, vdd, self.tank()), columns, PATH_STOP_NS, uic=True)
        return detector_edges(data, vdd / 2, self.corner.vdd / 2, TIMED_FROM_NS * 1e-9)

    def supply_points(self):
        """VREG and VDD of each supply run, the nominal one first."""
        corner = self.corner
        return {"nominal": (corner.vreg, corner.vdd),
                "vreg_low": (corner.vreg - SUPPLY_STEP_V, corner.vdd),
                "vreg_high": (corner.vreg + SUPPLY_STEP_V, corner.vdd),
                "vdd_low": (corner.vreg, corner.vdd - SUPPLY_STEP_V),
                "vdd_high": (corner.vreg, corner.vdd + SUPPLY_STEP_V)}

    def ripple_slacks(self):
        """The counter's least slack before f4 over the supply runs, which sensitivities must have made."""
        slacks = []
        for name, (vreg, _) in self.supply_points().items():
            try:
                data = read_table(self.workdir / f"supply_{name}.txt", RIPPLE_COLUMNS)
            except MeasureError as error:
                raise PathError(str(error)) from None
            slacks.append(ripple_slack(data["time"], data["v(xdiv8.eighth)"], data["v(clk_quarter)"], vreg / 2,
                                       TIMED_FROM_NS * 1e-9))
        return min(slacks)

    def sensitivities(self, nominal=True):
        """Delay slopes against both rails, and the reference delay at the nominal rails if asked."""
        points = self.supply_points()
        found = {name: self.delays(f"supply_{name}", *point) for name, point in points.items()}
        period = 1 / self.f_tank
        report = {"ref_delay_ps": 1e12 * found["nominal"][1]} if nominal else {}
        for rail in ("vreg", "vdd"):
            fb_low, ref_low = found[f"{rail}_low"]
            fb_high, ref_high = found[f"{rail}_high"]
            fb_shift = unwrapped_shift([fb_low, found["nominal"][0], fb_high], period)
            report[f"fb_{rail}_ps_per_v"] = 1e12 * sensitivity(0.0, fb_shift, SUPPLY_STEP_V)
            report[f"ref_{rail}_ps_per_v"] = 1e12 * sensitivity(ref_low, ref_high, SUPPLY_STEP_V)
            report[f"{rail}_difference_ps_per_v"] = report[f"fb_{rail}_ps_per_v"] - report[f"ref_{rail}_ps_per_v"]
        return report

    def phase(self, name, body, stop_ns):
        """Times and phases of the fb edges against the 1.28 GHz clock, and the 640 MHz clock's lead on it."""
        data = self.run(name, body, FB_COLUMNS, stop_ns, uic=True)
        time = data["time"]
        clock = rising_edges(time, data["v(clk_half)"], self.corner.vreg / 2)
        quarter = rising_edges(time, data["v(clk_quarter)"], self.corner.vreg / 2)
        fb = [t for t in rising_edges(time, data["v(fb_pfd)"], self.corner.vdd / 2) if t > PHASE_FROM_NS * 1e-9]
        if not fb:
            raise PathError(f"{name}: no fb edge after {PHASE_FROM_NS} ns")
        period = 2 / self.f_tank
        return [(t, phase_against(t, clock, period)) for t in fb], clock, quarter

    def reset_phases(self):
        """Phases from the divider state that a plain start leaves and from each forced one."""
        corner = self.corner
        found, clock, quarter = self.phase("supply_nominal", self.circuit(corner.vreg, corner.vdd, self.tank()),
                                           PATH_STOP_NS)
        phases = [phase for _, phase in found]
        for name, state in RESET_STATES.items():
            nodes = {"xdiv2b.q_n": state["q_n"]}
            nodes.update({f"xdiv8.{node}": value for node, value in state.items() if node != "q_n"})
            start = " ".join(f"v({node})={value * corner.vreg:.4f}" for node, value in nodes.items())
            body = f"{self.circuit(corner.vreg, corner.vdd, self.tank())}\n.ic {start}"
            found, _, _ = self.phase(f"reset_{name}", body, RESET_STOP_NS)
            phases += [phase for _, phase in found]
        return phases, clock, quarter

    def band_phases(self):
        """Phases of the fb edges once the tank has stepped up by a band."""
        corner = self.corner
        body = self.circuit(corner.vreg, corner.vdd, self.tank(stepped=True))
        found, _, _ = self.phase("band_change", body, BAND_STOP_NS)
        after = [phase for t, phase in found if t > (BAND_CHANGE_NS + BAND_SETTLE_NS) * 1e-9]
        if not after:
            raise PathError("no fb edge after the band change")
        return after

    # the last flop's margins
    def skew_run(self, skew):
        """div8 alone, both clocks from sources, its 640 MHz clock starting skew after the 1.28 GHz clock's
        second edge. f4 starts holding a high and f3 a low, so the first 640 MHz edge launches one falling data
        edge into the last flop. Returns the 1.28 GHz edge that captured it, the fb edge's delay after that
        edge, and the 640 MHz clock's lead at the pins."""
        corner = self.corner
        period = 2 / self.f_tank
        edge = CLOCK_EDGE_PS * 1e-12
        high = corner.vreg
        launch = SKEW_START_NS * 1e-9 + period + skew
        body = f"""vvreg vreg 0 {high:.5f}
vvdd vdd 0 {corner.vdd:.5f}
vretime retime_src 0 pulse(0 {high} {SKEW_START_NS}n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rretime retime_src clk_half {CLOCK_SOURCE_OHM}
vquarter quarter_src 0 pulse(0 {high} {launch:.6e} {edge:.3e} {edge:.3e} {period - edge:.6e} {2 * period:.6e})
rquarter quarter_src clk_quarter {CLOCK_SOURCE_OHM}
xdiv8 vreg 0 clk_quarter clk_half fb_reg div8
xshift_fb vreg vdd 0 fb_reg fb_pfd lvlshift
xbuf_fb vdd 0 fb_pfd fb_ctrl clkbuf
cpfd fb_pfd 0 {CONTROL_FF}f
.ic v(clk_half)=0 v(clk_quarter)=0 {skew_start(high)}"""
        columns = ["time", "v(clk_half)", "v(clk_quarter)", "v(xdiv8.retimed)", "v(fb_reg)"]
        data = self.run(f"skew_{round(skew * 1e13)}", body, columns, SKEW_STOP_NS)
        return skew_timing(data, high / 2, SKEW_START_NS * 1e-9 / 2, period)

    def margins(self, pin_skew):
        """Setup and hold margins of the last flop: how far the 640 MHz clock may move later and earlier
        from where it sits in the chain before the fb edge leaves its 1.28 GHz edge or is pushed out."""
        period = 2 / self.f_tank
        _, _, probe = self.skew_run(pin_skew)
        nominal = pin_skew + (pin_skew - probe)
        capture, delay, _ = self.skew_run(nominal)
        tolerance = PUSHOUT_SHARE * delay

        def passes(skew):
            edge, shifted, _ = self.skew_run(skew)
            return abs(edge - capture) < period / 4 and abs(shifted - delay) <= tolerance

        setup = first_failure(passes, nominal, nominal + period, BISECTIONS) - nominal
        hold = nominal - first_failure(passes, nominal, nominal - period, BISECTIONS)
        return setup, hold

    def measure(self):
        report = self.sensitivities()
        report["ripple_slack_ps"] = 1e12 * self.ripple_slacks()
        phases, clock, quarter = self.reset_phases()
        after = self.band_phases()
        period = 2 / self.f_tank
        launch = edge_after(quarter, TIMED_FROM_NS * 1e-9, "640 MHz")
        pin_skew = phase_against(launch, clock, period)
        setup, hold = self.margins(pin_skew)
        report.update({
            "setup_margin_ps": 1e12 * setup,
            "hold_margin_ps": 1e12 * hold,
            "clock_skew_ps": 1e12 * pin_skew,
            "fb_phase_ps": 1e12 * phases[0],
            "reset_phase_spread_ps": 1e12 * phase_spread(phases, period),
            "band_phase_shift_ps": 1e12 * wrapped(sum(after) / len(after) - phases[0], period),
            "phase_spread_ps": 1e12 * phase_spread(phases + after, period),
        })
        return report


def measure(corner):
    """Figures of both detector paths at a corner, in ps and ps/V."""
    return Paths(corner).measure()


def main(argv=None):
    corner, _ = corner_from_arguments(__doc__, argv)
    try:
        report = measure(corner)
    except (SimulationError, MeasureError, PathError) as error:
        print(f"paths.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = usage.ru_utime + usage.ru_stime
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
