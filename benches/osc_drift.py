#!/usr/bin/env python3
"""Frequency drift of the oscillator alone at the loop's lock point: the vco with tankbuf, both div2, div8, the
1.28 GHz clkbuf, outbuf, the fb shifter and the bias block on transistors, vctrl and VREG from ideal sources and
hold low as in lock, so that nothing outside the oscillator can move it. Prints the frequency and every candidate node's
mean in windows of whole cycles."""
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import NUMERICS, SimulationError, corner_from_arguments, print_figures, run_ngspice  # noqa: E402

# lock points of the whole transistor loop (loop bench, band counts and VREG of the regulator)
LOCK_POINTS = {
    "tt": dict(code=6, vctrl=0.78, vreg=1.4928),
    "ss": dict(code=2, vctrl=0.86, vreg=1.489),
}
FIRST_WINDOW_NS = 50
TABLE = "osc_drift.txt"
NODES = ["xvco.tgate", "ib_vco", "xvco.tail", "xvco.vbias", "xvco.vgp", "xvco.vgn", "xvco.net2",
         "xvco.net4", "xvco.net5", "xvco.net7", "xvco.net8", "xvco.net10", "xvco.net11", "xvco.net13",
         "xvco.net14", "xbias.ng", "xbias.pg", "xbias.st", "xtankbuf.gate", "xoutbuf.xp", "xoutbuf.xn"]
LABELS = {"xvco.net2": "coil centre tap", "xvco.net4": "bit 0 switch a", "xvco.net5": "bit 0 switch b",
          "xvco.net7": "bit 1 switch a", "xvco.net8": "bit 1 switch b", "xvco.net10": "bit 2 switch a",
          "xvco.net11": "bit 2 switch b", "xvco.net13": "bit 3 switch a", "xvco.net14": "bit 3 switch b"}
SUPPLIES = ["vreg_vco", "vreg_outbuf", "vreg_tankbuf", "vreg_div2a", "vreg_div2b", "vreg_div8", "vreg_clkbuf",
            "vreg_shift", "vvdd"]


def deck(corner, cells, point, stop_ns, max_step_ps, options, hold=0.0):
    vreg = point["vreg"]
    bits = [corner.vdd * ((point["code"] >> bit) & 1) for bit in range(4)]
    supplies = "".join(f"{name} {name} 0 {vreg}\n" for name in SUPPLIES[:-1])
    vectors = " ".join(COLUMNS[1:])
    return f"""oscillator drift at {corner.name}
.include {corner.header}
.include {cells}
{NUMERICS}
{options}

vvdd vdd 0 {corner.vdd}
xbias vdd 0 vdd ib_vco vdd vdd bias
vvctrl vctrl 0 {point['vctrl']}
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
vb3 b3 0 {bits[3]}
vhold hold 0 {hold}

* one VREG source a block, to read each block's current
{supplies}
xvco vreg_vco 0 vctrl b0 b1 b2 b3 ib_vco hold tankp tankn vco
xoutbuf vreg_outbuf 0 tankp tankn clk2g56_p clk2g56_n outbuf
xtankbuf vreg_tankbuf 0 tankp tankn clk_div tankbuf
xdiv2a vreg_div2a 0 clk_div clk_half div2
xdiv2b vreg_div2b 0 clk_half clk_quarter div2
xdiv8 vreg_div8 0 clk_quarter clk_half fb_reg div8
xclkbuf_1g28 vreg_clkbuf 0 clk_half clk1g28 clkbuf
xshift vreg_shift vdd 0 fb_reg fb_pfd lvlshift
xbuf_fb vdd 0 fb_pfd fb_ctrl clkbuf
cload_p clk2g56_p 0 150f
cload_n clk2g56_n 0 150f
cload_1g28 clk1g28 0 150f
cload_fb fb_ctrl 0 20f

* the loop bench's start: off bank switches at VREG, div8 cleared, a small unequal tank
.nodeset v(xvco.net4)={vreg} v(xvco.net5)={vreg} v(xvco.net6)={vreg} v(xvco.net10)={vreg} v(xvco.net11)={vreg}
+ v(xvco.net12)={vreg} v(xvco.net13)={vreg} v(xvco.net14)={vreg} v(xvco.net15)={vreg}
.ic v(xdiv8.half)=0 v(xdiv8.net4)={vreg} v(xdiv8.net2)={vreg} v(xdiv8.quarter)=0 v(xdiv8.net10)={vreg}
+ v(xdiv8.net8)={vreg} v(xdiv8.eighth)=0 v(xdiv8.net16)={vreg} v(xdiv8.net14)={vreg} v(xdiv8.retimed)=0
+ v(xdiv8.net22)={vreg} v(xdiv8.net20)={vreg} v(xdiv8.aligned)=0 v(xdiv8.net29)={vreg} v(xdiv8.net27)={vreg}
.ic v(tankp)=0.6378 v(tankn)=0.5378
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 2p {stop_ns}n 0 {max_step_ps}p
wrdata {TABLE} {vectors}
.endc
.end
"""


