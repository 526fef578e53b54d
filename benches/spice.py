"""Corner, cells and run folder of a command bench, and its ngspice runs."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "iglcgen.spice"

# the detector's dynamic nodes float between edges; in ngspice's hspice mode, which signoff sets, a floating
# node can stall the time step, so every node gets 1 pS to ground
NUMERICS = ".option rshunt=1e12"

# ngspice's start-up settings for runs outside signoff, as signoff sets them for this kit. Without the hspice
# mode the regulator's start read 74.5 ns against 43.8 ns at tt, and the loop's reference path deck stalled
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(Exception):
    pass


class Corner:
    """Where a command bench runs: the model header, the cell netlists and one run folder."""

    def __init__(self, name, header, cells, workdir, vdd, vreg, fref, temp):
        self.name = name
        self.header = Path(header)
        self.cells = Path(cells)
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.vreg = vreg
        self.fref = fref
        self.temp = temp

    @classmethod
    def from_signoff(cls):
        env = os.environ
        try:
            return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                       float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREG"]), float(env["SIGNOFF_FREF"]),
                       float(env["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; give --corner to run outside signoff") from None

    @classmethod
    def outside_signoff(cls, name, workdir):
        """A corner or crossing of benches/corner.py with the netlists that make built, for runs while designing."""
        sys.path.insert(0, str(ROOT / "benches"))
        from corner import CORNERS, CROSSINGS
        from corner import header as corner_header
        if name not in CORNERS and name not in CROSSINGS:
            raise SimulationError(f"no corner or crossing named {name}")
        corner = {**CORNERS, **CROSSINGS}[name]
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = ROOT / "build" / "corner" / f"{name}.spice"

        # the crossings' headers are made only by their own runs
        if name in CROSSINGS:
            if not os.environ.get("PDK_ROOT"):
                raise SimulationError("PDK_ROOT is not set")
            header = workdir / f"{name}.spice"
            header.write_text(corner_header(name, os.environ["PDK_ROOT"]))
        built = cell_netlists()
        if not header.exists() or not built:
            raise SimulationError("the corner headers and cell netlists are not built; run make all")
        cells = workdir / "all_cells.spice"
        cells.write_text("".join(path.read_text() for path in built))
        start_up(workdir)
        return cls(name, header, cells, workdir, corner["vdd"], corner["vreg"], corner["fref"], corner["temp"])

    def includes(self, top=True):
        """Model and cell includes for a deck in the run folder, with the levels above the leaves if asked."""
        lines = [f".include {self.header}", f".include {self.cells}"]
        if top:
            lines.append(f".include {TOP}")
        lines.append(NUMERICS)
        return "\n".join(lines)


def start_up(folder):
    """A start-up file in the run folder that every later ngspice run of this process reads."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def cell_netlists(root=ROOT):
    """Each cell's netlist: the extracted one of a drawn cell where signoff extract wrote it, else xschem's."""
    extracted = root / "build" / "extracted"
    return [extracted / path.name if (extracted / path.name).is_file() else path
            for path in sorted((root / "build" / "xschem").glob("*.spice"))]


def corner_from_arguments(description, argv=None, extra=None):
    """Parse --corner and --workdir; with no --corner the bench runs inside signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff, sc, fh) or crossing (ss_rc_low, ff_rc_high)")
    parser.add_argument("--workdir", help="run folder outside signoff (default build/run/BENCH_CORNER)")
    if extra:
        extra(parser)
    args = parser.parse_args(argv)
    if args.corner:
        bench = Path(sys.argv[0]).stem
        workdir = args.workdir or ROOT / "build" / "run" / f"{bench}_{args.corner}"
        return Corner.outside_signoff(args.corner, workdir), args
    return Corner.from_signoff(), args


def run_ngspice(deck_path, log_path=None):
    """Run one deck in its own folder on one thread; any error, abort or stalled step fails the run."""
    deck_path = Path(deck_path)
    log_path = Path(log_path) if log_path else deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=deck_path.parent)
    text = log_path.read_text(errors="replace")
    bad = re.search(r"^.*(error|aborted|timestep too small).*$", text, re.I | re.M)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise SimulationError(f"{deck_path}: {reason} (log {log_path})")
    return text


def figures(text):
    """Every 'name = number' line of a log, by lower-case name."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[name.lower()] = float(value)
    return found


def print_figures(report):
    """Each figure of a report as a 'name = value' line, the form that figures reads back."""
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


def need(found, names, where):
    """The named figures of a run, or a failure that names the run."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no {', '.join(missing)} measured")
    return [found[name] for name in names]


def subckt(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends line."""
    found = re.search(rf"^\.subckt {name}\s.*?^\.ends\b[^\n]*\n", text, flags=re.S | re.M | re.I)
    if not found:
        raise SimulationError(f"no subcircuit {name} in the cell netlists")
    return found.group(0)
