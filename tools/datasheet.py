#!/usr/bin/env python3
"""Writes the datasheet from the last sign-off runs, the regulator's characterisation and the netlists."""
import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sc", "fh")
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"\{\{([a-z_]+)(?::([A-Za-z0-9_]+))?\}\}")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")

# sources of the benches that run no transistor, and of figures that mix the model with the transistors
BENCH_SOURCES = {"model": "model fitted to the schematic", "logic": "model with the design values",
                 "reset": "RTL in Icarus", "flow": "gate-level netlist"}
FIGURE_SOURCES = {"model.jitter_rms_ps": "estimate from the schematic's device noise",
                  "loop.model_error_pct": "{netlist} against the model",
                  "supply.jitter_pp_ps": "{netlist} through the model's loop response"}

# footprints of the kit's Magic device generators without guard rings, in um
MOS_FINGER_PITCH = 0.34
MOS_END = 0.24
MOS_HEIGHT_EXTRA = 0.94
RESISTOR_SPACING = 0.48
RESISTOR_HEADS = 4.16
MIM_PITCH_EXTRA = (3.06, 2.8)
PNP_SIDE = {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 6.70, "sky130_fd_pr__pnp_05v5_W0p68L0p68": 3.98}


class DatasheetError(Exception):
    pass


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    text = f"{value:.4g}"
    return f"{value:.2e}" if "e" in text else text


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header) or any(cell == "" for cell in row):
            raise DatasheetError(f"table row {row} has an empty or missing cell")
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return "\n".join(lines)


def read_figures(path):
    """Every 'name = number' line of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: {match[1]} is not a number ({match[2]})") from None
            if not math.isfinite(figures[match[1]]):
                raise DatasheetError(f"{path}: {match[1]} is {match[2]}")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} has no figure {name}")
    return figures[name]


# configurations

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool
    locked: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}{unit}"
        return f"at most {number(self.maximum)}{unit}"


@dataclass
class Config:
    name: str
    rows: list
    corners: dict
    benches: dict
    layouts: dict


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def make_row(entry, locked, corners):
    if "name" not in entry or "figure" not in entry:
        raise DatasheetError(f"a [[spec]] row lacks its name or figure: {entry}")
    if "min" not in entry and "max" not in entry:
        raise DatasheetError(f"row {entry['name']} has no limit")
    # mismatch samples are run at the typical corner alone
    corners = entry.get("corners", ["tt"] if entry.get("samples") else corners)
    return Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", entry["name"]),
               entry.get("min"), entry.get("max"), tuple(corners),
               bool(entry.get("stretch", False)), locked)


def read_config(path):
    """Rows of a configuration: those of its locked limits first, then its own."""
    path = Path(path)
    data = load_toml(path)
    limits = load_toml(path.parent.parent / data["include"]) if "include" in data else {}
    corners = {entry["name"]: entry for entry in limits.get("corner", []) + data.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{path} names no corner")

    # every column must be a corner of the run, or rows without their own corners would read as not required
    if sorted(corners) != sorted(CORNERS):
        raise DatasheetError(f"{path} names the corners {', '.join(corners)}, and the datasheet gives "
                             f"{', '.join(CORNERS)}")
    rows = [make_row(entry, True, list(corners)) for entry in limits.get("spec", [])]
    rows += [make_row(entry, False, list(corners)) for entry in data.get("spec", [])]
    layouts = {cell["name"]: cell["layout"] for cell in data.get("cell", []) if cell.get("layout")}
    library = data.get("library", {})
    if library.get("layout"):
        layouts.update({cell: library["layout"].format(cell=cell) for cell in library.get("cells", [])})
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    return Config(data.get("name", path.stem), rows, corners, benches, layouts)


# sign-off runs

@dataclass
class Run:
    name: str
    folder: Path
    verdict: str
    version: str
    not_run: list
    items: dict
    stretch: dict
    figures: dict
    extracted: list
    checks: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)


def read_run(folder, config):
    folder = Path(folder) / config.name
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: signoff run has not been made on {config.name}")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"].get("spec", {"items": [], "notes": []})
        items = {item["name"]: item for item in spec["items"]}
        notes = spec["notes"]
        run = Run(config.name, folder, report["verdict"], report["version"], list(report["not_run"]), items, {},
                  report["figures"], [])
        inputs = report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a sign-off report ({error})") from None
    for note in notes:
        match = re.match(r"stretch row (\S+), ([^:]+):", note)
        if match:
            run.stretch[match[1]] = match[2]
    run.extracted = [cell for cell, layout in config.layouts.items() if layout in inputs]
    run.checks = report["checks"]
    if "spec" not in run.not_run:
        run.values = read_values(folder / "spec" / "values.csv", config)
    return run


def read_values(path, config):
    """Values of each row as (corner, where, value, netlist)."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            corner = line["where"].split(" ")[0].rstrip(",")
            if corner not in config.corners:
                raise DatasheetError(f"{path}: row {line['row']} is at an unknown corner ({line['where']})")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} has no number ({line['value']})") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {line['row']} is {line['value']}")
            values.setdefault(line["row"], []).append((corner, line["where"], value, line["netlist"]))
    return values


