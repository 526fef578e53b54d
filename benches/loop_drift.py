#!/usr/bin/env python3
"""Slow drift of a closed-loop run: the loop bench's deck run again for longer, with a zero-volt source in every
branch that meets vcp or vctrl, each probe's mean over the first and the last microsecond and its slope, and
the phase error at the end."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError, run_ngspice  # noqa: E402

SENSED_NETS = ("vcp", "vctrl")
SPAN_S = 1e-6
TABLE = "loop_drift.txt"
NODES = ["vctrl", "xpll.vcp", "xpll.xlpf.zero", "xpll.xcp.vrep", "xpll.xcp.vbn", "xpll.xcp.vbp", "xpll.xcp.quiet",
         "xpll.xcp.holdb", "xpll.xcp.vhold", "xpll.ib_cp", "xpll.ib_vco", "xpll.vbg", "vreg"]
OSCILLATOR_NODES = ["xpll.xosc.xvco.tgate", "xpll.xosc.xvco.vbias", "xpll.xosc.xvco.tail"]


def node_tokens(line):
    """Positions of the node names on an element line: after the name, before the model and any parameter."""
    tokens = line.split()
    names = [index for index, token in enumerate(tokens) if index > 0 and "=" not in token]
    kind = tokens[0][0].lower()
    if kind in "xm":
        names = names[:-1]
    elif kind in "rcvl":
        names = names[:2]
    return tokens, names


def sense(text, subckt_name, nets, prefix):
    """The subcircuit with each element on one of nets moved to a net of its own, joined by a zero-volt
    source named after the element, so that the source's current is the current into that element."""
    block = re.search(rf"^\.subckt {subckt_name}\s.*?^\.ends\b[^\n]*\n", text, flags=re.S | re.M | re.I)
    if not block:
        raise SimulationError(f"no subcircuit {subckt_name} to probe")
    lines = block.group(0).splitlines()
    sources = []
    for number, line in enumerate(lines):
        if not line or line[0].lower() not in "xmrcl":
            continue
        tokens, positions = node_tokens(line)
        element = tokens[0].lower()
        for position in positions:
            net = tokens[position].lower()
            if net in nets:
                tokens[position] = f"{net}_{element}"
                sources.append(f"{prefix}{element}_{net} {net} {net}_{element} 0")
        lines[number] = " ".join(tokens)
    found = {source.split()[1] for source in sources}
    missing = [net for net in nets if net not in found]
    if missing:
        raise SimulationError(f"{subckt_name}: no element on {', '.join(missing)}")
    lines[-1:-1] = sources
    return text[:block.start()] + "\n".join(lines) + "\n" + text[block.end():], [s.split()[0] for s in sources]


def windows(stop, period, span=SPAN_S):
    """The first and the last span of the run, each in whole reference periods and halved for the slope."""
    count = int(span / period) // 2 * 2
    if count < 2 or count * period > stop / 2:
        raise MeasureError(f"a run of {stop * 1e9:.0f} ns holds no two spans of {span * 1e9:.0f} ns")
    half = count // 2 * period
    last = stop - count * period
    return {"first": (0.0, half), "first_late": (half, 2 * half),
            "last": (last, last + half), "last_late": (last + half, last + 2 * half)}


