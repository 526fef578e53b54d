#!/usr/bin/env python3
"""Regulator figures for the datasheet at every corner, from the regulator bench's own decks."""
import argparse
import csv
import math
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import regulator  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import Corner, SimulationError, figures, need  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sc", "fh")
LOADS_MA = (0, 12)
FULL_LOAD_MA = LOADS_MA[-1]
SPOT_NOISE_HZ = {"100khz": 100e3, "1mhz": 1e6}
NOISE_BAND = (10e3, 40e6)
LINE_RANGE_V = (1.71, 1.89)
SWEEP_BOTTOM_V = 1.2
SWEEP_STEP_V = 0.005
DROPOUT_BAND = 0.01
COMMAND = "make regulator-characterisation"
CSV_PATH = ROOT / "doc" / "data" / "regulator.csv"
CURVE = "rejection_curve.txt"
FIELDS = ["name", "corner", "value", "unit", "source", "run"]

# the ldo with its own supply and output currents brought out through zero-volt sources
LDO_SENSED = """xldo vdd_ldo 0 en vbg ib_ldo vreg_ldo ldo
vldo_in vdd vdd_ldo 0
vldo_out vreg_ldo vreg 0"""


# measurements

def value_at(xs, ys, at):
    """ys linearly interpolated at at; xs in either order, with no repeats."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("the two lists differ in length or hold fewer than two points")
    points = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x1 == x0:
            raise MeasureError(f"the sweep repeats {x0:.6g}")
        if x0 <= at <= x1:
            return y0 + (at - x0) * (y1 - y0) / (x1 - x0)
    raise MeasureError(f"{at:.6g} lies outside the sweep {points[0][0]:.6g} to {points[-1][0]:.6g}")


def line_regulation(supplies, outputs, low, high):
    """Change of the output per unit change of the supply from low to high."""
    if high <= low:
        raise MeasureError("the supply range is empty")
    return (value_at(supplies, outputs, high) - value_at(supplies, outputs, low)) / (high - low)


def dropout(supplies, outputs, reference, band):
    """Lowest supply from which the output stays within band (a fraction) of reference up to the top of the sweep."""
    if len(supplies) != len(outputs) or len(supplies) < 2:
        raise MeasureError("supply and output differ in length or hold fewer than two points")
    limit = band * abs(reference)
    points = sorted(zip(supplies, outputs), reverse=True)
    if abs(points[0][1] - reference) > limit:
        raise MeasureError(f"the output is already outside {100 * band:g} % at the top of the sweep")
    for (high, inside), (low, outside) in zip(points, points[1:]):
        if high == low:
            raise MeasureError(f"the sweep repeats {high:.6g}")
        if abs(outside - reference) > limit:
            edge = reference - limit if outside < reference else reference + limit
            return low + (edge - outside) * (high - low) / (inside - outside)
    raise MeasureError(f"the output stays within {100 * band:g} % down to the bottom of the sweep")


def power_integral(start, stop, power, slope):
    """Integral of power * (f / start) ** slope from start to stop."""
    if abs(slope + 1) < 1e-9:
        return power * start * math.log(stop / start)
    return power * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)


def integrated_noise(freqs, density, low, high):
    """RMS from low to high of a noise density per root hertz, each interval taken as a power law."""
    if len(freqs) != len(density) or len(freqs) < 2:
        raise MeasureError("frequency and density differ in length or hold fewer than two points")
    if any(not math.isfinite(value) or value <= 0 for value in density):
        raise MeasureError("a noise density is zero, negative or not a number")
    if any(f1 <= f0 for f0, f1 in zip(freqs, freqs[1:])):
        raise MeasureError("frequency does not increase")
    if not freqs[0] <= low < high <= freqs[-1]:
        raise MeasureError(f"{low:.3g} to {high:.3g} Hz is not inside the sweep {freqs[0]:.3g} to {freqs[-1]:.3g} Hz")
    total = 0.0
    for f0, f1, s0, s1 in zip(freqs, freqs[1:], density, density[1:]):
        start, stop = max(f0, low), min(f1, high)
        if start >= stop:
            continue
        slope = 2 * math.log(s1 / s0) / math.log(f1 / f0)
        total += power_integral(start, stop, s0 ** 2 * (start / f0) ** slope, slope)
    return math.sqrt(total)


# runs

def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    return regulator.run_deck(folder, name, text), relative(folder / f"{name}.sp")


def rejection_at(bench_corner, folder, load):
    """The regulator bench's rejection and noise deck with its load set to load mA."""
    text = regulator.rejection_deck(bench_corner, folder)
    line = re.compile(rf"^iload vreg 0 {regulator.REJECTION_LOAD_MA}m$", re.M)
    if len(line.findall(text)) != 1:
        raise SimulationError("the rejection deck has no single load line to set")
    text = line.sub(f"iload vreg 0 {load}m", text)
    return text.replace(f"at {regulator.REJECTION_LOAD_MA} ma", f"at {load} ma", 1)


