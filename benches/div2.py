#!/usr/bin/env python3
"""Highest tank frequency that tankbuf and the first div2 divide by two, driven from the tank's own swing."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import ROOT, SimulationError, corner_from_arguments, print_figures, run_ngspice  # noqa: E402

# least differential peak over the sixteen codes, rounded down to 10 mV, schematic with the 5.0 mA tail; osc
# bench's amplitude_min_v at each corner (1.0615, 0.9599, 1.1237, 1.1923, 0.8258 V)
TANK_PEAK_V = {"tt": 1.06, "ss": 0.95, "ff": 1.12, "sc": 1.19, "fh": 0.82}
# the coil's loaded 265 Ohm, split between the two sides
SOURCE_OHM = 132.5
LOAD_FF = 150
NEXT_STAGES = ("div8", "clkbuf")
DIV8_PORTS = ["vreg", "vss", "clk", "clk_retime", "out"]

LOW_GHZ, HIGH_GHZ = 2.0, 6.0
STEPS = 6
SETTLE_NS = 4
CYCLES = 24
POINTS_PER_CYCLE = 50
# a period within a quarter input cycle of its expected length; a missed or extra edge is a whole cycle off
PERIOD_TOLERANCE = 0.25
SWING_LOW, SWING_HIGH = 0.2, 0.8
COLUMNS = ["time", "v(clk)", "v(half)", "v(quarter)"]


# measurement
def swing_edges(time, signal, low, high):
    """Rising crossings of the mid level by a signal that came from below low and goes on above high."""
    if len(time) != len(signal):
        raise MeasureError("time and signal differ in length")
    if not low < high:
        raise MeasureError(f"swing levels {low} and {high} are not in order")
    middle = 0.5 * (low + high)
    edges = []
    armed = False
    crossing = None
    for i in range(1, len(time)):
        t0, t1, v0, v1 = time[i - 1], time[i], signal[i - 1], signal[i]
        if not t1 > t0:
            raise MeasureError(f"time does not increase at row {i}")
        if not (math.isfinite(v0) and math.isfinite(v1)):
            raise MeasureError(f"a value is not a number at row {i}")
        if v0 <= low:
            armed, crossing = True, None
        if armed and v0 < middle <= v1:
            crossing = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
        if armed and crossing is not None and v1 >= high:
            edges.append(crossing)
            armed, crossing = False, None
    return edges


def period_fault(edges, expected, tolerance, start, stop, name):
    """Why a train of edges is not one edge each expected interval, within tolerance, over start to stop."""
    inside = [t for t in edges if start <= t <= stop]
    if not inside:
        return f"no full-swing {name} edge in the window"
    gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
    for earlier, gap in zip(inside, gaps):
        if abs(gap - expected) > tolerance:
            return f"{name} period {gap * 1e12:.0f} ps at {earlier * 1e9:.3f} ns, expected {expected * 1e12:.0f} ps"
    if inside[0] - start > expected + tolerance or stop - inside[-1] > expected + tolerance:
        return f"{name} edges stop short of the window"
    return None


def division_fault(time, clock, half, quarter, frequency, supply, start, cycles):
    """Why the buffered clock does not rise every input cycle, half every second one and quarter, the next
    divider's output, every fourth one; None where all three do."""
    if not (frequency > 0 and supply > 0 and cycles >= 4):
        raise MeasureError(f"no window to judge ({cycles} cycles at {frequency} Hz, {supply} V)")
    period = 1 / frequency
    stop = start + cycles * period
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    low, high = SWING_LOW * supply, SWING_HIGH * supply
    tolerance = PERIOD_TOLERANCE * period
    fault = period_fault(swing_edges(time, clock, low, high), period, tolerance, start, stop, "clk")
    if fault:
        return fault
    fault = period_fault(swing_edges(time, half, low, high), 2 * period, tolerance, start, stop, "half")
    if fault:
        return fault
    return period_fault(swing_edges(time, quarter, low, high), 4 * period, tolerance, start, stop, "quarter")


def bisect(passes, low, high, steps):
    """Highest passing frequency by a fixed number of halvings from low up to high; zero if low fails."""
    trials = [(low, passes(low))]
    if not trials[0][1]:
        return 0.0, trials
    for _ in range(steps):
        middle = 0.5 * (low + high)
        result = passes(middle)
        trials.append((middle, result))
        if result:
            low = middle
        else:
            high = middle
    return low, trials


