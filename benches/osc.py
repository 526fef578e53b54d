#!/usr/bin/env python3
"""Oscillator bench: every band code across the control window, with its amplitude, vctrl ripple and settling."""
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError, corner_from_arguments, print_figures, run_ngspice  # noqa: E402

BANDS = 16
VCTRL_SEARCH = 0.85
VCTRL_POINTS = (0.40, 0.85, 1.30)
COUNT_START_NS = 60
COUNT_CYCLES = 20
STOP_NS = 70
SETTLED_NS = 300
SETTLE_CODE = 8
STATE_CODES = (3, 12)
WARM_COUNT_START_NS = 12
WARM_STOP_NS = 22
KICK_V = 0.04
# trap reads an oscillator slightly slow: 4 ps gave 0.03 % below a 2 ps run
MAX_STEP_PS = 5
LOAD_FF = 150
BIT_SOURCE_OHM = 1000
COLUMNS = ["time", "v(tankp)", "v(tankn)", "v(vctrl)"]
# the slow nodes of a start: the varactor gates and their bias, and the filter
STATE_NODES = ["tankp", "tankn", "vctrl", "vcp", "xlpf.zero", "xvco.vgp", "xvco.vgn", "xvco.vbias"]


# measurements
def count_frequency(time, signal, start, cycles):
    """Frequency over `cycles` periods of signal's rising zero crossings, from the first one at or after start."""
    edges = [t for t in measure.rising_edges(time, signal, 0.0) if t >= start]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start * 1e9:.1f} ns, need {cycles + 1}")
    return cycles / (edges[cycles] - edges[0]), edges[0], edges[cycles]


def harmonic_peak_to_peak(time, signal, frequency, start, stop):
    """Peak-to-peak of signal's component at frequency, over start to stop (a whole number of its periods)."""
    if not stop > start:
        raise MeasureError("empty window for the harmonic")
    cosine = sine = 0.0
    for t0, t1, v0, v1 in measure.window_segments(time, signal, start, stop):
        w0, w1 = 2 * math.pi * frequency * t0, 2 * math.pi * frequency * t1
        cosine += 0.5 * (v0 * math.cos(w0) + v1 * math.cos(w1)) * (t1 - t0)
        sine += 0.5 * (v0 * math.sin(w0) + v1 * math.sin(w1)) * (t1 - t0)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("harmonic window lies outside the run")
    amplitude = 2 * math.hypot(cosine, sine) / (stop - start)
    if math.isnan(amplitude):
        raise MeasureError("harmonic is not a number")
    return 2 * amplitude


def start_state(time, nodes, kick=KICK_V):
    """Every node at the last time the tank rises through kick, the state that a warm start takes up."""
    difference = [p - n for p, n in zip(nodes["tankp"], nodes["tankn"])]
    for i in range(len(time) - 1, 0, -1):
        if difference[i - 1] < kick <= difference[i]:
            share = (kick - difference[i - 1]) / (difference[i] - difference[i - 1])
            state = {name: values[i - 1] + share * (values[i] - values[i - 1]) for name, values in nodes.items()}
            if not all(math.isfinite(value) for value in state.values()):
                raise MeasureError("a start node is not a number")
            return state
    raise MeasureError(f"the tank never rises through {kick * 1e3:.0f} mV")


def check_ranges(ranges):
    """Band ranges as {code: (low, high)} for the codes 0 to BANDS-1, each low below high."""
    if sorted(ranges) != list(range(BANDS)):
        raise MeasureError(f"band codes {sorted(ranges)} are not 0 to {BANDS - 1}")
    for code, (low, high) in ranges.items():
        if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
            raise MeasureError(f"band {code} spans {low} to {high}")


def coverage(ranges):
    """Lowest and highest frequency of the unbroken union of the bands that reaches the highest one."""
    check_ranges(ranges)
    high = max(top for _, top in ranges.values())
    low = min(bottom for bottom, top in ranges.values() if top == high)
    extended = True
    while extended:
        extended = False
        for bottom, top in ranges.values():
            if bottom < low <= top:
                low = bottom
                extended = True
    return low, high


def least_overlap(ranges):
    """Smallest overlap between codes c and c+1, negative for a gap, and the lower code of that pair."""
    check_ranges(ranges)
    overlaps = []
    for code in range(BANDS - 1):
        (low_a, high_a), (low_b, high_b) = ranges[code], ranges[code + 1]
        overlaps.append((min(high_a, high_b) - max(low_a, low_b), code))
    return min(overlaps)


def tuning(f_low, f_centre, f_high, v_low=VCTRL_POINTS[0], v_high=VCTRL_POINTS[-1]):
    """Tuning below and above the centre in % of the centre frequency, and the mean gain over the window."""
    if not 0 < f_centre or not v_high > v_low:
        raise MeasureError("no tuning without a centre frequency and a window")
    return (100 * (f_centre - f_low) / f_centre, 100 * (f_high - f_centre) / f_centre,
            (f_high - f_low) / (v_high - v_low))