class Pending:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        self.entries = []
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                key, *reason = line.split(None, 1)
                self.entries.append((key, reason[0].strip() if reason else ""))

    def reason(self, config, row):
        for key, reason in self.entries:
            parts = key.split(":")
            if len(parts) >= 2 and fnmatch.fnmatch(config, parts[0]) and parts[1] == "spec" and (
                    len(parts) == 2 or fnmatch.fnmatch(row, parts[2])):
                return reason
        return ""

    def own(self):
        return [(key, reason) for key, reason in self.entries if ":" not in key]


def row_status(row, run, pending):
    """(status, reason) of a row in a run."""
    reason = pending.reason(run.name, row.name)
    if "spec" in run.not_run:
        return "not run", reason
    measured = bool(run.values.get(row.name))
    if row.stretch:
        said = run.stretch.get(row.name)
        if said is None:
            return "not run", reason
        word = said.split(" on the ")[0]
        if word not in ("met", "missed", "not measured"):
            raise DatasheetError(f"{run.name}: stretch row {row.name} is '{said}'")
        return f"stretch, {word}", ""
    item = run.items.get(row.name)
    if item is None:
        return "not run", reason
    if item.get("status") == "pass":
        return "met", ""
    # a run that did not finish under a pending row leaves the row open, not measured
    if item.get("status") == "error" and item.get("pending"):
        return "not measured, pending", item["pending"]
    if item.get("status") != "fail":
        raise DatasheetError(f"{run.name}: row {row.name} has status {item.get('status')}")
    # the pending list's own text is the newer where the list was edited after the run
    reason = reason or item.get("pending")
    if reason:
        return ("missed, pending" if measured else "pending"), reason
    if item.get("may_stand"):
        return "missed, out of reach", item.get("text", "")
    return ("missed" if measured else "not measured"), item.get("text", "")


def source_of(run, config, bench, netlist, figure=""):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist == "layout":
        words = "extracted layout"
    else:
        extracted = [cell for cell in config.benches.get(bench, {}).get("cell", []) if cell in run.extracted]
        words = "schematic" + (f", {' and '.join(extracted)} extracted" if extracted else "")
    return FIGURE_SOURCES.get(figure, "{netlist}").format(netlist=words)


def outside(row, value):
    return (row.minimum is not None and value < row.minimum) or (row.maximum is not None and value > row.maximum)


def corner_cell(row, values, corner):
    if corner not in row.corners:
        return "not required"
    found = [(where, value) for at, where, value, _ in values if at == corner]
    if not found:
        return "no figure"
    text = span([value for _, value in found])
    samples = re.search(r"(3sigma|sigma|mean) of (\d+) samples", found[0][0])
    text += f" ({samples[1].replace('3sigma', '3 sigma')}, {samples[2]} samples)" if samples else ""
    return text + (", missed" if any(outside(row, value) for _, value in found) else "")


def row_table(rows, run, config, pending, title_run):
    lines, open_rows = [], []
    for row in rows:
        values = run.values.get(row.name, [])
        status, reason = row_status(row, run, pending)
        netlists = sorted({netlist for *_, netlist in values})
        source = source_of(run, config, row.bench, netlists[0] if netlists else "", row.figure) if values \
            else "no figure"
        cells = [corner_cell(row, values, corner) if values or corner not in row.corners else status
                 for corner in CORNERS]
        lines.append([f"{row.about} (`{row.name}`)", row.limit, *cells, source, f"{row.bench} ({title_run})", status])
        if status != "met" and not row.stretch:
            open_rows.append([f"`{row.name}`", status, reason or "no reason on the pending list"])
    return lines, open_rows


