#!/usr/bin/env python3
"""Self-checking logic bench: pll_ctrl closed around the real-number model of the loop.

The model runs with the design values (model_run.design_parameters), not with figures fitted at a corner,
because this bench tests the logic and not the circuit."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
TARGET_N = 32
FAIL_LIMIT_S = 50e-6
RELOCK_GUARD_CYCLES = 4096
LOCKED, SEARCH, POWER_UP, FAIL = 5, 2, 1, 6

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ASSERTION = re.compile(r"^ERROR: .*$", re.M)
FATAL = re.compile(r"^FATAL: .*$", re.M)


class BenchError(Exception):
    """A simulation that could not run, or a run whose output cannot be read."""


def parse_run(text):
    """Figures and model assertions of one run. The testbench's last figure is run_cycles."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, value = found.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"unreadable figure line: {line.strip()}") from None
    fatal = FATAL.search(text)
    if fatal:
        raise BenchError(fatal.group(0))
    if "run_cycles" not in figures:
        raise BenchError("the run ended without its run_cycles line")
    return figures, ASSERTION.findall(text)


# cases
def scaled_bands(params, code, ratio):
    """The design band table moved so that band `code` sits at ratio times the target frequency."""
    target = TARGET_N * params["fref_hz"]
    scale = ratio * target / params["band_f_hz"][code]
    params["band_f_hz"] = [frequency * scale for frequency in params["band_f_hz"]]
    return params


def railed_bands(params):
    """Band 15 counts within tolerance, but the varactor can pull the loop only to 0.3 % above the target."""
    target = TARGET_N * params["fref_hz"]
    gain = 20e6
    params["band_kvco_hz_per_v"] = [gain] * 16
    reach = gain * (params["vctrl_hold_v"] - params["pump_low_v"])
    return scaled_bands(params, 15, (target * 1.003 + reach) / target)


class Case:
    def __init__(self, name, scenario, fref_hz, expect, bands=None, plusargs=()):
        self.name = name
        self.scenario = scenario
        self.fref_hz = fref_hz
        self.expect = expect
        self.bands = bands
        self.plusargs = list(plusargs)

    def parameters(self):
        params = model_run.design_parameters(self.fref_hz)
        if self.bands:
            params = self.bands(params)
        return params


def expect_lock(band=None):
    def check(seen):
        misses = []
        if seen["lock"] != 1 or seen["state"] != LOCKED:
            misses.append(f"no lock (state {seen['state']:.0f})")
        if seen["cal_fail"] != 0:
            misses.append("cal_fail set")
        if seen["lol"] != 0:
            misses.append("lol set")
        if seen.get("lock_falls", 0) != 0 or seen.get("lock_rises", 1) != 1:
            misses.append(f"lock rose {seen.get('lock_rises', 0):.0f} and fell {seen.get('lock_falls', 0):.0f} times")
        if band is not None and seen["band"] != band:
            misses.append(f"band {seen['band']:.0f}, not {band}")
        return misses
    return check


def expect_fail(seen):
    misses = []
    if seen["cal_fail"] != 1 or seen["state"] != FAIL:
        misses.append(f"no FAIL (state {seen['state']:.0f}, cal_fail {seen['cal_fail']:.0f})")
    if seen["lock_rises"] != 0 or seen["lock"] != 0:
        misses.append(f"lock rose {seen['lock_rises']:.0f} times")
    if seen["fail_time_s"] < 0:
        misses.append("cal_fail never rose")
    elif seen["fail_time_s"] >= FAIL_LIMIT_S:
        misses.append(f"FAIL after {seen['fail_time_s'] * 1e6:.1f} us")
    if seen["status_read"] != (FAIL << 3) | 0b100:
        misses.append(f"STATUS read {seen['status_read']:.0f}")
    if seen["state_after_write"] != POWER_UP or seen["cal_fail_after_write"] != 0:
        misses.append("a write to CTRL did not leave FAIL")
    return misses


def expect_manual(band):
    def check(seen):
        misses = expect_lock(band)(seen)
        if seen["band_read"] != band:
            misses.append(f"BAND read {seen['band_read']:.0f}")
        if seen["status_read"] != (LOCKED << 3) | 0b001:
            misses.append(f"STATUS read {seen['status_read']:.0f}")
        if seen["search_entries"] != 0:
            misses.append("the search ran")
        return misses
    return check


def expect_slip(seen):
    wanted = dict(lock_before_slip=1, lol_before_slip=0, lock_after_slip=0, lol_after_slip=1, lock_after_relock=1,
                  lol_after_relock=1, lol_after_clear=0, lock_after_clear=1, search_entries=2, cal_fail=0)
    return [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]