# decks
def deck_head(corner, title, start):
    return f"""{title} at {corner.name}
{corner.includes(top=False)}

.param code={SETTLE_CODE} vc={VCTRL_SEARCH}
.param b0v={{vdd*(code-2*floor(code/2))}} b1v={{vdd*(floor(code/2)-2*floor(code/4))}}
.param b2v={{vdd*(floor(code/4)-2*floor(code/8))}} b3v={{vdd*floor(code/8)}}

* supplies and bias
vvdd vdd 0 {{vdd}}
vvreg vreg 0 {{vreg}}
xbias vdd 0 vdd ib_vco vdd vdd bias

* band bits from the logic
vb0 b0_src 0 {{b0v}}
vb1 b1_src 0 {{b1v}}
vb2 b2_src 0 {{b2v}}
vb3 b3_src 0 {{b3v}}
rb0 b0_src b0 {BIT_SOURCE_OHM}
rb1 b1_src b1 {BIT_SOURCE_OHM}
rb2 b2_src b2 {BIT_SOURCE_OHM}
rb3 b3_src b3 {BIT_SOURCE_OHM}

* filter driven at its input through a kit resistor
vcp_src cp_src 0 {{vc}}
xrcp vcp cp_src 0 sky130_fd_pr__res_high_po W=1 L=30
xlpf 0 vcp vctrl lpf

* oscillator and its next stages, hold high as in the band search, whose counts this bench repeats
vhold hold 0 {{vdd}}
xvco vreg 0 vctrl b0 b1 b2 b3 ib_vco hold tankp tankn vco
xoutbuf vreg 0 tankp tankn clk2g56_p clk2g56_n outbuf
cload_p clk2g56_p 0 {LOAD_FF}f
cload_n clk2g56_n 0 {LOAD_FF}f
xtankbuf vreg 0 tankp tankn clk_div tankbuf
xdiv2 vreg 0 clk_div clk_half div2
{start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def cold_deck(corner, points, settle_table):
    """Starts from the operating point with the filter preset to the point: the settle run, and the codes whose
    state starts the other points."""
    start = """
* filter capacitors preset to the point, and a small unequal start: a large one throws the coil current far
* out and stalls the buffers
.ic v(vcp)={vc} v(xlpf.zero)={vc} v(vctrl)={vc}
.ic v(tankp)=0.62 v(tankn)=0.58
"""
    lines = [deck_head(corner, "oscillator bench, cold starts", start)]
    vectors = " ".join(COLUMNS[1:] + [f"v({node})" for node in STATE_NODES if f"v({node})" not in COLUMNS])
    for code, vctrl, table in points:
        if table == settle_table:
            continue
        lines.append(f"alterparam code={code}\nalterparam vc={vctrl:.3f}\nreset\nsave {vectors}\n"
                     f"tran 2p {STOP_NS}n {COUNT_START_NS - 2}n {MAX_STEP_PS}p\nwrdata {table} {vectors}\n")
    lines.append(f"alterparam code={SETTLE_CODE}\nalterparam vc={VCTRL_SEARCH:.3f}\nreset\nsave {vectors}\n"
                 f"tran 2p {SETTLED_NS + STOP_NS - COUNT_START_NS}n {COUNT_START_NS - 2}n {MAX_STEP_PS}p\n"
                 f"wrdata {settle_table} {vectors}\n")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def state_parameter(node):
    return "s_" + node.replace("xvco.", "").replace("xlpf.", "")


def nearest_state(code, vctrl, states):
    """The state of the cold run nearest in band code at the same control voltage, the lower code on a tie."""
    codes = [source for source, at in states if at == vctrl]
    if not codes:
        raise MeasureError(f"no cold run at {vctrl:.3f} V to start from")
    return states[min(codes, key=lambda source: (abs(source - code), source)), vctrl]


def warm_deck(corner, points, states):
    """Each point starts from the state of the nearest cold run as its tank rose through the kick. The gates'
    and the filter's charge then starts near its settled level, which a cold start reaches only after about
    60 ns."""
    parameters = " ".join(f"{state_parameter(node)}=0" for node in STATE_NODES)
    conditions = " ".join(f"v({node})={{{state_parameter(node)}}}" for node in STATE_NODES)
    start = f"""