def force_tail_gate(cells_text):
    """The cell netlists with the vco's tail gate held at the diode's voltage by an ideal source."""
    head = cells_text.find(".subckt vco ")
    end = cells_text.find(".ends", head)
    if head < 0 or end < 0:
        raise SimulationError("no subcircuit vco in the cell netlists")
    return cells_text[:end] + "etail_gate tgate vss ib vss 1\n" + cells_text[end:]


# measurements
def cumulative_integral(time, signal):
    """Running trapezoidal integral of signal over time, starting at zero."""
    total = [0.0]
    for i in range(1, len(time)):
        total.append(total[-1] + 0.5 * (signal[i] + signal[i - 1]) * (time[i] - time[i - 1]))
    return total


def interpolate(time, values, at):
    """values at time `at`, linear between samples; at must lie inside the run."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def windows(time, tank, columns, first, width):
    """Consecutive windows of width from first to the end of the run: each window's frequency over its whole
    cycles of tank's rising zero crossings, and each column's mean over the same cycles."""
    edges = measure.rising_edges(time, tank, 0.0)
    integrals = {name: cumulative_integral(time, values) for name, values in columns.items()}
    found = []
    start = first
    # the last window may end on the run's last sample
    while start + width <= time[-1] + 1e-15:
        inside = [edge for edge in edges if start <= edge <= start + width]
        if len(inside) < 3:
            raise MeasureError(f"{len(inside)} rising crossings in the window from {start * 1e9:.0f} ns")
        span = inside[-1] - inside[0]
        row = {"start": start, "frequency": (len(inside) - 1) / span}
        for name, integral in integrals.items():
            row[name] = (interpolate(time, integral, inside[-1]) - interpolate(time, integral, inside[0])) / span
        found.append(row)
        start += width
    if len(found) < 2:
        raise MeasureError("fewer than two windows in the run")
    return found


def slope(points):
    """Least-squares slope of (x, y) points."""
    if len(points) < 2:
        raise MeasureError("a slope needs two points")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("a slope needs two different times")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def summary(rows):
    """Drift of the frequency in ppm/us over the first and the last half of the windows, and the total."""
    half = len(rows) // 2
    centre = [row["start"] + 0.5 * (rows[1]["start"] - rows[0]["start"]) for row in rows]
    last = rows[-1]["frequency"]
    early = slope([(t * 1e6, row["frequency"] / last * 1e6) for t, row in zip(centre[:half + 1], rows[:half + 1])])
    late = slope([(t * 1e6, row["frequency"] / last * 1e6) for t, row in zip(centre[half:], rows[half:])])
    return {"f_first_ghz": rows[0]["frequency"] / 1e9, "f_last_ghz": last / 1e9,
            "drift_early_ppm_per_us": early, "drift_late_ppm_per_us": late,
            "drift_total_ppm": (last - rows[0]["frequency"]) / rows[0]["frequency"] * 1e6}


COLUMNS = (["time", "v(tankp)", "v(tankn)"] + [f"v({node})" for node in NODES]
           + [f"i({name})" for name in SUPPLIES])


def report_table(rows):
    names = COLUMNS[3:]
    lines = ["window_ns f_ghz " + " ".join(names)]
    for row in rows:
        lines.append(f"{row['start'] * 1e9:.0f} {row['frequency'] / 1e9:.7f} "
                     + " ".join(f"{row[name]:.7g}" for name in names))
    return "\n".join(lines) + "\n"


def run(corner, stop_ns, width_ns, max_step_ps, reltol, tail_gate_ideal, hold_high=False):
    point = LOCK_POINTS.get(corner.name)
    if point is None:
        raise SimulationError(f"no lock point of the loop known at {corner.name}")
    workdir = Path(corner.workdir)
    cells = workdir / "osc_drift_cells.spice"
    text = Path(corner.cells).read_text()
    cells.write_text(force_tail_gate(text) if tail_gate_ideal else text)
    options = f".option reltol={reltol}" if reltol else ""
    path = workdir / "osc_drift.sp"
    path.write_text(deck(corner, cells, point, stop_ns, max_step_ps, options, corner.vdd if hold_high else 0.0))
    before = cpu_seconds()
    run_ngspice(path, path.with_suffix(".log"))
    cpu = cpu_seconds() - before

    data = measure.read_table(workdir / TABLE, COLUMNS)
    tank = [p - n for p, n in zip(data["v(tankp)"], data["v(tankn)"])]
    rows = windows(data["time"], tank, {name: data[name] for name in COLUMNS[3:]},
                   FIRST_WINDOW_NS * 1e-9, width_ns * 1e-9)
    (workdir / "osc_drift_windows.txt").write_text(report_table(rows))
    figures = summary(rows)
    figures["tail_gate_offset_first_mv"] = (rows[0]["v(xvco.tgate)"] - rows[0]["v(ib_vco)"]) * 1e3
    figures["tail_gate_offset_last_mv"] = (rows[-1]["v(xvco.tgate)"] - rows[-1]["v(ib_vco)"]) * 1e3
    figures["cpu_s"] = cpu
    return rows, figures


def print_windows(rows):
    print("window_ns  f_ghz")
    for row in rows:
        print(f"{row['start'] * 1e9:9.0f}  {row['frequency'] / 1e9:.7f}")
    print("node or supply, mean of the first and the last window (mV, uA)")
    for name in COLUMNS[3:]:
        scale = 1e6 if name.startswith("i(") else 1e3
        label = LABELS.get(name[2:-1], "")
        print(f"  {name:18s} {rows[0][name] * scale:12.4f} {rows[-1][name] * scale:12.4f} "
              f"{(rows[-1][name] - rows[0][name]) * scale:+10.4f}  {label}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def options(parser):
    parser.add_argument("--stop-ns", type=float, default=2000)
    parser.add_argument("--window-ns", type=float, default=100)
    parser.add_argument("--max-step-ps", type=float, default=7.8)
    parser.add_argument("--reltol", type=float, help="ngspice's reltol (its default 1e-3 when not given)")
    parser.add_argument("--tail-gate-ideal", action="store_true", help="hold tgate at ib by an ideal source")
    parser.add_argument("--hold-high", action="store_true", help="hold high, so that M23 shorts R1")


def main(argv=None):
    try:
        corner, args = corner_from_arguments(__doc__, argv, options)
        rows, figures = run(corner, args.stop_ns, args.window_ns, args.max_step_ps, args.reltol,
                            args.tail_gate_ideal, args.hold_high)
    except (SimulationError, MeasureError) as error:
        print(f"osc_drift.py: {error}", file=sys.stderr)
        return 1
    print_windows(rows)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
