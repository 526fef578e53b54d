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
STEP_GUARD_CYCLES = 4096
TRACK_HOLD_CYCLES = 16
TRACK_CYCLES = 528
LOCKED, SEARCH, POWER_UP, FAIL, TRACK = 5, 2, 1, 6, 7
LIMIT_BIT = 1 << 6
OUTSIDE_BIT = 1 << 7
WINDOW_LOW_V, WINDOW_HIGH_V, WINDOW_HYSTERESIS_V = 0.50, 1.20, 0.015
STEP_LATE_V = 0.05
DRIFT_PPM_PER_US = 300.0
SLIP_IN_HOLD_CYCLES = 8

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


def warm_code_0(params):
    """Band 0 locks 0.20 V above the middle of the window, within the search's tolerance."""
    target = TARGET_N * params["fref_hz"]
    return scaled_bands(params, 0, 1.0 - 0.20 * params["band_kvco_hz_per_v"][0] / target)


def cool_code_15(params):
    """Band 15 locks 0.20 V below the middle of the window, within the search's tolerance."""
    target = TARGET_N * params["fref_hz"]
    return scaled_bands(params, 15, 1.0 + 0.20 * params["band_kvco_hz_per_v"][15] / target)


def railed_bands(params):
    """Band 15 counts within tolerance, but the varactor can pull the loop only to 0.3 % above the target."""
    target = TARGET_N * params["fref_hz"]
    gain = 20e6
    params["band_kvco_hz_per_v"] = [gain] * 16
    reach = gain * (params["vctrl_hold_v"] - params["pump_low_v"])
    return scaled_bands(params, 15, (target * 1.003 + reach) / target)


def acquire_above_window(params):
    """Band 8 counts 0.75 % slow at the hold voltage with a gain of 50 MHz/V, so it locks at 1.23 V, above the
    window. Band 7 counts 1.2 % fast, farther off, so the search still picks band 8, and with the design gain
    band 7 locks inside the window."""
    target = TARGET_N * params["fref_hz"]
    params = scaled_bands(params, 8, 0.9925)
    params["band_f_hz"][7] = target * 1.012
    params["band_kvco_hz_per_v"][8] = 50e6
    return params


def wide_low_gain_bands(params):
    """Bands 1.5 % apart at 50 MHz/V, the widest spacing and the lowest gain of the band plan, with band 8 on the
    target. One band step moves vctrl by 0.78 V, more than the window holds."""
    params["band_f_hz"] = [params["band_f_hz"][0] * 0.985 ** code for code in range(16)]
    params["band_kvco_hz_per_v"] = [50e6] * 16
    return scaled_bands(params, 8, 1.0)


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


def expect_drift(direction):
    """One or more steps of the band by `direction` with lock held and no slip, then a forced slip caught."""
    def check(seen):
        wanted = dict(lock_before_drift=1, first_step=direction, slips=0, slips_detected=0, lock_low_longest=0,
                      lock_rises=1, lock_falls=0, lock_before_slip=1, lol_before_slip=0, state_before_slip=LOCKED,
                      lock_after_slip=0, lol_after_slip=1, cal_fail=0)
        misses = [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]
        steps = seen["steps"]
        if steps < 1:
            misses.append("the band never stepped")
        elif seen["band_before_slip"] - seen["band_before_drift"] != direction * steps:
            misses.append(f"band {seen['band_before_drift']:.0f} to {seen['band_before_slip']:.0f} "
                          f"in {steps:.0f} steps")
        if seen["steps_with_hold"] != steps:
            misses.append(f"{seen['steps_with_hold']:.0f} of {steps:.0f} band steps on the edge that asserts hold")
        if seen["hold_cycles"] != steps * TRACK_HOLD_CYCLES:
            misses.append(f"hold asserted {seen['hold_cycles']:.0f} cycles for {steps:.0f} steps")
        # The window's comparator sees vctrl at detector edges and the step starts two to three cycles later, so
        # the filter's vctrl then may sit up to the hysteresis back inside the threshold.
        edge = WINDOW_HIGH_V if direction < 0 else WINDOW_LOW_V
        beyond = (seen["vctrl_at_step"] - edge) * -direction
        if not -WINDOW_HYSTERESIS_V <= beyond <= STEP_LATE_V:
            misses.append(f"step taken at vctrl {seen['vctrl_at_step']:.4f} V")
        if not WINDOW_LOW_V < seen["vctrl_after_step"] < WINDOW_HIGH_V:
            misses.append(f"vctrl {seen['vctrl_after_step']:.3f} V after the step")
        if not 0 < seen["step_phase_error_s"] < seen["ref_period_s"] / 4:
            misses.append(f"phase error {seen['step_phase_error_s'] * 1e12:.0f} ps in a step")
        return misses
    return check