# block figures

def bench_ran(run, config, bench):
    return any(run.values.get(row.name) for row in config.rows if row.bench == bench)


def bench_judged_at(run, config, bench, corner):
    return any(at == corner for row in config.rows if row.bench == bench for at, *_ in run.values.get(row.name, []))


def command_figures(run, bench, corner):
    return read_figures(run.folder / "spec" / bench / corner / "command.log")


def deck_figures(run, bench, corner):
    """Figures of each run of a deck bench at one corner, mismatch samples left out."""
    folders = sorted(folder for folder in (run.folder / "spec" / bench).glob(f"{corner}_*")
                     if folder.is_dir() and "_sample_" not in folder.name)
    if not folders:
        raise DatasheetError(f"{run.folder / 'spec' / bench} holds no run at {corner}")
    return [read_figures(folder / "run.log") for folder in folders]


def one(name):
    return lambda figures, where: number(need(figures, name, where))


def between(low, high):
    return lambda figures, where: f"{number(need(figures, low, where))} to {number(need(figures, high, where))}"


def listed(*names):
    return lambda figures, where: ", ".join(number(need(figures, name, where)) for name in names)


def over_runs(name):
    return lambda runs, where: span([need(figures, name, where) for figures in runs])


def within_runs(name):
    return lambda runs, where: "within " + number(max(abs(need(figures, name, where)) for figures in runs))


BLOCK_FIGURES = (
    ("Oscillator gain over the codes at 0.85 V", "osc", "MHz/V", CORNERS,
     between("kvco_min_mhz_per_v", "kvco_max_mhz_per_v")),
    ("Least tuning either side of 0.85 V", "osc", "%", CORNERS, one("tune_min_pct")),
    ("Oscillator differential amplitude, least over the codes", "osc", "V", CORNERS, one("amplitude_min_v")),
    ("Frequency error of a count 60 ns after a start", "osc", "%", CORNERS, one("start_error_pct")),
    ("vctrl ripple at twice the oscillator frequency", "osc", "mV", CORNERS, one("vctrl_ripple_max_mv")),
    ("Pump current", "model", "uA", CORNERS, one("icp_ua")),
    ("Icp x R", "model", "V", CORNERS, one("icp_r_v")),
    ("Filter C1 as fitted", "model", "pF", CORNERS, one("c1_pf")),
    ("Control-node capacitance C3", "model", "pF", CORNERS, one("c3_pf")),
    ("Hold path voltage", "model", "V", CORNERS, one("vctrl_hold_v")),
    ("Oscillator pushing by VREG", "model", "MHz/V", CORNERS, one("pushing_mhz_per_v")),
    ("Detector reset delay over the control window", "pfdcp", "ps", CORNERS, over_runs("reset_delay_ps")),
    ("Pump mismatch over the control window", "pfdcp", "%", CORNERS, within_runs("pump_mismatch_pct")),
    ("Reference spur at vctrl 0.45 V, the lock point and 1.25 V", "spur", "dBc", ("ss",),
     listed("spur_low_dbc", "spur_lock_dbc", "spur_high_dbc")),
    ("Reference spur at twice the reference, worst over the control window", "spur", "dBc", ("ss",),
     one("spur_2fref_dbc")),
    ("Lock point of the spur bench", "spur", "V", ("ss",), one("vctrl_lock_v")),
    ("Detector paths' delay difference against VREG", "supply", "ps/V", CORNERS, one("vreg_difference_ps_per_v")),
    ("Detector paths' delay difference against VDD", "supply", "ps/V", CORNERS, one("vdd_difference_ps_per_v")),
    ("Supply jitter from pushing through the loop's high-pass", "supply", "ps", CORNERS, one("pushing_ps")),
    ("Supply jitter from the detector paths' VREG difference", "supply", "ps", CORNERS, one("vreg_path_ps")),
    ("Supply jitter from the detector paths' VDD difference", "supply", "ps", CORNERS, one("vdd_path_ps")),
    ("Supply jitter from the pump's coupling to VDD", "supply", "ps", CORNERS, one("pump_ps")),
    ("Final phase error of the settling run, oscillator and dividers behavioural", "loop", "ps", CORNERS,
     one("final_error_ps")),
    ("Phase error at the end of the 0.5 us transistor step run", "loop", "ps", CORNERS, one("step_final_error_ps")),
    ("Power from VDD in the transistor loop", "loop", "mW", CORNERS, one("power_mw")),
)

