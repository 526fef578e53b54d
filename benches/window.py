#!/usr/bin/env python3
"""Window comparator on vctrl, fed from the regulator, with vctrl swept through the loop filter."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import regulator  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import (Corner, SimulationError, corner_from_arguments, figures, need, print_figures,  # noqa: E402
                   run_ngspice)

NOMINAL_V = {"low": 0.50, "high": 1.20}
# the ladder's thresholds are fractions of VREG
VREG_NOMINAL_V = 1.5
# the VREG loads of the design, so that the regulator sits where it sits in the chip
VREG_LOAD_MA = 9.7
SWEEP_FROM_V, SWEEP_TO_V = 0.30, 1.40
SWEEP_START_US = 1
SWEEP_US = 100
SWEEP_SOURCE_OHM = 10e3
# the varactors' control capacitance, which the filter leaves out
VARACTOR_PF = 1.0
STEP_SOURCE_OHM = 100
STEP_EDGE_NS = 1
# (start in us, from V, to V): each step ends 100 mV past a threshold, at the control window's ends
STEPS = ((3, 0.40, 0.60), (6, 0.60, 0.40), (9, 0.40, 1.10), (13, 1.10, 1.30), (16, 1.30, 1.10))
STEP_SETTLE_US = 3
DELAY_STEPS = (("low", 0), ("low", 1), ("high", 3), ("high", 4))
# the loop's crossover and its third pole, where the input joins C3
INPUT_HZ = (2e6, 64e6)
INPUT_BIAS_V = 0.85
# the tank's second harmonic on vctrl (0.12 V peak-to-peak in the first loop), on a ramp of 27 mV/us
RIPPLE_HZ = 5.12e9
RIPPLE_PP_V = 0.12
RIPPLE_SPAN_V = 0.08
RIPPLE_RAMP_US = 3
RIPPLE_POINTS = 20
RIPPLE_OUTPUT_NS = 1
RIPPLE_COLUMNS = ["time", "v(ramp_low)", "v(ramp_high)", "v(low_low)", "v(high_high)", "v(clean_low_low)",
                  "v(clean_high_high)"]
# pll_ctrl's input gates and their wire
LOAD_FF = 10
MAX_STEP_NS = 5
# vctrl's direction is read over 100 ns, because the comparator's own switching moves it by microvolts
DIRECTION_SPAN_S = 100e-9
COLUMNS = ["time", "v(vctrl)", "v(low)", "v(high)", "v(vctrl_step)", "v(step_low)", "v(step_high)",
           "v(off_low)", "v(off_high)", "v(vreg)", "supply_ua", "off_ua"]


# measurements
def crossings(time, signal, level):
    """(time, direction) at each crossing of level, linearly interpolated; direction is +1 rising, -1 falling."""
    if len(time) != len(signal):
        raise MeasureError("time and signal differ in length")
    found = []
    for i in range(1, len(time)):
        t0, t1, v0, v1 = time[i - 1], time[i], signal[i - 1], signal[i]
        if not t1 > t0:
            raise MeasureError(f"time does not increase at row {i}")
        if v0 < level <= v1 or v0 >= level > v1:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def value_at(time, signal, at):
    """signal at time at, linearly interpolated."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    for i in range(1, len(time)):
        if time[i] >= at:
            t0, t1 = time[i - 1], time[i]
            return signal[i - 1] + (signal[i] - signal[i - 1]) * (at - t0) / (t1 - t0)
    raise MeasureError(f"{at:.4g} s not reached")


def switching_points(time, control, output, level, name, asserted_below):
    """vctrl where an output switches as vctrl rises and as it falls, from one slow sweep up and down.

    low is asserted below its threshold and high above it; an output that switches the wrong way, more than once
    each way (chatter) or not at all fails."""
    points = {}
    for at, direction in crossings(time, output, level):
        before = value_at(time, control, max(time[0], at - DIRECTION_SPAN_S))
        after = value_at(time, control, min(time[-1], at + DIRECTION_SPAN_S))
        control_rising = after > before
        asserting = direction > 0
        if asserting != (control_rising != asserted_below):
            way = "rises" if control_rising else "falls"
            edge = "asserted" if asserting else "released"
            raise MeasureError(f"{name} is {edge} while vctrl {way}, at {value_at(time, control, at):.4f} V")
        key = f"{name}_rise_v" if control_rising else f"{name}_fall_v"
        if key in points:
            raise MeasureError(f"{name} switches more than once while vctrl {'rises' if control_rising else 'falls'}")
        points[key] = value_at(time, control, at)
    for key in (f"{name}_rise_v", f"{name}_fall_v"):
        if key not in points:
            raise MeasureError(f"{name} never switches while vctrl {'rises' if key.endswith('rise_v') else 'falls'}")
    return points


