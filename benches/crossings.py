#!/usr/bin/env python3
"""Every block deck once at each crossing of the corners, judged against the block requirements."""
import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"
sys.path.insert(0, str(ROOT / "benches"))
from corner import CORNERS, CROSSINGS, header  # noqa: E402

CORNER_INCLUDE = re.compile(r"^\.include\s+\S*build/corner/tt\.spice[ \t]*$", re.M | re.I)
RELATIVE_INCLUDE = re.compile(r"^(\.include\s+)(\.\.?/\S+)", re.M | re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s+[a-z]+=.*)?\s*$", re.I)
ECHO = re.compile(r"^\s*echo\s+\"?([\w${}]+)\s*=", re.I | re.M)
ASSIGNMENT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(.*?)\s*$", re.I)
SIMULATION_FAULT = re.compile(r"^(?!.*\bmeasure\b).*(timestep too small|fatal|aborted|\berror\b).*$", re.I | re.M)
MEASURE_FAULT = re.compile(r"^.*\bmeasure\b.*(fail|out of interval|bad syntax|cannot).*$", re.I | re.M)

# the divider decks search upwards in frequency, so their measurements fail above the highest one that divides.
# The search starts after the figure named here, or at the top of the log.
SEARCHES = {"div2": None, "divider": "tankbuf_delay_ps"}
SEARCH_FAULT = re.compile(r"^.*(timestep too small|fatal|aborted).*$", re.I | re.M)

VREG_LOW, VREG_HIGH = 1.5 * 0.975, 1.5 * 1.025
VBG_LOW, VBG_HIGH = 0.75 * 0.98, 0.75 * 1.02

# deck, figure, least, most, source of the requirement
LIMITS = [
    ("bandgap", "vbg_27c", VBG_LOW, VBG_HIGH, "bandgap 0.75 V within 2 %"),
    ("bandgap", "vbg_m40c", VBG_LOW, VBG_HIGH, "bandgap 0.75 V within 2 %"),
    ("bandgap", "vbg_125c", VBG_LOW, VBG_HIGH, "bandgap 0.75 V within 2 %"),
    ("bandgap", "vbg_1v71", VBG_LOW, VBG_HIGH, "bandgap 0.75 V within 2 %"),
    ("bandgap", "vbg_1v89", VBG_LOW, VBG_HIGH, "bandgap 0.75 V within 2 %"),
    ("ldo", "vreg_0ma", VREG_LOW, VREG_HIGH, "VREG 1.5 V within 2.5 %"),
    ("ldo", "vreg_6ma", VREG_LOW, VREG_HIGH, "VREG 1.5 V within 2.5 %"),
    ("ldo", "vreg_10ma", VREG_LOW, VREG_HIGH, "VREG 1.5 V within 2.5 %"),
    ("ldo", "vreg_12ma", VREG_LOW, VREG_HIGH, "VREG 1.5 V within 2.5 %"),
    ("ldo", "rejection_min_db", 20.0, None, "rejection 1 to 20 MHz, 20 dB at the slow corner"),
    ("pfdcp", "reset_delay_ps_at0p45", 120.0, 200.0, "reset delay 120 to 200 ps"),
    ("pfdcp", "reset_delay_ps_at0p85", 120.0, 200.0, "reset delay 120 to 200 ps"),
    ("pfdcp", "reset_delay_ps_at1p25", 120.0, 200.0, "reset delay 120 to 200 ps"),
    ("pfdcp", "mismatch_pct_at0p45", -3.0, 3.0, "pump mismatch at most 3 % at corners"),
    ("pfdcp", "mismatch_pct_at0p85", -3.0, 3.0, "pump mismatch at most 3 % at corners"),
    ("pfdcp", "mismatch_pct_at1p25", -3.0, 3.0, "pump mismatch at most 3 % at corners"),
    ("pfdcp", "static_phase_ps", -30.0, 30.0, "static phase error at most 30 ps"),
    ("pathdelay", "difference_ps_per_v", -150.0, 150.0, "detector paths differ by at most 150 ps/V of VREG"),
    ("vco", "cover_low_ghz", None, 2.502, "output range from 2.502 GHz"),
    ("vco", "cover_high_ghz", 2.618, None, "output range to 2.618 GHz"),
    ("vco", "overlap_code7_code8_mhz", 0.0, None, "overlap between adjacent codes"),
    ("vco", "amplitude_diff_peak", 0.8, None, "vco at least 0.8 V differential peak"),
    ("vco", "pushing_hz_per_v", -5e6, 5e6, "vco pushing at most 5 MHz/V"),
    ("vco", "duty_outp_pct", 45.0, 55.0, "outbuf duty cycle 45 to 55 %"),
    ("vco", "duty_outn_pct", 45.0, 55.0, "outbuf duty cycle 45 to 55 %"),
    ("div2", "fmax_ghz", 3.0, None, "div2 divides up to 3.0 GHz"),
    ("divider", "fmax_ghz", 3.0, None, "div2 divides up to 3.0 GHz"),
    ("divider", "fout_mhz", 79.9, 80.1, "divide by 32 at 2.56 GHz"),
]

