#!/usr/bin/env python3
"""Reset test of pll_ctrl in Icarus Verilog: no output may be unknown once reset has been asserted."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv", ROOT / "benches" / "reset" / "reset_tb.sv"]
OUTPUTS = ("reg_rdata", "ldo_en", "bias_en", "hold", "band", "icp", "lock", "lol", "cal_fail")

RESULT = re.compile(r"^result unknown_outputs (\d+) edges (\d+)$", re.M)
UNKNOWN = re.compile(r"^unknown (\w+) at ([-+0-9.eE]+) ns$", re.M)


class ResetTestError(Exception):
    pass


def parse(text):
    """The unknown outputs (name: first time in ns) and the number of checks, from the testbench's log."""
    results = RESULT.findall(text)
    if len(results) != 1:
        raise ResetTestError(f"{len(results)} result lines in the log, not 1")
    count, edges = (int(value) for value in results[0])
    unknown = {}
    for name, time_ns in UNKNOWN.findall(text):
        if name not in OUTPUTS or name in unknown:
            raise ResetTestError(f"unexpected unknown-output line for {name}")
        unknown[name] = float(time_ns)
    if len(unknown) != count:
        raise ResetTestError(f"result says {count} unknown outputs, the log names {len(unknown)}")
    if edges == 0:
        raise ResetTestError("no output was checked")
    return unknown, edges


def simulate(workdir):
    for path in SOURCES:
        if not path.exists():
            raise ResetTestError(f"{path} is missing")
    image = workdir / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + [str(path) for path in SOURCES],
                              cwd=workdir, capture_output=True, text=True)
    (workdir / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise ResetTestError(f"compile failed (log {workdir / 'compile.log'})")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (workdir / "run.log").write_text(text)
    if run.returncode != 0:
        raise ResetTestError(f"vvp exit {run.returncode} (log {workdir / 'run.log'})")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder outside signoff (default build/run/reset)")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "reset").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        unknown, edges = parse(simulate(workdir))
    except ResetTestError as problem:
        print(f"reset test could not run: {problem}", file=sys.stderr)
        return 1

    for name, time_ns in unknown.items():
        print(f"{name} unknown from {time_ns:.3f} ns")
    print(f"checked_edges = {edges}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