def hysteresis_mv(points):
    """The smaller hysteresis of the two comparators; the point reached rising sits above the falling one."""
    return 1e3 * min(points["low_rise_v"] - points["low_fall_v"], points["high_rise_v"] - points["high_fall_v"])


def threshold_error_mv(points, nominal=NOMINAL_V):
    """Largest distance of any switching point from its comparator's nominal threshold."""
    errors = [abs(value - nominal[key.split("_")[0]]) for key, value in points.items()]
    if len(errors) != 4:
        raise MeasureError(f"{len(errors)} switching points, four expected")
    return 1e3 * max(errors)


def step_delay(time, control, output, level, start, stop, threshold, output_rising):
    """Time from vctrl passing its switching point after start to the output's mid-level crossing, before stop."""
    passed = [at for at, _ in crossings(time, control, threshold) if start <= at <= stop]
    if not passed:
        raise MeasureError(f"vctrl does not pass {threshold:.4f} V between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    wanted = 1 if output_rising else -1
    switched = [at for at, direction in crossings(time, output, level)
                if start <= at <= stop and direction == wanted]
    if len(switched) != 1:
        raise MeasureError(f"{len(switched)} output edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us, "
                           "one expected")
    if switched[0] < passed[0]:
        raise MeasureError(f"the output switches {(passed[0] - switched[0]) * 1e9:.1f} ns before vctrl passes "
                           f"{threshold:.4f} V")
    return switched[0] - passed[0]


# deck
def pwl(points):
    return " ".join(f"{t:.6g} {v:.4f}" for t, v in points)


def sweep_source():
    start = SWEEP_START_US * 1e-6
    peak = start + SWEEP_US * 1e-6
    return pwl([(0, SWEEP_FROM_V), (start, SWEEP_FROM_V), (peak, SWEEP_TO_V), (peak + SWEEP_US * 1e-6, SWEEP_FROM_V)])


def step_source():
    points = [(0, STEPS[0][1])]
    for start_us, low, high in STEPS:
        start = start_us * 1e-6
        points += [(start, low), (start + STEP_EDGE_NS * 1e-9, high)]
    return pwl(points)


def bench_deck(corner, table):
    stop = (SWEEP_START_US + 2 * SWEEP_US) * 1e-6
    return f"""window comparator at {corner.name}
{regulator.blocks(corner, "xldo vdd 0 en vbg ib_ldo vreg ldo")}
{regulator.vco_stand_in()}
vsup vdd 0 {corner.vdd}
iload vreg 0 {VREG_LOAD_MA}m

* slow sweep into the filter, supplies through ammeters
vsweep sweep 0 pwl({sweep_source()})
rsweep sweep vcp {SWEEP_SOURCE_OHM}
xlpf 0 vcp vctrl lpf
cvaractor vctrl 0 {VARACTOR_PF}p
vmeter_vdd vdd vdd_window 0
vmeter_vreg vreg vreg_window 0
xwindow vdd_window 0 vreg_window vctrl en low high window
cload_low low 0 {LOAD_FF}f
cload_high high 0 {LOAD_FF}f

* steps to the control window's ends
vstep step 0 pwl({step_source()})
rstep step vcp_step {STEP_SOURCE_OHM}
xlpf_step 0 vcp_step vctrl_step lpf
cvaractor_step vctrl_step 0 {VARACTOR_PF}p
xstep vdd 0 vreg vctrl_step en step_low step_high window
cload_step_low step_low 0 {LOAD_FF}f
cload_step_high step_high 0 {LOAD_FF}f

* powered down
vmeter_off_vdd vdd vdd_off 0
vmeter_off_vreg vreg vreg_off 0
xoff vdd_off 0 vreg_off vctrl_step 0 off_low off_high window
cload_off_low off_low 0 {LOAD_FF}f
cload_off_high off_high 0 {LOAD_FF}f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:.6g} 0 {MAX_STEP_NS}n
let supply_ua = (i(vmeter_vdd) + i(vmeter_vreg)) * 1e6
let off_ua = (i(vmeter_off_vdd) + i(vmeter_off_vreg)) * 1e6
wrdata {table} {' '.join(COLUMNS[1:])}
.endc
.end
"""


def input_deck(corner):
    points = "".join(f"ac lin 1 {f:g} {f:g}\n" for f in INPUT_HZ)
    values = "".join(f"let input_ff_{i} = abs(imag(ac{i + 1}.i(vin)))/(2*pi*{f:g})*1e15\n"
                     f"echo \"input_ff_{i} = $&input_ff_{i}\"\n" for i, f in enumerate(INPUT_HZ))
    return f"""window comparator input at {corner.name}
{corner.includes(top=False)}
vsup vdd 0 {corner.vdd}
vreg vreg 0 {corner.vreg}
ven en 0 {corner.vdd}
vin vctrl 0 dc {INPUT_BIAS_V} ac 1
xwindow vdd 0 vreg vctrl en low high window
cload_low low 0 {LOAD_FF}f
cload_high high 0 {LOAD_FF}f
.control
set num_threads=1
{points}{values}.endc
.end
"""


def ripple_deck(corner, table):
    """Each comparator on a slow ramp through its thresholds, with the tank's second harmonic added to vctrl."""
    lines = [f"window comparator under the tank's second harmonic at {corner.name}", corner.includes(top=False),
             f"vsup vdd 0 {corner.vdd}", f"vreg vreg 0 {corner.vreg}", f"ven en 0 {corner.vdd}"]
    for name, nominal in NOMINAL_V.items():
        middle = nominal * corner.vreg / VREG_NOMINAL_V
        low, high = middle - RIPPLE_SPAN_V / 2, middle + RIPPLE_SPAN_V / 2
        lines += [f"vramp_{name} ramp_{name} 0 pwl(0 {low:.4f} {RIPPLE_RAMP_US}u {high:.4f} "
                  f"{2 * RIPPLE_RAMP_US}u {low:.4f})",
                  f"vtank_{name} vctrl_{name} ramp_{name} sin(0 {RIPPLE_PP_V / 2} {RIPPLE_HZ:g})",
                  f"x{name} vdd 0 vreg vctrl_{name} en low_{name} high_{name} window",
                  f"cload_low_{name} low_{name} 0 {LOAD_FF}f", f"cload_high_{name} high_{name} 0 {LOAD_FF}f",
                  f"x{name}_clean vdd 0 vreg ramp_{name} en clean_low_{name} clean_high_{name} window",
                  f"cload_clean_low_{name} clean_low_{name} 0 {LOAD_FF}f",
                  f"cload_clean_high_{name} clean_high_{name} 0 {LOAD_FF}f"]
    step = 1 / (RIPPLE_POINTS * RIPPLE_HZ)
    lines.append(f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {RIPPLE_OUTPUT_NS}n {2 * RIPPLE_RAMP_US}u 0 {step:.3g}
let pair_ripple = v(xlow.vsense) - v(xlow_clean.vsense)
meas tran ripple_at_pair pp pair_ripple from={RIPPLE_RAMP_US - 0.1}u to={RIPPLE_RAMP_US}u
let ripple_at_pair_mv = ripple_at_pair * 1e3
echo "ripple_at_pair_mv = $&ripple_at_pair_mv"
linearize {' '.join(RIPPLE_COLUMNS[1:])}
wrdata {table} {' '.join(RIPPLE_COLUMNS[1:])}
.endc
.end
""")
    return "\n".join(lines)


def ripple_points(table, vdd):
    """Switching points of each comparator against its ramp; chatter or a wrong edge fails as in the sweep."""
    data = measure.read_table(table, RIPPLE_COLUMNS)
    points = {}
    shifts = []
    for name in NOMINAL_V:
        ramp = data[f"v(ramp_{name})"]
        found = switching_points(data["time"], ramp, data[f"v({name}_{name})"], vdd / 2, name,
                                 asserted_below=name == "low")
        clean = switching_points(data["time"], ramp, data[f"v(clean_{name}_{name})"], vdd / 2, name,
                                 asserted_below=name == "low")
        points.update({f"ripple_{key}": value for key, value in found.items()})
        shifts += [abs(found[key] - clean[key]) for key in found]
    points["ripple_shift_max_mv"] = 1e3 * max(shifts)
    return points


def judge(table, vdd):
    data = measure.read_table(table, COLUMNS)
    time = data["time"]
    level = vdd / 2
    report = {}
    report.update(switching_points(time, data["v(vctrl)"], data["v(low)"], level, "low", asserted_below=True))
    report.update(switching_points(time, data["v(vctrl)"], data["v(high)"], level, "high", asserted_below=False))
    points = dict(report)
    report["hysteresis_min_mv"] = hysteresis_mv(points)
    report["threshold_error_max_mv"] = threshold_error_mv(points)

    delays = []
    for name, index in DELAY_STEPS:
        start_us, before, after = STEPS[index]
        rising = after > before
        threshold = points[f"{name}_rise_v"] if rising else points[f"{name}_fall_v"]
        asserting = rising != (name == "low")
        start = start_us * 1e-6
        delay = step_delay(time, data["v(vctrl_step)"], data[f"v(step_{name})"], level, start,
                           start + STEP_SETTLE_US * 1e-6, threshold, asserting)
        report[f"{name}_{'assert' if asserting else 'release'}_ns"] = delay * 1e9
        delays.append(delay)
    report["delay_max_ns"] = max(delays) * 1e9

    sweep = (SWEEP_START_US * 1e-6, (SWEEP_START_US + 2 * SWEEP_US) * 1e-6)
    report["current_ua"] = measure.mean_over(time, data["supply_ua"], *sweep)
    report["disabled_ua"] = measure.mean_over(time, data["off_ua"], *sweep)
    report["disabled_output_max_v"] = max(max(data["v(off_low)"]), max(data["v(off_high)"]))
    report["vreg_v"] = measure.mean_over(time, data["v(vreg)"], *sweep)
    return report


def run(corner):
    workdir = Path(corner.workdir)
    deck = workdir / "window.sp"
    table = workdir / "window.txt"
    table.unlink(missing_ok=True)
    deck.write_text(bench_deck(corner, table.name))
    run_ngspice(deck, deck.with_suffix(".log"))
    report = judge(table, corner.vdd)

    deck = workdir / "window_input.sp"
    deck.write_text(input_deck(corner))
    found = figures(run_ngspice(deck, deck.with_suffix(".log")))
    names = [f"input_ff_{i}" for i in range(len(INPUT_HZ))]
    for f, value in zip(INPUT_HZ, need(found, names, deck)):
        report[f"input_ff_{f / 1e6:g}mhz"] = value
    return report


def mismatch_corner(corner, seed):
    """The corner with the kit's mismatch switched on and a fixed seed, in a run folder of its own."""
    text = Path(corner.header).read_text()
    text, found = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    if found != 1:
        raise SimulationError(f"{corner.header}: no single mismatch switch")
    text = re.sub(r"^\.option seed=.*$", "", text, flags=re.M) + f".option seed={seed}\n"
    folder = Path(corner.workdir) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return Corner(corner.name, header, corner.cells, folder, corner.vdd, corner.vreg, corner.fref, corner.temp)


def run_mismatch(corner, samples):
    report = {}
    errors, hysteresis = [], []
    for seed in range(1, samples + 1):
        sample = mismatch_corner(corner, seed)
        deck = Path(sample.workdir) / "window.sp"
        table = Path(sample.workdir) / "window.txt"
        table.unlink(missing_ok=True)
        deck.write_text(bench_deck(sample, table.name))
        run_ngspice(deck, deck.with_suffix(".log"))
        found = judge(table, sample.vdd)
        for key in ("low_rise_v", "low_fall_v", "high_rise_v", "high_fall_v"):
            report[f"seed{seed}_{key}"] = found[key]
        errors.append(found["threshold_error_max_mv"])
        hysteresis.append(found["hysteresis_min_mv"])
    report["mismatch_threshold_error_max_mv"] = max(errors)
    report["mismatch_hysteresis_min_mv"] = min(hysteresis)
    return report


def run_ripple(corner):
    workdir = Path(corner.workdir)
    deck = workdir / "window_ripple.sp"
    table = workdir / "window_ripple.txt"
    table.unlink(missing_ok=True)
    deck.write_text(ripple_deck(corner, table.name))
    found = figures(run_ngspice(deck, deck.with_suffix(".log")))
    report = ripple_points(table, corner.vdd)
    report["ripple_at_pair_mv"] = need(found, ["ripple_at_pair_mv"], deck)[0]
    return report


def main(argv=None):
    def options(parser):
        parser.add_argument("--ripple", action="store_true",
                            help="also run both comparators under the tank's second harmonic, outside signoff")
        parser.add_argument("--mismatch", type=int, default=0, metavar="SAMPLES",
                            help="also sweep this many mismatch samples with seeds 1 to SAMPLES (outside signoff)")

    corner, args = corner_from_arguments(__doc__, argv, options)
    try:
        report = run(corner)
        if args.ripple:
            report.update(run_ripple(corner))
        if args.mismatch:
            report.update(run_mismatch(corner, args.mismatch))
    except (SimulationError, MeasureError) as error:
        print(f"window.py: {error}", file=sys.stderr)
        return 1
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