def supply_deck(bench_corner, folder):
    sweep = folder / "supply_sweep.txt"
    top = max(LINE_RANGE_V[1], bench_corner.vdd)
    return f"""regulator over load and supply, with the ldo's own currents
{regulator.blocks(bench_corner, LDO_SENSED)}
{regulator.vco_stand_in()}
vsup vdd 0 {bench_corner.vdd}
iload vreg 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let quiescent = (i(vldo_in) - i(vldo_out))*1e6
echo "vreg_0ma_v = $&v(vreg)"
echo "quiescent_0ma_ua = $&quiescent"
alter iload dc={FULL_LOAD_MA}m
op
let quiescent = (i(vldo_in) - i(vldo_out))*1e6
echo "vreg_{FULL_LOAD_MA}ma_v = $&v(vreg)"
echo "quiescent_{FULL_LOAD_MA}ma_ua = $&quiescent"
dc vsup {top} {SWEEP_BOTTOM_V} -{SWEEP_STEP_V}
wrdata {sweep} v(vreg)
.endc
.end
"""


def supply_figures(bench_corner, folder):
    log, deck = run_deck(folder, "supply", supply_deck(bench_corner, folder))
    full = f"{FULL_LOAD_MA}ma"
    names = ["vreg_0ma_v", f"vreg_{full}_v", "quiescent_0ma_ua", f"quiescent_{full}_ua"]
    vreg_0ma, vreg_full, quiescent_0ma, quiescent_full = need(figures(log), names, "supply run")
    sweep = measure.read_table(folder / "supply_sweep.txt", ["v-sweep", "v(vreg)"])
    supplies, outputs = sweep["v-sweep"], sweep["v(vreg)"]
    reference = value_at(supplies, outputs, bench_corner.vdd)
    lowest = dropout(supplies, outputs, reference, DROPOUT_BAND)
    return [("vreg_0ma", vreg_0ma, "V", deck),
            (f"vreg_{full}", vreg_full, "V", deck),
            ("load_regulation", 1e3 * (vreg_full - vreg_0ma), "mV", deck),
            (f"line_regulation_{full}", 1e3 * line_regulation(supplies, outputs, *LINE_RANGE_V), "mV/V", deck),
            (f"dropout_vdd_{full}", lowest, "V", deck),
            (f"dropout_headroom_{full}", 1e3 * (lowest - value_at(supplies, outputs, lowest)), "mV", deck),
            ("quiescent_0ma", quiescent_0ma, "uA", deck),
            (f"quiescent_{full}", quiescent_full, "uA", deck)]


def rejection_figures(bench_corner, folder, load):
    """Rejection and output noise at one load, and the rejection curve for the plot."""
    folder = folder / f"load_{load}ma"
    folder.mkdir(parents=True, exist_ok=True)
    log, deck = run_deck(folder, "rejection", rejection_at(bench_corner, folder, load))
    (pass_vds,) = need(figures(log), ["pass_vds_v"], "rejection run")
    report = regulator.rejection(folder)
    rows = [(f"rejection_min_{load}ma", report["rejection_min_db"], "dB", deck)]
    rows += [(f"rejection_{point}mhz_{load}ma", report[f"rejection_{point}mhz_db"], "dB", deck)
             for point in regulator.REJECTION_POINTS_MHZ]
    noise = measure.read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    freqs, density = noise["frequency"], noise["onoise_spectrum"]
    rows += [(f"noise_{name}_{load}ma", 1e9 * regulator.interpolate_log(freqs, density, at), "nV/rtHz", deck)
             for name, at in SPOT_NOISE_HZ.items()]
    rows.append((f"noise_10khz_40mhz_{load}ma", 1e6 * integrated_noise(freqs, density, *NOISE_BAND), "uV rms", deck))
    rows.append((f"pass_vds_trough_{load}ma", 1e3 * pass_vds, "mV", deck))
    ac_freqs, values = regulator.read_complex(folder / "rejection.txt", ["vreg"])
    return rows, ac_freqs, regulator.rejection_db(ac_freqs, values["vreg"])