DECK_BENCHES = ("pfdcp",)
BLOCK_SOURCES = {"model": "schematic block runs, fitted by the model bench"}

JITTER_SOURCES = (("Bias", "bias_ps"), ("Pump and detector", "pump_detector_ps"), ("Regulator", "regulator_ps"),
                  ("Oscillator", "oscillator_ps"), ("Filter", "filter_ps"), ("Dividers", "dividers_ps"))


def block_table(run, config):
    rows = []
    for label, bench, unit, corners, reader in BLOCK_FIGURES:
        ran = bench_ran(run, config, bench)
        source = BLOCK_SOURCES.get(bench) or source_of(run, config, bench, "")
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("not measured")
            elif not ran:
                cells.append("bench not run")
            else:
                # a bench that failed at a corner leaves its rows without a value there, so only then is a
                # missing log or figure shown rather than raised
                try:
                    figures = deck_figures(run, bench, corner) if bench in DECK_BENCHES \
                        else command_figures(run, bench, corner)
                    cells.append(reader(figures, f"{bench} at {corner}"))
                except DatasheetError:
                    if bench_judged_at(run, config, bench, corner):
                        raise
                    cells.append("no figure")
        rows.append([label, unit, *cells, source if ran else "no figure", bench])
    return table(["Figure", "Unit", *CORNERS, "Source", "Bench"], rows)


def jitter_table(run, config):
    if not bench_ran(run, config, "model"):
        raise DatasheetError(f"{run.name}: the model bench did not run, so the jitter budget has no figures")
    figures = command_figures(run, "model", "tt")
    where = "model at tt"
    rows = [[label, number(need(figures, name, where))] for label, name in JITTER_SOURCES]
    rows.append(["In all, root sum of squares", number(need(figures, "jitter_rms_ps", where))])
    return table(["Source", "ps rms"], rows)


def phase_noise_text(run, config):
    if not bench_ran(run, config, "model"):
        raise DatasheetError(f"{run.name}: the model bench did not run, so the phase noise has no figure")
    noise = need(command_figures(run, "model", "tt"), "phase_noise_1mhz_dbc", "model at tt")
    return (f"The free-running phase noise of the oscillator and its bias at 1 MHz, from the same estimate, is "
            f"{number(noise)} dBc/Hz at the typical corner.")


# power

def power_table(run, config):
    for bench in ("loop", "model"):
        if not bench_ran(run, config, bench):
            raise DatasheetError(f"{run.name}: the {bench} bench did not run, so the power has no figures")
    loop = command_figures(run, "loop", "tt")
    model = command_figures(run, "model", "tt")
    vdd = float(config.corners["tt"]["vdd"])
    total = need(loop, "power_mw", "loop at tt")
    load = need(model, "vreg_load_a", "model at tt")
    vreg = float(config.corners["tt"]["params"]["vreg"])
    loads_mw = load * vreg * 1e3
    pass_mw = load * (vdd - vreg) * 1e3
    rest_mw = total - loads_mw - pass_mw
    if not 0 < rest_mw < total:
        raise DatasheetError(f"the VREG loads ({loads_mw:.2f} mW) and their pass device ({pass_mw:.2f} mW) "
                             f"do not fit in the loop's {total:.2f} mW")
    rows = [["Oscillator, outbuf, tankbuf, both div2, div8, 1.28 GHz clkbuf and the fb shifter's input, from VREG",
             number(load * 1e3), number(loads_mw), "model bench's oscillator run (schematic)"],
            ["Regulator's pass device, carrying the same current", number(load * 1e3), number(pass_mw),
             "the same run"],
            ["Bandgap, bias, regulator amplifier, refrx, pfd, cp, both shifters' 1.8 V side, the 80 MHz clkbuf and "
             "the window comparator",
             number(rest_mw / vdd), number(rest_mw), "loop bench less the lines above"],
            ["In all, from VDD", number(total / vdd), number(total), "loop bench, last 500 ns of the run"]]
    return table(["Part", "Current (mA)", "Power (mW)", "Run"], rows)


