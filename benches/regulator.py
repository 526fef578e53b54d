#!/usr/bin/env python3
"""Regulator bench: bandgap, bias and ldo on transistors, with the oscillator and its dividers for the start."""
import cmath
import math
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import (SimulationError, corner_from_arguments, figures, need, print_figures, run_ngspice,  # noqa: E402
                   subckt)

RIPPLE_TROUGH_V = 0.015
REJECTION_LOAD_MA = 12
REJECTION_BAND = (1e6, 20e6)
REJECTION_POINTS_MHZ = (1, 2, 5, 10, 20)
MARGIN_LOADS_MA = (0, 2, 6, 12)
NOISE_BAND = (100e3, 20e6)
SETTLE_BAND = 0.01
START_RUN_NS = 800
FINAL_WINDOW_NS = 150
START_STEP_PS = 20
STEP_LOADS_MA = ((0, 1), (11, 12))
STEP_RUN_NS = 3000
STEP_AT_NS = 500
STEP_EDGE_NS = 20
BAND_CODE = 8
VCTRL_V = 0.85
LOAD_FF = 150
KICK_V = 0.15
OSCILLATOR = "xosc"


# measurements

def interpolate_log(freqs, values, at):
    """Value at frequency at, linear in log frequency between the two samples around it."""
    if len(freqs) != len(values) or len(freqs) < 2:
        raise MeasureError("frequency and value lists differ in length or hold fewer than two points")
    if not freqs[0] <= at <= freqs[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep {freqs[0]:.3g} to {freqs[-1]:.3g} Hz")
    for i in range(1, len(freqs)):
        if freqs[i] <= freqs[i - 1]:
            raise MeasureError(f"frequency does not increase at point {i}")
        if freqs[i] >= at:
            span = math.log(freqs[i] / freqs[i - 1])
            share = math.log(at / freqs[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise MeasureError(f"{at:.3g} Hz not reached")


def rejection_db(freqs, ripple):
    """Rejection in dB for each complex VREG ripple per volt of VDD ripple."""
    if any(abs(value) == 0 or not cmath.isfinite(value) for value in ripple):
        raise MeasureError("a ripple value is zero or not a number")
    return [-20 * math.log10(abs(value)) for value in ripple]


def worst_in_band(freqs, values, low, high):
    """Least value between low and high, the band's ends included by interpolation."""
    inside = [value for f, value in zip(freqs, values) if low < f < high]
    ends = [interpolate_log(freqs, values, low), interpolate_log(freqs, values, high)]
    return min(inside + ends)


def loop_gain(voltage_ratio, probe_current):
    """Middlebrook's loop gain from the two injections at one break.

    voltage_ratio is v(drive)/v(load) with the voltage source injecting, probe_current the current that flows
    through the zero-volt probe into the driving side while 1 A is injected at the load side."""
    if len(voltage_ratio) != len(probe_current):
        raise MeasureError("the two injections differ in length")
    gains = []
    for ratio, current in zip(voltage_ratio, probe_current):
        if current == 1:
            raise MeasureError("no current reaches the load side of the break")
        t_voltage = -ratio
        t_current = current / (1 - current)
        denominator = t_voltage + t_current + 2
        if denominator == 0:
            raise MeasureError("the injections give no loop gain")
        gains.append((t_voltage * t_current - 1) / denominator)
    return gains


def unwrapped_phase_deg(values):
    phases, offset, last = [], 0.0, None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            while phase + offset - last > 180:
                offset -= 360
            while phase + offset - last < -180:
                offset += 360
        last = phase + offset
        phases.append(last)
    return phases


def phase_margin(freqs, gains):
    """Least phase margin over every downward unity crossing, and the crossing frequency that gives it."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise MeasureError("frequency and gain lists differ in length or hold fewer than two points")
    if any(not cmath.isfinite(gain) or gain == 0 for gain in gains):
        raise MeasureError("a loop gain is zero or not a number")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"loop gain {abs(gains[0]):.3g} at {freqs[0]:.3g} Hz, no crossing to find")
    magnitude = [20 * math.log10(abs(gain)) for gain in gains]
    phase = unwrapped_phase_deg(gains)
    phase = [p - 360 * round(phase[0] / 360) for p in phase]
    crossings = []
    for i in range(1, len(freqs)):
        if magnitude[i - 1] > 0 >= magnitude[i]:
            share = magnitude[i - 1] / (magnitude[i - 1] - magnitude[i])
            crossing = freqs[i - 1] * (freqs[i] / freqs[i - 1]) ** share
            at = phase[i - 1] + share * (phase[i] - phase[i - 1])
            crossings.append((180 + at, crossing))
    if not crossings:
        raise MeasureError("the loop gain never falls through unity")
    return min(crossings)


def settle_time(time, signal, start, band, final_window):
    """Time after start until signal stays within band (a fraction) of its mean over the last final_window."""
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("time and signal differ in length or hold fewer than two points")
    if time[-1] - final_window <= start:
        raise MeasureError("the final window starts before the event")
    final = measure.mean_over(time, signal, time[-1] - final_window, time[-1])
    limit = band * abs(final)
    last_out = None
    for t, value in zip(time, signal):
        if t >= start and abs(value - final) > limit:
            last_out = t
    if last_out is None:
        return 0.0, final
    if last_out >= time[-1] - final_window:
        raise MeasureError(f"still outside {100 * band:g} % at {last_out * 1e9:.0f} ns, in the final window")
    return last_out - start, final


def ring_pct(time, signal, step_at, stop):
    """Overshoot past the final value after the first dip of a load step, as a share of that dip."""
    if len(time) != len(signal):
        raise MeasureError("time and signal differ in length")
    window = [(t, v) for t, v in zip(time, signal) if step_at <= t <= stop]
    if len(window) < 3:
        raise MeasureError("too few samples after the step")
    final = measure.mean_over(time, signal, stop - 0.1 * (stop - step_at), stop)
    low_index = min(range(len(window)), key=lambda i: window[i][1])
    dip = final - window[low_index][1]
    if dip <= 0:
        raise MeasureError("the step gives no dip")
    rebound = max(v for _, v in window[low_index:]) - final
    return 100 * max(rebound, 0.0) / dip


def read_complex(path, names):
    """Frequency and complex vectors from a table of NAME_re and NAME_im columns."""
    columns = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = measure.read_table(path, columns)
    values = {name: [complex(re_, im_) for re_, im_ in zip(data[f"{name}_re"], data[f"{name}_im"])]
              for name in names}
    return data["frequency"], values


# netlists

def broken_ldo(text):
    """The ldo with its pass device's gate cut from the amplifier, both ends brought out as ports."""
    body = re.sub(r"\n\+", " ", subckt(text, "ldo"))
    lines = body.splitlines()
    head = lines[0].split()
    supplies = head[2:]
    if "vdd" not in supplies or "vreg" not in supplies:
        raise SimulationError("the ldo has no vdd or vreg port")
    passes = [i for i, line in enumerate(lines)
              if line.split()[:1] and line.split()[0][0].lower() == "x" and len(line.split()) > 5
              and "pfet" in line.split()[5] and line.split()[1] == "vreg" and line.split()[3] == "vdd"]
    if len(passes) != 1:
        raise SimulationError(f"{len(passes)} pass devices from vdd to vreg in the ldo, one expected")
    tokens = lines[passes[0]].split()
    gate = tokens[2]
    tokens[2] = "gate_load"
    lines[passes[0]] = " ".join(tokens)
    lines[0] = " ".join([".subckt", "ldo_broken"] + supplies + ["gate_drive", "gate_load"])
    renamed = []
    for i, line in enumerate(lines[1:], start=1):
        if i == passes[0] or line.startswith("*") or line.lower().startswith(".ends"):
            renamed.append(line)
            continue
        fields = line.split()
        head_fields, rest = fields, []
        for j, field in enumerate(fields):
            if "=" in field:
                head_fields, rest = fields[:j], fields[j:]
                break
        renamed.append(" ".join([gate_drive_name(field, gate) for field in head_fields] + rest))
    return "\n".join([lines[0]] + renamed) + "\n"


def gate_drive_name(field, gate):
    return "gate_drive" if field == gate else field


# decks

def blocks(bench_corner, ldo_instance):
    return f"""{bench_corner.includes()}
xbg vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco ib_ldo ib_cp bias
{ldo_instance}
* the pump's bias output into a diode as its amplifier presents
xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 m=1
ven en 0 {bench_corner.vdd}"""


def vco_stand_in():
    return "xdvco ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 m=1"


def margin_deck(bench_corner, folder):
    broken = folder / "ldo_broken.spice"
    broken.write_text(broken_ldo(Path(bench_corner.cells).read_text()))
    text = [f"""regulator loop gain at the pass gate, Middlebrook's double injection
{blocks(bench_corner, "xldo vdd 0 en vbg ib_ldo vreg gate_drive gate_load ldo_broken")}
.include {broken}
{vco_stand_in()}
vsup vdd 0 {bench_corner.vdd}
iload vreg 0 0
vinj gate_load gate_drive dc 0 ac 0
iinj 0 gate_load dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""]
    for index, load in enumerate(MARGIN_LOADS_MA):
        table = folder / f"margin_{load}ma.txt"
        voltage_plot = f"ac{2 * index + 1}"
        current_plot = f"ac{2 * index + 2}"
        text.append(f"""alter iload dc={load}m
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1k 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let ratio = {voltage_plot}.v(gate_drive)/{voltage_plot}.v(gate_load)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
let probe_re = real({current_plot}.i(vinj))
let probe_im = imag({current_plot}.i(vinj))
wrdata {table} ratio_re ratio_im probe_re probe_im
""")
    text.append(".endc\n.end\n")
    return "".join(text)


def rejection_deck(bench_corner, folder):
    table = folder / "rejection.txt"
    noise = folder / "noise.txt"
    trough = bench_corner.vdd - RIPPLE_TROUGH_V
    return f"""regulator rejection and noise at {REJECTION_LOAD_MA} ma in the ripple trough
{blocks(bench_corner, "xldo vdd 0 en vbg ib_ldo vreg ldo")}
{vco_stand_in()}
vsup vdd 0 dc {trough:.4f} ac 1
iload vreg 0 {REJECTION_LOAD_MA}m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "vreg_trough_v = $&v(vreg)"
let vdd_ma = -i(vsup)*1e3
echo "vdd_ma = $&vdd_ma"
let headroom = v(vdd) - v(vreg)
echo "pass_vds_v = $&headroom"
ac dec 40 100k 100meg
let vreg_re = real(v(vreg))
let vreg_im = imag(v(vreg))
wrdata {table} vreg_re vreg_im
noise v(vreg) vsup dec 20 10k 100meg
setplot noise1
wrdata {noise} onoise_spectrum
.endc
.end
"""


def dc_deck(bench_corner):
    return f"""regulator output over load at the corner's supply
{blocks(bench_corner, "xldo vdd 0 en vbg ib_ldo vreg ldo")}
{vco_stand_in()}
vsup vdd 0 {bench_corner.vdd}
iload vreg 0 0
.control
set num_threads=1
op
echo "vreg_0ma_v = $&v(vreg)"
alter iload dc={REJECTION_LOAD_MA}m
op
echo "vreg_12ma_v = $&v(vreg)"
.endc
.end
"""


def step_deck(bench_corner, folder):
    runs = []
    for index, (low, high) in enumerate(STEP_LOADS_MA):
        table = folder / f"step_{index}.txt"
        start, end = STEP_AT_NS, STEP_AT_NS + STEP_EDGE_NS
        runs.append(f"""alter @iload[pwl] = [ 0 {low}m {start}n {low}m {end}n {high}m ]
tran 1n {STEP_RUN_NS}n
wrdata {table} v(vreg)
""")
    return f"""regulator load steps
{blocks(bench_corner, "xldo vdd 0 en vbg ib_ldo vreg ldo")}
{vco_stand_in()}
vsup vdd 0 {bench_corner.vdd}
iload vreg 0 pwl(0 0 1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{"".join(runs)}.endc
.end
"""


def start_deck(bench_corner, folder):
    """The oscillator starts from its operating point with a tank kick, as in the loop bench's counts. The
    dividers' clock is only guided low for the operating point, because holding it there with .ic stalled the
    first time step at tt."""
    table = folder / "start.txt"
    vdd = bench_corner.vdd
    bands = "".join(f"vband{i} band{i} 0 {vdd if (BAND_CODE >> i) & 1 else 0}\n" for i in range(4))
    tank = f"{OSCILLATOR}.tankp"
    return f"""regulator through the oscillator's start
{blocks(bench_corner, "xldo vdd 0 en vbg ib_ldo vreg ldo")}
vsup vdd 0 {vdd}
{bands}vctrl vctrl 0 {VCTRL_V}
vhold hold 0 {vdd}
{OSCILLATOR} vreg 0 vctrl band0 band1 band2 band3 ib_vco hold clk2g56_p clk2g56_n clk1g28 fb_reg pll_osc
cload_p clk2g56_p 0 {LOAD_FF}f
cload_n clk2g56_n 0 {LOAD_FF}f
cload_1g28 clk1g28 0 {LOAD_FF}f
xshift vreg vdd 0 fb_reg fb_pfd lvlshift
cload_fb fb_pfd 0 {LOAD_FF}f
.ic v({tank})={0.75 + KICK_V} v({OSCILLATOR}.tankn)={0.75 - KICK_V}
.nodeset v({OSCILLATOR}.clk_div)=0
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vreg) i(vsup)
tran 2p {START_RUN_NS}n 0 {START_STEP_PS}p
let vdd_ma = -i(vsup)*1e3
wrdata {table} v(vreg) vdd_ma
.endc
.end
"""


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run_ngspice(deck, deck.with_suffix(".log"))


# bench

def margins(folder):
    worst = None
    report = {}
    for load in MARGIN_LOADS_MA:
        data = measure.read_table(folder / f"margin_{load}ma.txt",
                                  ["frequency", "ratio_re", "ratio_im", "probe_re", "probe_im"])
        ratio = [complex(a, b) for a, b in zip(data["ratio_re"], data["ratio_im"])]
        probe = [complex(a, b) for a, b in zip(data["probe_re"], data["probe_im"])]
        pm, crossing = phase_margin(data["frequency"], loop_gain(ratio, probe))
        report[f"pm_{load}ma_deg"] = pm
        report[f"crossing_{load}ma_mhz"] = crossing / 1e6
        worst = pm if worst is None else min(worst, pm)
    report["pm_min_deg"] = worst
    return report


def rejection(folder):
    freqs, values = read_complex(folder / "rejection.txt", ["vreg"])
    db = rejection_db(freqs, values["vreg"])
    report = {"rejection_min_db": worst_in_band(freqs, db, *REJECTION_BAND)}
    for point in REJECTION_POINTS_MHZ:
        report[f"rejection_{point}mhz_db"] = interpolate_log(freqs, db, point * 1e6)
    noise = measure.read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    band = [value for f, value in zip(noise["frequency"], noise["onoise_spectrum"])
            if NOISE_BAND[0] <= f <= NOISE_BAND[1]]
    if not band:
        raise MeasureError("no noise point above 100 kHz")
    report["noise_max_nv_rthz"] = max(band) * 1e9
    return report


def start(folder):
    data = measure.read_table(folder / "start.txt", ["time", "v(vreg)", "vdd_ma"])
    settle, final = settle_time(data["time"], data["v(vreg)"], 0.0, SETTLE_BAND, FINAL_WINDOW_NS * 1e-9)
    end = data["time"][-1]
    return {"start_settle_ns": settle * 1e9, "vreg_v": final,
            "vreg_start_min_v": min(data["v(vreg)"]),
            "vdd_ma": measure.mean_over(data["time"], data["vdd_ma"], end - FINAL_WINDOW_NS * 1e-9, end)}


def steps(folder):
    worst = 0.0
    for index, _ in enumerate(STEP_LOADS_MA):
        data = measure.read_table(folder / f"step_{index}.txt", ["time", "v(vreg)"])
        worst = max(worst, ring_pct(data["time"], data["v(vreg)"], STEP_AT_NS * 1e-9, STEP_RUN_NS * 1e-9))
    return {"step_ring_max_pct": worst}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_figures(bench_corner, folder):
    report = {}
    found = figures(run_deck(folder, "dc", dc_deck(bench_corner)))
    report.update(zip(["vreg_0ma_v", "vreg_12ma_v"], need(found, ["vreg_0ma_v", "vreg_12ma_v"], "dc run")))
    found = figures(run_deck(folder, "rejection", rejection_deck(bench_corner, folder)))
    report.update(zip(["vreg_trough_v", "pass_vds_v"], need(found, ["vreg_trough_v", "pass_vds_v"], "rejection run")))
    report.update(rejection(folder))
    run_deck(folder, "margin", margin_deck(bench_corner, folder))
    report.update(margins(folder))
    run_deck(folder, "step", step_deck(bench_corner, folder))
    report.update(steps(folder))
    return report


def start_figures(bench_corner, folder):
    run_deck(folder, "start", start_deck(bench_corner, folder))
    return start(folder)


# the oscillator's start takes nearly all of the CPU, so it runs as a bench of its own, and the fault on the
# regulator's loop reruns only the rest
PARTS = {"loop": loop_figures, "start": start_figures}


def run(bench_corner, part="loop"):
    folder = Path(bench_corner.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = cpu_seconds()
    report = PARTS[part](bench_corner, folder)
    report["cpu_s"] = cpu_seconds() - cpu_start
    return report


def main(argv=None):
    def part(parser):
        parser.add_argument("part", nargs="?", choices=tuple(PARTS), default="loop",
                            help="loop: dc, rejection, noise, margins and load steps; start: the oscillator's start")

    bench_corner, args = corner_from_arguments("Regulator rejection, loop margin and load steps, or its start", argv,
                                               part)
    try:
        report = run(bench_corner, args.part)
    except (SimulationError, MeasureError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