* start state taken from a cold start
.param {parameters}
.ic {conditions}
"""
    lines = [deck_head(corner, "oscillator bench, warm starts", start)]
    vectors = " ".join(COLUMNS[1:])
    for code, vctrl, table in points:
        alters = "".join(f"alterparam {state_parameter(node)}={value:.6f}\n"
                         for node, value in nearest_state(code, vctrl, states).items())
        lines.append(f"alterparam code={code}\nalterparam vc={vctrl:.3f}\n{alters}reset\nsave {vectors}\n"
                     f"tran 2p {WARM_STOP_NS}n {WARM_COUNT_START_NS - 2}n {MAX_STEP_PS}p\nwrdata {table} {vectors}\n")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def read_state(path, stop_ns=STOP_NS):
    """The start state of a cold run, taken within its first STOP_NS so that the settle run gives it as the
    shorter runs do."""
    data = measure.read_table(path, ["time"] + [f"v({node})" for node in STATE_NODES])
    rows = sum(1 for t in data["time"] if t <= stop_ns * 1e-9)
    return start_state(data["time"][:rows], {node: data[f"v({node})"][:rows] for node in STATE_NODES})


def read_point(path, start_ns=COUNT_START_NS):
    data = measure.read_table(path, COLUMNS)
    difference = [p - n for p, n in zip(data["v(tankp)"], data["v(tankn)"])]
    frequency, first, last = count_frequency(data["time"], difference, start_ns * 1e-9, COUNT_CYCLES)
    window = [d for t, d in zip(data["time"], difference) if first <= t <= last]
    amplitude = (max(window) - min(window)) / 2
    ripple = harmonic_peak_to_peak(data["time"], data["v(vctrl)"], 2 * frequency, first, last)
    return frequency, amplitude, ripple


def run(corner):
    workdir = Path(corner.workdir)
    cpu_start = cpu_seconds()

    # the settle run starts as this point's run does, so its first count serves as the point
    points = [(code, vctrl, "settle.txt" if (code, vctrl) == (SETTLE_CODE, VCTRL_SEARCH)
               else f"band{code}_{round(vctrl * 1000)}mv.txt")
              for code in range(BANDS) for vctrl in VCTRL_POINTS]

    # cold starts first, then every other point from the state of the nearest one
    cold = [point for point in points if point[0] in STATE_CODES or point[2] == "settle.txt"]
    warm = [point for point in points if point not in cold]
    deck = workdir / "osc_cold.sp"
    deck.write_text(cold_deck(corner, cold, "settle.txt"))
    run_ngspice(deck, deck.with_suffix(".log"))
    states = {(code, vctrl): read_state(workdir / table) for code, vctrl, table in cold}
    deck = workdir / "osc_warm.sp"
    deck.write_text(warm_deck(corner, warm, states))
    run_ngspice(deck, deck.with_suffix(".log"))
    starts = {table: COUNT_START_NS for _, _, table in cold}
    starts.update({table: WARM_COUNT_START_NS for _, _, table in warm})

    found = {}
    table = ["code vctrl_v f_ghz amplitude_v ripple_mv"]
    for code, vctrl, name in points:
        found[code, vctrl] = read_point(workdir / name, starts[name])
        frequency, amplitude, ripple = found[code, vctrl]
        table.append(f"{code} {vctrl:.3f} {frequency / 1e9:.6f} {amplitude:.4f} {ripple * 1e3:.2f}")
    (workdir / "tuning.txt").write_text("\n".join(table) + "\n")

    report = {}
    ranges = {}
    for code in range(BANDS):
        f_low, f_centre, f_high = (found[code, v][0] for v in VCTRL_POINTS)
        ranges[code] = (min(f_low, f_centre, f_high), max(f_low, f_centre, f_high))
        down, up, gain = tuning(f_low, f_centre, f_high)
        report[f"band_f_ghz_{code}"] = f_centre / 1e9
        report[f"kvco_mhz_per_v_{code}"] = gain / 1e6
        report[f"tune_down_pct_{code}"] = down
        report[f"tune_up_pct_{code}"] = up
    low, high = coverage(ranges)
    overlap, pair = least_overlap(ranges)
    gains = [report[f"kvco_mhz_per_v_{code}"] for code in range(BANDS)]
    report.update({
        "cover_low_ghz": low / 1e9,
        "cover_high_ghz": high / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "overlap_min_code": pair,
        "tune_min_pct": min(min(report[f"tune_down_pct_{c}"], report[f"tune_up_pct_{c}"]) for c in range(BANDS)),
        "kvco_min_mhz_per_v": min(gains),
        "kvco_max_mhz_per_v": max(gains),
        "amplitude_min_v": min(value[1] for value in found.values()),
        "vctrl_ripple_max_mv": max(value[2] for value in found.values()) * 1e3,
    })

    early, _, _ = read_point(workdir / "settle.txt", COUNT_START_NS)
    settled, _, _ = read_point(workdir / "settle.txt", SETTLED_NS)
    report[f"f_start_{COUNT_START_NS}ns_ghz"] = early / 1e9
    report[f"f_start_{SETTLED_NS}ns_ghz"] = settled / 1e9
    report["start_error_pct"] = 100 * (early - settled) / settled
    report["cpu_s"] = cpu_seconds() - cpu_start
    return report


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    corner, _ = corner_from_arguments(__doc__, argv)
    try:
        report = run(corner)
    except (SimulationError, MeasureError) as error:
        print(f"osc.py: {error}", file=sys.stderr)
        return 1
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