# area

def device_area(model, parameters):
    """Footprint in um2 of one kit device without its multiplier."""
    def size(name):
        if name not in parameters:
            raise DatasheetError(f"{model} has no {name}")
        try:
            return float(parameters[name])
        except ValueError:
            raise DatasheetError(f"{model}: {name} is not a number ({parameters[name]})") from None

    if "fet" in model:
        fingers = size("nf") if "nf" in parameters else 1.0
        return (fingers * (size("l") + MOS_FINGER_PITCH) + MOS_END) * (size("w") / fingers + MOS_HEIGHT_EXTRA)
    if "__res_" in model:
        return (size("w") + RESISTOR_SPACING) * (size("l") + RESISTOR_HEADS)
    if "__cap_mim" in model:
        return (size("w") + MIM_PITCH_EXTRA[0]) * (size("l") + MIM_PITCH_EXTRA[1])
    if model in PNP_SIDE:
        return PNP_SIDE[model] ** 2
    raise DatasheetError(f"no footprint is known for {model}")


def netlist_area(path):
    """(device area in um2, whether the cell holds passives) of one leaf netlist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make netlists")
    total, passives = 0.0, False
    for line in path.read_text().replace("\n+", " ").splitlines():
        match = re.match(r"^[Xx]\S*\s.*?\b(sky130_fd_pr__\w+)(.*)$", line)
        if not match:
            continue
        model, rest = match.groups()
        parameters = {key.lower(): value.strip("'") for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", rest)}
        count = parameters.get("m", parameters.get("mult", "1"))
        try:
            count = float(count)
        except ValueError:
            raise DatasheetError(f"{path}: {model} has the multiplier {count}") from None
        total += count * device_area(model, parameters)
        passives |= "__res_" in model or "__cap_mim" in model
    if total == 0:
        raise DatasheetError(f"{path} holds no kit device")
    return total, passives


def instance_counts(path, top="iglcgen"):
    """How many times each leaf is placed under top, through the levels of the hand-written netlist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    bodies, current = {}, None
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            bodies[current].append(words[-1])
    if top not in bodies:
        raise DatasheetError(f"{path} has no subcircuit {top}")
    counts = {}

    def walk(name, times):
        for child in bodies[name]:
            if child in bodies:
                walk(child, times)
            else:
                counts[child] = counts.get(child, 0) + times

    walk(top, 1)
    return counts