def margin_figures(bench_corner, folder):
    _, deck = run_deck(folder, "margin", regulator.margin_deck(bench_corner, folder))
    report = regulator.margins(folder)
    rows = []
    for load in regulator.MARGIN_LOADS_MA:
        rows.append((f"phase_margin_{load}ma", report[f"pm_{load}ma_deg"], "deg", deck))
        rows.append((f"crossover_{load}ma", report[f"crossing_{load}ma_mhz"], "MHz", deck))
    rows.append(("phase_margin_min", report["pm_min_deg"], "deg", deck))
    return rows


def start_figures(bench_corner, folder):
    _, deck = run_deck(folder, "start", regulator.start_deck(bench_corner, folder))
    report = regulator.start(folder)
    return [("start_settle", report["start_settle_ns"], "ns", deck),
            ("start_droop", 1e3 * (report["vreg_v"] - report["vreg_start_min_v"]), "mV", deck),
            ("start_vreg_final", report["vreg_v"], "V", deck)]


def write_curve(path, freqs, curves):
    lines = ["frequency " + " ".join(f"rejection_{load}ma_db" for load in curves)]
    if any(list(curve_freqs) != list(freqs) for curve_freqs, _ in curves.values()):
        raise MeasureError("the rejection sweeps at the two loads differ in frequency")
    for i, f in enumerate(freqs):
        lines.append(f"{f:.6e} " + " ".join(f"{values[i]:.4f}" for _, values in curves.values()))
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    """Frequency and {load in mA: rejection in dB} from a table that write_curve wrote."""
    try:
        header = Path(path).read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    loads = [re.fullmatch(r"rejection_(\d+)ma_db", column) for column in header[1:]]
    if header[:1] != ["frequency"] or not loads or not all(loads):
        raise MeasureError(f"{path}: not a rejection curve ({' '.join(header)})")
    data = measure.read_table(path, header)
    return data["frequency"], {int(load.group(1)): data[load.group(0)] for load in loads}


def characterise(name, workdir):
    """Every figure of one corner as (name, value, unit, deck) rows; the rejection curve goes to the run folder."""
    # a table that ngspice fails to rewrite would otherwise be read from the last run
    shutil.rmtree(workdir, ignore_errors=True)
    bench_corner = Corner.outside_signoff(name, workdir)
    folder = bench_corner.workdir
    rows = supply_figures(bench_corner, folder)
    curves = {}
    for load in LOADS_MA:
        found, freqs, curve = rejection_figures(bench_corner, folder, load)
        rows += found
        curves[load] = (freqs, curve)
    write_curve(folder / CURVE, curves[LOADS_MA[0]][0], curves)
    rows += margin_figures(bench_corner, folder)
    rows += start_figures(bench_corner, folder)
    return rows


def write_csv(path, results):
    """results maps each corner to its rows; every row gets its corner and the schematic as its source."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {COMMAND} (benches/regulator_char.py); do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for corner, rows in results.items():
            for name, value, unit, deck in rows:
                if not math.isfinite(value):
                    raise MeasureError(f"{corner} {name} is not a number")
                writer.writerow([name, corner, f"{value:.6g}", unit, "schematic", deck])


def read_csv(path):
    """{(name, corner): (value, unit, source, run)} from a file that write_csv wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or not lines[0].startswith("# generated by"):
        raise MeasureError(f"{path}: no line saying how it was generated")
    reader = csv.reader(lines[1:])
    if next(reader, None) != FIELDS:
        raise MeasureError(f"{path}: the columns are not {', '.join(FIELDS)}")
    found = {}
    for number, row in enumerate(reader, start=3):
        if len(row) != len(FIELDS):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(FIELDS)}")
        name, corner, value, unit, source, run = row
        try:
            found[name, corner] = (float(value), unit, source, run)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def run_corner(name):
    try:
        return name, characterise(name, ROOT / "build" / "run" / f"regchar_{name}"), None
    except (SimulationError, MeasureError) as error:
        return name, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="corners at once, one thread each")
    parser.add_argument("--csv", default=str(CSV_PATH), help="table of figures to write")
    args = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(run_corner, args.corners))

    results, failed = {}, False
    for name, rows, error in outcomes:
        if error:
            print(f"== {name}: failed, {error}", file=sys.stderr)
            failed = True
            continue
        results[name] = rows
        print(f"== {name}")
        for figure, value, unit, _ in rows:
            print(f"{figure} = {value:.6g} {unit}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu = {used.ru_utime + used.ru_stime:.0f} s")
    if failed:
        print("regulator characterisation failed; the table is left as it was", file=sys.stderr)
        return 1
    write_csv(args.csv, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