def expect_step_slip(seen):
    """A slip forced while a step holds the loop drops lock and sets lol."""
    wanted = dict(lock_before_drift=1, state_before_slip=TRACK, hold_before_slip=1, lock_before_slip=1,
                  lol_before_slip=0, lock_after_slip=0, lol_after_slip=1, state_after_slip=SEARCH, cal_fail=0)
    return [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]


def expect_limit(band, outside, tracking):
    """vctrl left the window on the `outside` side (-1 low, 1 high) with no step to take. With `tracking` (a band
    end) lock falls without lol and limit is set until vctrl is back inside. Without it, lock is the phase lock
    alone and stays high. STATUS shows the comparator either way."""
    def check(seen):
        wanted = dict(band=band, state=LOCKED, lock=1, lol=0, cal_fail=0, steps=0, slips=0, slips_detected=0,
                      lock_in_limit=0 if tracking else 1, lock_rises=2 if tracking else 1,
                      lock_falls=1 if tracking else 0)
        if not tracking:
            wanted["lock_low_longest"] = 0
        misses = [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]
        status = OUTSIDE_BIT | (LOCKED << 3) | (LIMIT_BIT if tracking else 1)
        if seen["status_read"] != status:
            misses.append(f"STATUS read {seen['status_read']:.0f} outside the window, not {status}")
        if seen["status_after_return"] != (LOCKED << 3) | 1:
            misses.append(f"STATUS read {seen['status_after_return']:.0f} back inside the window")
        vctrl = seen["vctrl_after_drift"]
        beyond = vctrl > WINDOW_HIGH_V if outside > 0 else vctrl < WINDOW_LOW_V
        if not beyond:
            misses.append(f"vctrl {vctrl:.3f} V, not beyond the window's {'top' if outside > 0 else 'bottom'}")
        if not WINDOW_LOW_V < seen["vctrl_after_return"] < WINDOW_HIGH_V:
            misses.append(f"vctrl {seen['vctrl_after_return']:.3f} V after the return")
        return misses
    return check


def expect_acquire_outside(seen):
    """The loop locks above the window, enters TRACK from ACQUIRE and steps down once with lock held."""
    wanted = dict(state_at_lock=TRACK, steps=1, first_step=-1, steps_with_hold=1, hold_cycles=TRACK_HOLD_CYCLES,
                  slips=0, slips_detected=0, lock_low_longest=0, lock_rises=1, lock_falls=0,
                  status_read=(LOCKED << 3) | 1, state=LOCKED, lock=1, lol=0, cal_fail=0)
    misses = [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]
    if seen["band"] != seen["band_after_search"] - 1:
        misses.append(f"band {seen['band_after_search']:.0f} after the search and {seen['band']:.0f} at the end")
    if not seen["vctrl_at_step"] > WINDOW_HIGH_V:
        misses.append(f"step taken at vctrl {seen['vctrl_at_step']:.4f} V, inside the window")
    if not WINDOW_LOW_V < seen["vctrl_after_step"] < WINDOW_HIGH_V:
        misses.append(f"vctrl {seen['vctrl_after_step']:.3f} V after the step")
    return misses


def expect_ping_pong(seen):
    """The first step lands below the window. The step back is refused with limit set and lock low until the
    guard runs out, and is taken then."""
    wanted = dict(lock_before_drift=1, first_step=-1, status_refused=OUTSIDE_BIT | LIMIT_BIT | (LOCKED << 3),
                  lock_refused=0, steps_refused=1, steps=2, slips=0, slips_detected=0, lol=0, cal_fail=0)
    misses = [f"{name} {seen[name]:.0f}, not {value}" for name, value in wanted.items() if seen[name] != value]
    if not seen["vctrl_after_step"] < WINDOW_LOW_V - WINDOW_HYSTERESIS_V / 2:
        misses.append(f"vctrl {seen['vctrl_after_step']:.3f} V after the first step, not below the window")
    if not STEP_GUARD_CYCLES <= seen["step_gap_cycles"] <= STEP_GUARD_CYCLES + 4:
        misses.append(f"second step {seen['step_gap_cycles']:.0f} cycles after the first")
    if not STEP_GUARD_CYCLES - TRACK_CYCLES - 4 <= seen["lock_low_longest"] <= STEP_GUARD_CYCLES - TRACK_CYCLES + 4:
        misses.append(f"lock low for {seen['lock_low_longest']:.0f} cycles")
    return misses