# deck
def subcircuit_ports(path, name):
    """Ports of .subckt name in a netlist file, or None where it is not defined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field for field in fields[2:] if "=" not in field]
    return None


def next_stage_includes(cells):
    """div8 and clkbuf from their schematic netlists, where the cell netlist does not hold them already."""
    includes = []
    for name in NEXT_STAGES:
        path = Path(cells)
        if subcircuit_ports(path, name) is None:
            path = ROOT / "build" / "xschem" / f"{name}.spice"
            if not path.is_file():
                raise SimulationError(f"{path} is not built; run make netlists")
            includes.append(f".include {path}")
        if name == "div8" and subcircuit_ports(path, name) != DIV8_PORTS:
            raise SimulationError(f"div8 in {path} has ports {subcircuit_ports(path, name)}, "
                                  f"the bench needs {' '.join(DIV8_PORTS)}")
    return includes


def bench_deck(corner, frequency, swing, table):
    step = 1 / (POINTS_PER_CYCLE * frequency)
    stop = SETTLE_NS * 1e-9 + (CYCLES + 1) / frequency
    lines = [f"div2 at {frequency / 1e9:.4f} GHz, {corner.name}", corner.includes(top=False)]
    lines += next_stage_includes(corner.cells)
    lines.append(f"""
vsupply vreg 0 {{vreg}}

* tank at its least swing, each side half the differential peak; ac coupled, so mid-rail
vtank_p tank_p 0 sin({{vreg/2}} {swing / 2:.4f} {frequency:.6g} 0 0 0)
vtank_n tank_n 0 sin({{vreg/2}} {swing / 2:.4f} {frequency:.6g} 0 0 180)
rtank_p tank_p inp {SOURCE_OHM}
rtank_n tank_n inn {SOURCE_OHM}

xtankbuf vreg 0 inp inn clk tankbuf
xdiv2 vreg 0 clk half div2

* next stages of the first div2
xnext vreg 0 half quarter div2
xclkbuf vreg 0 half clk1g28 clkbuf
cload clk1g28 0 {LOAD_FF}f
xdiv8 vreg 0 quarter half fb div8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {table} {' '.join(COLUMNS[1:])}
.endc
.end
""")
    return "\n".join(lines)


def trial(corner, frequency, swing, number):
    """One run at frequency; the division fault found, or None."""
    workdir = Path(corner.workdir)
    deck = workdir / f"div2_{number}.sp"
    table = workdir / f"div2_{number}.txt"
    table.unlink(missing_ok=True)
    deck.write_text(bench_deck(corner, frequency, swing, table.name))
    run_ngspice(deck, deck.with_suffix(".log"))
    return judge(table, frequency, corner.vreg)


def judge(table, frequency, supply):
    """The division fault in a run's table, or None."""
    data = measure.read_table(table, COLUMNS)
    return division_fault(data["time"], data["v(clk)"], data["v(half)"], data["v(quarter)"], frequency, supply,
                          SETTLE_NS * 1e-9, CYCLES)


def run(corner):
    if corner.name not in TANK_PEAK_V:
        raise SimulationError(f"no tank swing recorded for corner {corner.name}")
    swing = TANK_PEAK_V[corner.name]
    faults = {}

    def passes(ghz):
        fault = trial(corner, ghz * 1e9, swing, len(faults))
        faults[ghz] = fault
        print(f"{ghz:.4f} GHz: {fault or 'divides'}")
        return fault is None

    fmax, _ = bisect(passes, LOW_GHZ, HIGH_GHZ, STEPS)
    if fmax == 0.0:
        print(f"div2 does not divide at {LOW_GHZ} GHz, the bottom of the search", file=sys.stderr)
    return {"fmax_ghz": fmax, "tank_peak_v": swing, "runs": len(faults)}


def main(argv=None):
    corner, _ = corner_from_arguments(__doc__, argv)
    try:
        report = run(corner)
    except (SimulationError, MeasureError) as error:
        print(f"div2.py: {error}", file=sys.stderr)
        return 1
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