def synth_area(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make synth")
    match = re.search(r"Chip area for module '\\?pll_ctrl':\s*([0-9.]+)", path.read_text())
    if not match:
        raise DatasheetError(f"{path} gives no chip area for pll_ctrl")
    return float(match[1])


def synth_summary(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make synth")
    cells = {name: int(count) for count, name in
             re.findall(r"^\s*(\d+)\s+\S+\s+sky130_fd_sc_hd__(\w+)\s*$", path.read_text(), re.M)}
    if not cells:
        raise DatasheetError(f"{path} lists no sky130_fd_sc_hd cell")
    flops = sum(count for name, count in cells.items() if re.match(r"(s|e)?df", name))
    return (f"pll_ctrl maps to {number(sum(cells.values()))} cells of sky130_fd_sc_hd, {number(flops)} of them "
            f"flip-flops, with {number(synth_area(path))} um2 of cell area (`make synth`).")


def drawn_table(drawn_run):
    rows = []
    for cell in ("tankbuf", "div2"):
        where = drawn_run.folder / "report.json"
        figures = [drawn_run.figures.get(f"{cell}.{name}") for name in ("area_um2", "wiring_fF")]
        if None in figures:
            raise DatasheetError(f"{where} has no area or wiring capacitance of {cell}")
        checks = []
        for check in ("drc", "lvs"):
            item = next((item for item in drawn_run.checks.get(check, {}).get("items", []) if item["name"] == cell),
                        None)
            if item is None:
                raise DatasheetError(f"{where} has no {check} item for {cell}")
            checks.append(("passed, " if item["status"] == "pass" else "failed, ") + item["text"])
        rows.append([cell, number(figures[0]), number(figures[1]), *checks])
    return table(["Cell", "Area (um2)", "Wiring capacitance (fF)", "DRC", "LVS"], rows)


def area_table(drawn_run, netlists, top_netlist, synth_stat):
    counts = instance_counts(top_netlist)
    devices = {cell: netlist_area(Path(netlists) / f"{cell}.spice") for cell in counts}
    drawn = {}
    for cell in ("tankbuf", "div2"):
        key = f"{cell}.area_um2"
        if key not in drawn_run.figures:
            raise DatasheetError(f"{drawn_run.folder / 'report.json'} has no figure {key}")
        drawn[cell] = drawn_run.figures[key]
    # cells of transistors alone take div2's ratio of drawn to device area, cells with passives take tankbuf's
    ratio = {True: drawn["tankbuf"] / devices["tankbuf"][0], False: drawn["div2"] / devices["div2"][0]}
    rows, total = [], 0.0
    for cell in sorted(counts, key=lambda name: -devices[name][0] * counts[name]):
        area, passives = devices[cell]
        if cell in drawn:
            each, basis = drawn[cell], "drawn, signoff's figure"
        else:
            each = area * ratio[passives]
            basis = f"devices x {ratio[passives]:.2f}, as {'tankbuf' if passives else 'div2'}"
        total += each * counts[cell]
        rows.append([cell, str(counts[cell]), number(area), number(each), number(each * counts[cell]), basis])
    logic = synth_area(synth_stat)
    total += logic
    rows.append(["pll_ctrl", "1", "cells only", number(logic), number(logic), "Yosys cell area, not placed"])
    header = ["Block", "Instances", "Devices (um2)", "Each (um2)", "In all (um2)", "Basis"]
    return table(header, rows) + f"\n\nThe blocks take {number(total)} um2 in all, without the coil."


# regulator characterisation

REGULATOR_NAMES = (
    (r"vreg_(\d+)ma", "VREG at {0} mA"),
    (r"load_regulation", "Load regulation from 0 to 12 mA"),
    (r"line_regulation_(\d+)ma", "Line regulation at {0} mA"),
    (r"dropout_vdd_(\d+)ma", "Least VDD that keeps regulation at {0} mA"),
    (r"dropout_headroom_(\d+)ma", "Headroom at that VDD, {0} mA"),
    (r"quiescent_(\d+)ma", "Quiescent current at {0} mA"),
    (r"rejection_min_(\d+)ma", "Least rejection from 1 to 20 MHz at {0} mA"),
    (r"rejection_(\d+)mhz_(\d+)ma", "Rejection at {0} MHz, {1} mA"),
    (r"noise_10khz_40mhz_(\d+)ma", "Output noise from 10 kHz to 40 MHz at {0} mA"),
    (r"noise_(\w+?)_(\d+)ma", "Output noise at {0}, {1} mA"),
    (r"pass_vds_trough_(\d+)ma", "Pass device's drain to source voltage in the ripple trough at {0} mA"),
    (r"phase_margin_min", "Least loop phase margin"),
    (r"phase_margin_(\d+)ma", "Loop phase margin at {0} mA"),
    (r"crossover_(\d+)ma", "Loop crossover at {0} mA"),
    (r"start_settle", "VREG within 1 % after the oscillator starts"),
    (r"start_droop", "VREG droop at the oscillator's start"),
    (r"start_vreg_final", "VREG after the oscillator's start"),
)


def regulator_label(name):
    for pattern, words in REGULATOR_NAMES:
        match = re.fullmatch(pattern, name)
        if match:
            return words.format(*(part.replace("khz", " kHz").replace("mhz", " MHz") for part in match.groups()))
    return f"`{name}`"


def regulator_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the regulator's characterisation has not been made")
    columns = ["name", "corner", "value", "unit", "source", "run"]
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
            raise DatasheetError(f"{path}: needs the columns {', '.join(columns)}, has {reader.fieldnames}")
        for line in reader:
            if any(not (line[column] or "").strip() for column in ("name", "corner", "value", "source", "run")):
                raise DatasheetError(f"{path}: line {reader.line_num} has an empty cell")
            if line["corner"] not in CORNERS:
                raise DatasheetError(f"{path}: line {reader.line_num} is at an unknown corner ({line['corner']})")
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: line {reader.line_num} has no number ({line['value']})") from None
            entry = found.setdefault(line["name"], {"unit": line["unit"], "source": set(), "run": set()})
            entry[line["corner"]] = value
            entry["source"].add(line["source"])
            entry["run"].add(re.sub(rf"(?<![A-Za-z]){line['corner']}(?![A-Za-z])", "CORNER", line["run"]))
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    rows = []
    for name, entry in found.items():
        cells = [number(entry[corner]) if corner in entry else "not run" for corner in CORNERS]
        rows.append([regulator_label(name), entry["unit"] or "none", *cells, ", ".join(sorted(entry["source"])),
                     ", ".join(sorted(entry["run"]))])
    return table(["Figure", "Unit", *CORNERS, "Source", "Run"], rows)


# pins and logic constants

def spice_ports(path, name="iglcgen"):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} has no subcircuit {name}")
    return match[1].split()


def rtl_ports(path):
    text = Path(path).read_text()
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path} has no module header")
    ports = []
    for declaration in header[1].split("\n"):
        declaration = re.sub(r"//.*", "", declaration)
        declaration = re.sub(r"\b(input|output|inout|logic|wire)\b|\[[^\]]*\]", " ", declaration)
        ports += [word for word in re.split(r"[\s,]+", declaration) if word]
    return ports