def expect_relock(seen):
    wanted = dict(lock_before_slip=1, state_after_slip=SEARCH, relocked=1, search_entries=2, lock_rises=2,
                  state=FAIL, cal_fail=1, lock=0)
    misses = [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]
    if not seen["second_slip_cycles"] < RELOCK_GUARD_CYCLES:
        misses.append(f"second slip {seen['second_slip_cycles']:.0f} cycles after relock")
    return misses


CASES = [
    Case("fref_low", "lock", 78.2e6, expect_lock()),
    Case("fref_high", "lock", 81.8e6, expect_lock()),
    Case("typical", "lock", 80.0e6, expect_lock()),
    Case("code_0", "lock", 80.0e6, expect_lock(0), bands=lambda params: scaled_bands(params, 0, 1.0)),
    Case("code_15", "lock", 80.0e6, expect_lock(15), bands=lambda params: scaled_bands(params, 15, 1.0)),
    Case("beyond_last_band", "fail", 80.0e6, expect_fail, bands=lambda params: scaled_bands(params, 15, 1.02)),
    Case("railed", "fail", 78.2e6, expect_fail, bands=railed_bands),
    Case("slip", "slip", 80.0e6, expect_slip),
    Case("relock", "relock", 80.0e6, expect_relock),
    Case("manual_band", "manual", 80.0e6, expect_manual(7), plusargs=["+manual_band=7"]),
]
FAIL_CASES = ("beyond_last_band", "railed")


# runs
def compile_bench(workdir):
    _, files = model_run.sources(TESTBENCH)
    image = workdir / "logic_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)] + [str(path) for path in files]
    compiled = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"compile failed (log {workdir / 'compile.log'})")
    return image


def run_case(case, image, workdir):
    folder = workdir / case.name
    folder.mkdir(parents=True, exist_ok=True)
    param_path = folder / "params.txt"
    model_run.write_params(case.parameters(), param_path)
    command = ["vvp", "-n", str(image), f"+params={param_path}", f"+fref={case.fref_hz!r}",
               f"+scenario={case.scenario}"] + case.plusargs
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "run.log").write_text(text)
    try:
        seen, assertions = parse_run(text)
    except BenchError as problem:
        raise BenchError(f"{case.name}: {problem} (log {folder / 'run.log'})") from None
    if run.returncode != 0:
        raise BenchError(f"{case.name}: vvp exit {run.returncode} (log {folder / 'run.log'})")
    return seen, assertions


def judge(case, seen, assertions):
    try:
        misses = case.expect(seen)
    except KeyError as missing:
        raise BenchError(f"{case.name}: the run printed no {missing}") from None
    return misses + [f"model assertion: {line}" for line in assertions]


def report(results):
    """One line a case, then the figures: the typical lock time, the slower FAIL and the failure count."""
    lines = ["figures from the real-number model with the design values, around the RTL of pll_ctrl"]
    for case, seen, misses in results:
        detail = f"state {seen['state']:.0f}, band {seen['band']:.0f}"
        if seen.get("lock_time_s", -1) > 0:
            detail += f", lock after {seen['lock_time_s'] * 1e6:.2f} us"
        if seen.get("fail_time_s", -1) > 0:
            detail += f", FAIL after {seen['fail_time_s'] * 1e6:.2f} us"
        verdict = "pass" if not misses else "FAILED: " + "; ".join(misses)
        lines.append(f"case {case.name} at {case.fref_hz / 1e6:.1f} MHz: {verdict} ({detail})")

    found = {case.name: seen for case, seen, _ in results}
    lock_time = found["typical"].get("lock_time_s", -1)
    fail_times = [found[name]["fail_time_s"] for name in FAIL_CASES]
    lines.append(f"lock_time_us = {lock_time * 1e6:.3f}" if lock_time > 0 else "lock_time_us = nan")
    lines.append(f"fail_time_us = {max(fail_times) * 1e6:.3f}" if min(fail_times) > 0 else "fail_time_us = nan")
    lines.append(f"failures = {sum(1 for _, _, misses in results if misses)}")
    lines.append(f"cases = {len(results)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", help="run folder outside signoff (default build/run/logic)")
    parser.add_argument("--jobs", type=int, default=2, help="cases run at once")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        image = compile_bench(workdir)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(lambda case: run_case(case, image, workdir), CASES))
        results = [(case, seen, judge(case, seen, assertions)) for case, (seen, assertions) in zip(CASES, runs)]
    except (BenchError, model_run.ModelError) as problem:
        print(f"logic bench could not run: {problem}", file=sys.stderr)
        return 1

    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