# measured but not echoed by the decks
ALSO_REPORTED = {"bandgap": ["vbg_startup"], "bias": ["ib_vco_startup_ua"],
                 "ldo": ["rejection_1mhz_db", "rejection_5mhz_db", "rejection_10mhz_db", "rejection_20mhz_db"]}

FREQUENCY = re.compile(r"^freq_code(\d+)_vctrl(\d+)mv$")


class CrossingError(Exception):
    pass


def crossing_deck(text, header_path, deck_folder):
    """The deck with its corner include swapped for header_path and its other includes made absolute."""
    if len(CORNER_INCLUDE.findall(text)) != 1:
        raise CrossingError("the deck has no single include of build/corner/tt.spice")
    text = CORNER_INCLUDE.sub(lambda _: f".include {header_path}", text)
    return RELATIVE_INCLUDE.sub(lambda m: m.group(1) + str((Path(deck_folder) / m.group(2)).resolve()), text)


def read_figures(text):
    """Each 'name = number' line of a log, the last one of a name; a measure line may trail its at= or from=."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def oscillator_figures(found):
    """Span of the sampled codes and the overlap of codes 7 and 8, in GHz and MHz."""
    bands = {}
    for name, value in found.items():
        match = FREQUENCY.match(name)
        if match:
            bands.setdefault(int(match.group(1)), []).append(value)
    if not bands:
        return {}
    derived = {"cover_low_ghz": min(min(v) for v in bands.values()) / 1e9,
               "cover_high_ghz": max(max(v) for v in bands.values()) / 1e9}
    if 7 in bands and 8 in bands:
        top = min(max(bands[7]), max(bands[8]))
        bottom = max(min(bands[7]), min(bands[8]))
        derived["overlap_code7_code8_mhz"] = (top - bottom) / 1e6
    return derived


def judged(deck):
    return [(figure, least, most, source) for name, figure, least, most, source in LIMITS if name == deck]


def verdict(value, least, most):
    if least is not None and value < least:
        return "miss"
    if most is not None and value > most:
        return "miss"
    return "met"


def first_fault(text):
    """Where the first line that shows a failed simulation or measurement starts, and the reason, or None."""
    faults = [match for match in (SIMULATION_FAULT.search(text), MEASURE_FAULT.search(text)) if match]
    if not faults:
        return None
    match = min(faults, key=lambda m: m.start())
    line = match.group(0).strip()
    return match.start(), f"measurement failed, {line}" if match.re is MEASURE_FAULT else line


def read_run(deck, log_path, returncode=0):
    """Figures of one run, the reason if it failed, and the figures that can be judged.

    After a failed measurement ngspice keeps computing with the old or missing value, so only figures that
    the log prints wholly before the first fault are trusted.
    """
    log_path = Path(log_path)
    if not log_path.exists():
        return {"failed": f"no log {log_path.name}", "figures": {}, "trusted": set(), "note": ""}
    text = log_path.read_text(errors="replace")
    failed, note, end = None, "", len(text)

    # a frequency search fails its measurements above the highest frequency that divides, by design
    checked = text
    if deck in SEARCHES:
        last = SEARCHES[deck]
        ahead = re.search(rf"^\s*{last}\s*=.*$", text, re.M) if last else None
        cut = ahead.end() if ahead else 0
        if last and not ahead:
            cut = len(text)
        checked, rest = text[:cut], text[cut:]
        stall = SEARCH_FAULT.search(rest)
        if stall:
            failed, end = stall.group(0).strip(), cut + stall.start()
        errors = len(re.findall(r"^\s*error\b", rest[:end - cut], re.I | re.M))
        note = f"{errors} errors in the search above fmax" if errors else ""
    fault = first_fault(checked)
    if fault:
        end, failed = fault
    if returncode != 0 and not failed:
        failed = f"ngspice exit {returncode}"

    found = read_figures(text)
    trusted = set(read_figures(text[:end])) - set(read_figures(text[end:]))
    if deck == "vco":
        derived = oscillator_figures(found)
        found.update(derived)
        if all(name in trusted for name in found if FREQUENCY.match(name)):
            trusted |= set(derived)

    if not failed:
        for figure, _, _, _ in judged(deck):
            if figure not in found:
                garbled = [line.strip() for line in text.splitlines()
                           if (m := ASSIGNMENT.match(line)) and m.group(1).lower() == figure]
                failed = f"{figure} reads '{garbled[-1]}'" if garbled else f"no {figure} in the log"
                break
    if not failed and not found:
        failed = "no figures in the log"
    return {"failed": failed, "figures": found, "trusted": trusted, "note": note}


def echoed(deck_text):
    """Patterns of the figure names that a deck echoes, its $variables standing for any word."""
    patterns = []
    for template in ECHO.findall(deck_text):
        parts = re.split(r"\{?\$\w+\}?", template)
        patterns.append(re.compile(r"\w+".join(re.escape(part) for part in parts) + "$", re.I))
    return patterns


def reported(deck, deck_text, log_text, found):
    """Figures that the deck echoes, in the order of the log, then the judged ones that it does not echo."""
    logged = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() not in logged:
            logged.append(match.group(1).lower())
    names = []
    for pattern in echoed(deck_text):
        names += [name for name in logged if pattern.match(name) and name not in names]
    wanted = [figure for figure, _, _, _ in judged(deck)] + ALSO_REPORTED.get(deck, [])
    extra = [figure for figure in wanted if figure in found and figure not in names]
    return [name for name in names + extra if name in found]


def run_one(crossing, deck, workdir, headers, reread=False):
    folder = Path(workdir) / crossing / deck
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{deck}.sp"
    log_path = folder / f"{deck}.log"
    record_path = folder / "run.txt"

    if not reread:
        log_path.unlink(missing_ok=True)
        record_path.unlink(missing_ok=True)
        try:
            deck_path.write_text(crossing_deck((DECKS / f"{deck}.sp").read_text(), headers[crossing], DECKS))
        except CrossingError as error:
            return crossing, deck, {"failed": str(error), "figures": {}, "trusted": set(), "note": "",
                                    "names": [], "cpu_s": 0.0}
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                       cwd=folder, env=environment)
            _, wait_status, usage = os.wait4(process.pid, 0)
        record_path.write_text(f"exit = {os.waitstatus_to_exitcode(wait_status)}\n"
                               f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\n")

    record = read_figures(record_path.read_text()) if record_path.exists() else {}
    run = read_run(deck, log_path, int(record.get("exit", 0)))
    log_text = log_path.read_text(errors="replace") if log_path.exists() else ""
    run["names"] = reported(deck, (DECKS / f"{deck}.sp").read_text(), log_text, run["figures"])
    run["cpu_s"] = record.get("cpu_s", 0.0)
    return crossing, deck, run


def status(run):
    words = [f"failed, {run['failed']}" if run["failed"] else "ran", run["note"], f"{run['cpu_s']:.1f} s CPU"]
    return ", ".join(word for word in words if word)


def format_value(value):
    return f"{value:.4g}"


def format_limit(least, most):
    if least is not None and most is not None:
        return f"{format_value(least)} to {format_value(most)}"
    if least is not None:
        return f"at least {format_value(least)}"
    return f"at most {format_value(most)}"


def table(runs, crossings, decks):
    """One reStructuredText simple table of every figure, with each run's status above its figures."""
    rows = [["deck", "figure", "requirement", *crossings]]
    for deck in decks:
        rows.append([deck, "run", "", *[("failed" if runs[c, deck]["failed"] else "ran") for c in crossings]])
        limits = {figure: (least, most) for figure, least, most, _ in judged(deck)}
        names = []
        for crossing in crossings:
            names += [name for name in runs[crossing, deck]["names"] if name not in names]
        for name in names:
            row = [deck, name, format_limit(*limits[name]) if name in limits else ""]
            for crossing in crossings:
                run = runs[crossing, deck]
                value = run["figures"].get(name)
                if value is None:
                    row.append("none")
                    continue
                if name not in run["trusted"]:
                    row.append(f"({format_value(value)})")
                    continue
                cell = format_value(value)
                if name in limits and verdict(value, *limits[name]) == "miss":
                    cell += " miss"
                row.append(cell)
            rows.append(row)
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def misses(runs):
    """Each failed run, then each trusted figure outside its requirement, failed runs included."""
    found = []
    for (crossing, deck), run in runs.items():
        if run["failed"]:
            found.append(f"{crossing} {deck}: failed, {run['failed']}")
        for figure, least, most, source in judged(deck):
            value = run["figures"].get(figure)
            if figure in run["trusted"] and verdict(value, least, most) == "miss":
                found.append(f"{crossing} {deck}: {figure} = {format_value(value)}, "
                             f"needs {format_limit(least, most)} ({source})")
    return found