def rtl_constants(path):
    """Localparams that are numbers, or sums and products of those before them."""
    constants = {}
    text = re.sub(r"//.*", "", Path(path).read_text())
    for body in re.findall(r"\blocalparam\b(.*?);", text, re.S):
        for name, value in re.findall(r"\b([A-Z][A-Z0-9_]*)\s*=\s*([^,]+)", body):
            words = []
            for word in re.findall(r"\d+'[bdh][0-9a-fA-F_]+|\w+|[-+*()]|\S", value):
                if "'" in word:
                    base = {"b": 2, "d": 10, "h": 16}[word.split("'")[1][0]]
                    words.append(str(int(word.split("'")[1][1:].replace("_", ""), base)))
                elif word in constants:
                    words.append(str(constants[word]))
                elif re.fullmatch(r"\d+|[-+*()]", word):
                    words.append(word)
                else:
                    break
            else:
                constants[name] = eval(" ".join(words), {"__builtins__": {}})
    return constants


def state_table(path):
    text = re.sub(r"//.*", "", Path(path).read_text())
    body = next((body for body in re.findall(r"\blocalparam\b(.*?);", text, re.S) if re.search(r"\bRESET\s*=", body)),
                None)
    if body is None:
        raise DatasheetError(f"{path} has no localparam of states with RESET among them")
    constants = rtl_constants(path)
    names = re.findall(r"\b([A-Z][A-Z0-9_]*)\s*=", body)
    return table(["State", "Name"], [[str(constants[name]), name] for name in names])


def pin_names(template, heading):
    """Pin names in the first column of the table under a heading of the template."""
    match = re.search(rf"^#+ {re.escape(heading)}\s*$(.*?)(?=^#)", template, re.S | re.M)
    if not match:
        raise DatasheetError(f"the template has no section '{heading}'")
    names = []
    for line in match[1].splitlines()[1:]:
        if line.startswith("|") and not line.startswith("|---"):
            first = line.split("|")[1]
            names += [re.sub(r"\[.*?\]", "", word.strip(" `")) for word in first.split(",")]
    return [name for name in names if name and name != "Pin"]


def check_pins(template, listed_heading, ports, where):
    named = pin_names(template, listed_heading)
    missing = [port for port in ports if port not in named]
    extra = [name for name in named if name not in ports]
    if missing or extra:
        raise DatasheetError(f"the pins under '{listed_heading}' differ from {where}: "
                             f"missing {missing or 'none'}, not ports {extra or 'none'}")


# rendering

@dataclass
class Sources:
    signoff: Path
    regulator: Path
    netlists: Path
    top_netlist: Path
    rtl: Path
    synth: Path
    pending: Path
    configs: tuple


def corner_table(config):
    rows = []
    for name, corner in config.corners.items():
        params = corner.get("params", {})
        rows.append([name, corner.get("process", ""), f"{number(corner['vdd'])} V", f"{number(corner['temp'])} C",
                     corner.get("res", "typical"), f"{number(params['vreg'])} V",
                     f"{number(params['fref'] / 1e6)} MHz"])
    return table(["Corner", "Process", "VDD", "Temperature", "Passives", "VREG", "Reference"], rows)