def deck_period(text):
    """The reference period from the pulse source that drives ref_src."""
    found = re.search(r"^vref_src\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text, flags=re.M | re.I)
    if not found or len(found.group(1).split()) < 7:
        raise SimulationError("the deck has no periodic reference source")
    return float(found.group(1).split()[6])


def deck_vdd(text):
    """VDD of the deck's supply source."""
    found = re.search(r"^vvdd\s+vdd\s+0\s+(?:dc\s+)?([-+0-9.eE]+)\s*$", text, flags=re.M | re.I)
    if not found:
        raise SimulationError("the deck has no VDD source")
    return float(found.group(1))


def probe_deck(text, workdir, stop_ns):
    """The loop deck with its top and cells replaced by sensed copies, a longer run and the probes' means."""
    includes = re.findall(r"^\.include\s+(\S+)", text, flags=re.M | re.I)
    top = next((Path(path) for path in includes if re.search(r"^\.subckt iglcgen\s", Path(path).read_text(),
                                                               flags=re.M | re.I)), None)
    cells = next((Path(path) for path in includes if re.search(r"^\.subckt cp\s", Path(path).read_text(),
                                                                 flags=re.M | re.I)), None)
    if top is None or cells is None:
        raise SimulationError("the deck includes no iglcgen top or no pump")
    top_text, top_sources = sense(top.read_text(), "iglcgen", SENSED_NETS, "vsense_")
    cell_text, pump_sources = sense(cells.read_text(), "cp", ("vcp",), "vsense_")
    sensed_top = workdir / "top_drift.spice"
    sensed_cells = workdir / "cells_drift.spice"
    sensed_top.write_text(top_text)
    sensed_cells.write_text(cell_text)
    text = text.replace(str(top), str(sensed_top)).replace(str(cells), str(sensed_cells))

    stop = stop_ns * 1e-9
    span = windows(stop, deck_period(text))
    probes = [f"v({node})" for node in NODES]
    # a behavioural oscillator replaces the top's pll_osc, and with it the vco instance
    if re.search(r"^xvco\s", top_text, flags=re.M | re.I):
        probes += [f"v({node})" for node in OSCILLATOR_NODES]
    probes += [f"i(v.xpll.{source})" for source in top_sources]
    probes += [f"i(v.xpll.xcp.{source})" for source in pump_sources]
    lines = []
    for index, probe in enumerate(probes):
        for name, (start, end) in span.items():
            lines.append(f"meas tran probe{index}_{name} avg {probe} from={start:.6e} to={end:.6e}")
            lines.append(f'echo "probe {probe} {name} = $&probe{index}_{name}"')

    text, found = re.subn(r"^tran\s+(\S+)\s+\S+", rf"tran \1 {stop_ns:g}n", text, flags=re.M)
    if found != 1:
        raise SimulationError("the deck has no single tran line")
    text = re.sub(r"^wrdata\s.*$", f"wrdata {TABLE} v(ref_pfd) v(fb_pfd)", text, flags=re.M)
    text, found = re.subn(r"^\.endc", "\n".join(lines) + "\n.endc", text, flags=re.M)
    if found != 1:
        raise SimulationError("the deck has no single control block")
    return text, probes, list(span)


def read_probes(log, probes, names):
    """Each probe's means by window name, from the echo lines of the log."""
    found = {}
    for probe, name, value in re.findall(r"^probe (\S+) (\w+) = (\S+)\s*$", log, flags=re.M):
        try:
            found[(probe, name)] = float(value)
        except ValueError:
            raise MeasureError(f"probe {probe} {name}: {value} is not a number") from None
    missing = [f"{probe} {name}" for probe in probes for name in names if (probe, name) not in found]
    if missing:
        raise MeasureError(f"no mean for {', '.join(missing[:4])}")
    return found


def drift(means, span):
    """Mean over the first and the last span, and the slope over the last span per microsecond."""
    first = (means["first"] + means["first_late"]) / 2
    last = (means["last"] + means["last_late"]) / 2
    half = (span["last_late"][0] - span["last"][0]) * 1e6
    return first, last, (means["last_late"] - means["last"]) / half


def phase_drift(table, threshold, span):
    """The mean phase error over the last half span, and the change of a straight line fitted to the errors
    over the last span from its start to its end, both in ps."""
    data = measure.read_table(table, ["time", "v(ref_pfd)", "v(fb_pfd)"])
    ref_edges = measure.rising_edges(data["time"], data["v(ref_pfd)"], threshold)
    fb_edges = measure.rising_edges(data["time"], data["v(fb_pfd)"], threshold)
    start, end = span["last"][0], span["last_late"][1]
    errors = [(time, error) for time, error in measure.phase_errors(ref_edges, fb_edges) if start <= time < end]
    late = [error for time, error in errors if time >= span["last_late"][0]]
    if len(errors) < 4 or not late:
        raise MeasureError(f"{len(errors)} reference edges in the last {(end - start) * 1e9:.0f} ns")
    times = [time for time, _ in errors]
    values = [error for _, error in errors]
    time_mean = sum(times) / len(times)
    value_mean = sum(values) / len(values)
    slope = (sum((t - time_mean) * (v - value_mean) for t, v in errors)
             / sum((t - time_mean) ** 2 for t in times))
    return sum(late) / len(late) * 1e12, slope * (end - start) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the loop bench's closed-loop deck in its run folder (loop_run.sp)")
    parser.add_argument("--stop-ns", type=float, default=2500)
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    try:
        text, probes, names = probe_deck(deck.read_text(), deck.parent, args.stop_ns)
        drift_deck = deck.parent / "loop_drift.sp"
        drift_deck.write_text(text)
        means = read_probes(run_ngspice(drift_deck), probes, names)
        span = windows(args.stop_ns * 1e-9, deck_period(text))
        print(f"{'probe':40} {'first us':>12} {'last us':>12} {'slope /us':>12}")
        for probe in probes:
            first, last, slope = drift({name: means[(probe, name)] for name in names}, span)
            print(f"{probe:40} {first:12.5g} {last:12.5g} {slope:12.4g}")
        error, change = phase_drift(deck.parent / TABLE, deck_vdd(text) / 2, span)
    except (OSError, SimulationError, MeasureError) as error:
        print(f"loop_drift.py: {error}", file=sys.stderr)
        return 1
    print(f"final_error_ps = {error:.3f}")
    print(f"error_drift_ps = {change:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