def provenance():
    """The commit that the netlists were built from, whether the tree differed from it, and the time."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"Block decks on the schematic netlists of build/xschem, commit {commit}{changed}, started {when}."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("crossings", nargs="*", default=["tt", *CROSSINGS],
                        help=f"crossings or corners to run (default tt for reference, then {' '.join(CROSSINGS)})")
    parser.add_argument("--decks", nargs="*", help="block decks to run (default every deck in benches/blocks)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--reread", action="store_true", help="judge the logs of the last run again, running nothing")
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("crossings: PDK_ROOT is not set")
    unknown = [name for name in args.crossings if name not in CROSSINGS and name not in CORNERS]
    if unknown:
        sys.exit(f"crossings: no crossing {', '.join(unknown)}")
    if not sorted((ROOT / "build" / "xschem").glob("*.spice")):
        sys.exit("crossings: the cell netlists are not built; run make all")
    decks = args.decks or sorted(path.stem for path in DECKS.glob("*.sp"))

    workdir = Path(args.workdir).resolve()
    headers = {}
    for crossing in args.crossings:
        path = workdir / crossing / "corner.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(header(crossing, root))
        headers[crossing] = path

    stamp = workdir / "provenance.txt"
    if not args.reread:
        stamp.write_text(provenance() + "\n")

    jobs = [(crossing, deck) for crossing in args.crossings for deck in decks]
    runs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, crossing, deck, workdir, headers, args.reread) for crossing, deck in jobs]
        for future in futures:
            crossing, deck, run = future.result()
            runs[crossing, deck] = run
            print(f"== {crossing} {deck}: {status(run)}", flush=True)
            for name in run["names"]:
                print(f"{name} = {run['figures'][name]:.6g}", flush=True)

    started = stamp.read_text().strip() if stamp.exists() else "no record of the run's start"
    text = f"{started}\n\n" + table(runs, args.crossings, decks)
    found = misses({key: runs[key] for key in jobs})
    summary = ["", "runs:"] + [f"{crossing} {deck}: {status(runs[crossing, deck])}" for crossing, deck in jobs]
    summary += ["", "misses:"] + (found or ["none"])
    (workdir / "table.rst").write_text(text + "\n".join(summary) + "\n")
    print(text + "\n".join(summary))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