def render(template, sources):
    configs = [read_config(path) for path in sources.configs]
    main, drawn = configs
    pending = Pending(sources.pending)
    cache = {}

    def run_of(config):
        if config.name not in cache:
            cache[config.name] = read_run(sources.signoff, config)
        return cache[config.name]

    def rows_and_open(locked):
        lines, open_rows = [], []
        for config in configs:
            chosen = [row for row in config.rows if row.locked == locked]
            found, opened = row_table(chosen, run_of(config), config, pending, config.name)
            lines += found
            open_rows += opened
        return lines, open_rows

    header = ["Row", "Limit", *CORNERS, "Source", "Run", "Status"]
    constants = rtl_constants(sources.rtl)

    def open_table():
        found = rows_and_open(True)[1] + rows_and_open(False)[1]
        return table(["Row", "Status", "Reason"], found) if found else "Every row that was run is met."

    def runs_table():
        return table(["Configuration", "Command", "Verdict", "signoff"],
                     [[config.name, f"`signoff run signoff/{config.name}.toml`", run_of(config).verdict,
                       run_of(config).version] for config in configs])

    def rtl(name):
        if name not in constants:
            raise DatasheetError(f"{sources.rtl} has no constant {name}")
        return f"{constants[name]:,}"

    def rtl_hex(name):
        if name not in constants:
            raise DatasheetError(f"{sources.rtl} has no constant {name}")
        return f"8'h{constants[name]:02X}"

    makers = {
        "specification": lambda _: table(header, rows_and_open(True)[0]),
        "own_rows": lambda _: table(header, rows_and_open(False)[0]),
        "open_rows": lambda _: open_table(),
        "open_items": lambda _: table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in pending.own()]),
        "runs": lambda _: runs_table(),
        "blocks": lambda _: block_table(run_of(main), main),
        "jitter": lambda _: jitter_table(run_of(main), main),
        "phase_noise": lambda _: phase_noise_text(run_of(main), main),
        "power": lambda _: power_table(run_of(main), main),
        "area": lambda _: area_table(run_of(drawn), sources.netlists, sources.top_netlist, sources.synth),
        "drawn": lambda _: drawn_table(run_of(drawn)),
        "logic": lambda _: synth_summary(sources.synth),
        "regulator": lambda _: regulator_table(sources.regulator),
        "corners": lambda _: corner_table(main),
        "states": lambda _: state_table(sources.rtl),
        "rtl": rtl,
        "rtl_hex": rtl_hex,
    }

    def substitute(match):
        if match[1] not in makers:
            raise DatasheetError(f"the template names an unknown table or value {{{{{match[0]}}}}}")
        return makers[match[1]](match[2])

    if "## Pins" in template or "### Analog core" in template:
        check_pins(template, "Analog core", spice_ports(sources.top_netlist), sources.top_netlist)
        check_pins(template, "Control logic", rtl_ports(sources.rtl), sources.rtl)
    return PLACEHOLDER.sub(substitute, template)


def check_images(text, folder):
    missing = [link for link in IMAGE.findall(text) if not (Path(folder) / link).is_file()]
    if missing:
        raise DatasheetError(f"plots named in the datasheet are missing: {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=ROOT / "build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--regulator", default=ROOT / "doc/data/regulator.csv")
    parser.add_argument("--netlists", default=ROOT / "build/xschem")
    parser.add_argument("--top-netlist", default=ROOT / "netlist/iglcgen.spice")
    parser.add_argument("--rtl", default=ROOT / "rtl/pll_ctrl.sv")
    parser.add_argument("--synth", default=ROOT / "build/synth/pll_ctrl_stat.txt")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--config", nargs=2, default=[ROOT / "signoff/iglcgen.toml", ROOT / "signoff/div2.toml"],
                        metavar=("MODELS", "DRAWN"))
    parser.add_argument("--template", default=ROOT / "doc/datasheet.md.in")
    parser.add_argument("--output", default=ROOT / "doc/datasheet.md")
    args = parser.parse_args(argv)
    sources = Sources(Path(args.signoff), Path(args.regulator), Path(args.netlists), Path(args.top_netlist),
                      Path(args.rtl), Path(args.synth), Path(args.pending), tuple(Path(p) for p in args.config))
    try:
        template = Path(args.template).read_text()
        text = render(template, sources)
        check_images(text, Path(args.output).parent)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