def drift(ppm_per_us):
    return [f"+drift_ppm_per_us={ppm_per_us!r}"]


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
    Case("manual_outside", "limit", 80.0e6, expect_limit(8, 1, False),
         plusargs=drift(-DRIFT_PPM_PER_US) + ["+ctrl=2f", "+manual_band=8"]),
    Case("drift", "drift", 80.0e6, expect_drift(-1), plusargs=drift(-DRIFT_PPM_PER_US)),
    Case("drift_cooling", "drift", 80.0e6, expect_drift(1), plusargs=drift(DRIFT_PPM_PER_US)),
    Case("step_slip", "step_slip", 80.0e6, expect_step_slip,
         plusargs=drift(-DRIFT_PPM_PER_US) + [f"+slip_cycle={SLIP_IN_HOLD_CYCLES}"]),
    Case("limit_code_0", "limit", 80.0e6, expect_limit(0, 1, True), bands=warm_code_0,
         plusargs=drift(-DRIFT_PPM_PER_US)),
    Case("limit_code_15", "limit", 80.0e6, expect_limit(15, -1, True), bands=cool_code_15,
         plusargs=drift(DRIFT_PPM_PER_US)),
    Case("track_off", "limit", 80.0e6, expect_limit(8, 1, False), plusargs=drift(-DRIFT_PPM_PER_US) + ["+ctrl=0d"]),
    Case("acquire_outside", "acquire", 80.0e6, expect_acquire_outside, bands=acquire_above_window),
    Case("ping_pong", "ping_pong", 80.0e6, expect_ping_pong, bands=wide_low_gain_bands,
         plusargs=drift(-DRIFT_PPM_PER_US)),
]
DRIFT_CASES = ("drift", "drift_cooling")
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
    """One line a case, then the figures: the typical lock time, the slower FAIL, the largest phase error in a
    tracking step and the failure count."""
    lines = ["figures from the real-number model with the design values, around the RTL of pll_ctrl"]
    for case, seen, misses in results:
        detail = f"state {seen['state']:.0f}, band {seen['band']:.0f}"
        if seen.get("lock_time_s", -1) > 0:
            detail += f", lock after {seen['lock_time_s'] * 1e6:.2f} us"
        if seen.get("fail_time_s", -1) > 0:
            detail += f", FAIL after {seen['fail_time_s'] * 1e6:.2f} us"
        if seen.get("steps", 0) > 0:
            detail += f", band steps {seen['steps']:.0f}"
        if seen.get("vctrl_at_release", -1) > 0:
            detail += (f", the first at vctrl {seen['vctrl_at_step']:.3f} V with hold released at "
                       f"{seen['vctrl_at_release']:.3f} V, phase error up to {seen['step_phase_error_s'] * 1e12:.0f} ps "
                       f"({seen['step_phase_error_s'] / seen['ref_period_s']:.3f} of a reference period)")
        if seen.get("outside_cycles", -1) >= 0:
            detail += (f", vctrl outside after {seen['outside_cycles']:.0f} cycles of drift and back after "
                       f"{seen['inside_cycles']:.0f} cycles of return")
        if seen.get("step_gap_cycles", -1) >= 0:
            detail += (f", vctrl {seen['vctrl_after_step']:.3f} V after the first step, step back "
                       f"{seen['step_gap_cycles']:.0f} cycles later, lock low {seen['lock_low_longest']:.0f} cycles")
        verdict = "pass" if not misses else "FAILED: " + "; ".join(misses)
        lines.append(f"case {case.name} at {case.fref_hz / 1e6:.1f} MHz: {verdict} ({detail})")

    found = {case.name: seen for case, seen, _ in results}
    lock_time = found["typical"].get("lock_time_s", -1)
    fail_times = [found[name]["fail_time_s"] for name in FAIL_CASES]
    lines.append(f"lock_time_us = {lock_time * 1e6:.3f}" if lock_time > 0 else "lock_time_us = nan")
    lines.append(f"fail_time_us = {max(fail_times) * 1e6:.3f}" if min(fail_times) > 0 else "fail_time_us = nan")
    errors = [found[name].get("step_phase_error_s", 0) for name in DRIFT_CASES]
    lines.append(f"step_phase_error_ps = {max(errors) * 1e12:.1f}" if min(errors) > 0 else "step_phase_error_ps = nan")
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
