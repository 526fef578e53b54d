#!/usr/bin/env python3
"""One drift-tracking band step on the whole transistor loop, started in lock near the upper edge of vctrl."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError, corner_from_arguments, print_figures  # noqa: E402

PRESET_V = 1.22
MIDDLE_V = 0.85
# the sequencer's reset code, the first band tried
START_CODE = 8
REFERENCE_RANGE_HZ = (78.2e6, 81.8e6)
# the first count of a deck warms the regulator, so it starts later than the loop bench's settled count
COUNT = dict(start_ns=300, cycles=256)

LOCKED_CYCLES = 16
HOLD_CYCLES = 16
BAND_DELAY_CYCLES = 0
AFTER_CYCLES = 40
# pll_ctrl's outputs follow the reference edge at the pad by its receiver, clock tree and flops
CONTROL_DELAY_NS = 1.0
CONTROL_EDGE_PS = 100
COLUMNS = ["time", "v(ref_pfd)", "v(fb_pfd)", "v(vctrl)", "v(vctrl_low)", "v(vctrl_high)", "v(hold)", "v(vreg)"]


# measurements
def next_code(code, vctrl):
    """One band toward the middle of the window: a higher code lowers the frequency, so a high vctrl wants a
    lower code."""
    new = code - 1 if vctrl > MIDDLE_V else code + 1
    if not 0 <= new < loop.BANDS:
        raise MeasureError(f"no band beyond code {code}")
    return new


def reference_for(frequency, code):
    """The reference that locks the counted frequency, or the direction to the next band to try."""
    fref = frequency / loop.N_DIV
    low, high = REFERENCE_RANGE_HZ
    if fref > high:
        return None, code + 1
    if fref < low:
        return None, code - 1
    return fref, code


def aligned_source_delay(fb_edges, path_delay, period, earliest):
    """Delay of the reference source that puts its edge at the detector on the first fb edge it can reach."""
    if not fb_edges:
        raise MeasureError("no feedback edge in the start run")
    delay = fb_edges[0] - path_delay - loop.REF_EDGE_PS * 1e-12 / 2
    while delay < earliest:
        delay += period
    return delay


def level_at(time, signal, at, threshold):
    """1 where a logic signal is above threshold at time at, else 0."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.1f} ns lies outside the run")
    index = next(i for i, t in enumerate(time) if t >= at)
    return 1 if signal[index] > threshold else 0


def error_at(errors, at):
    """Phase error at the last reference edge at or before at."""
    before = [error for time, error in errors if time <= at]
    if not before:
        raise MeasureError(f"no reference edge before {at * 1e9:.1f} ns")
    return before[-1]


def switch_times(time, signal, threshold, start):
    """Times after start at which a logic signal crosses threshold, either way."""
    return [at for at in measure.rising_edges(time, signal, threshold) +
            measure.rising_edges(time, [-v for v in signal], -threshold) if at >= start]


def summary(data, ref_edges, fb_edges, schedule, period, vdd):
    time = data["time"]
    errors = measure.phase_errors(ref_edges, fb_edges)
    hold_on, band_at, hold_off = schedule
    threshold = vdd / 2
    end = time[-1]
    report = {}
    for tag, at in (("before", hold_on), ("release", hold_off), ("end", end)):
        start = max(time[0], at - period)
        report[f"vctrl_{tag}_v"] = measure.mean_over(time, data["v(vctrl)"], start, at)
        report[f"phase_{tag}_ps"] = error_at(errors, at) * 1e12
        report[f"low_{tag}"] = level_at(time, data["v(vctrl_low)"], at, threshold)
        report[f"high_{tag}"] = level_at(time, data["v(vctrl_high)"], at, threshold)
    after = [abs(error) for at, error in errors if at > hold_off]
    if not after:
        raise MeasureError("no reference edge after the hold")
    report["phase_peak_after_ps"] = max(after) * 1e12
    report["lock_cycles_end"] = measure.lock_cycles(ref_edges, fb_edges, loop.LOCK_WINDOW_PS * 1e-12)
    for name in ("low", "high"):
        switched = switch_times(time, data[f"v(vctrl_{name})"], threshold, hold_on)
        report[f"{name}_switches"] = len(switched)
        if switched:
            report[f"{name}_switch_after_release_ns"] = (switched[0] - hold_off) * 1e9
    return report, errors


# deck
def control_pwl(before, after, at, vdd):
    edge = CONTROL_EDGE_PS * 1e-12
    return f"pwl(0 {before * vdd:.3f} {at:.6e} {before * vdd:.3f} {at + edge:.6e} {after * vdd:.3f})"


def drift_deck(bench, code, new_code, presets, source_delay, schedule, stop, table):
    period = 1 / bench.corner.fref
    vdd = bench.vdd
    edge = loop.REF_EDGE_PS * 1e-12
    reference = (f"vref_src ref_src 0 pulse(0 {vdd} {source_delay:.6e} {edge:.3e} {edge:.3e} "
                 f"{period / 2 - edge:.6e} {period:.6e})")
    text = bench.circuit(code, False, False, reference, presets)
    hold_on, band_at, hold_off = schedule
    edge_s = CONTROL_EDGE_PS * 1e-12
    hold = f"vhold hold 0 pwl(0 0 {hold_on:.6e} 0 {hold_on + edge_s:.6e} {vdd} {hold_off:.6e} {vdd} " \
           f"{hold_off + edge_s:.6e} 0)"
    text, found = re.subn(r"^vhold hold 0 \S+$", hold, text, flags=re.M)
    if found != 1:
        raise SimulationError("the loop circuit has no single hold source")
    old, new = loop.band_bits(code), loop.band_bits(new_code)
    for bit in range(4):
        line = f"vband{bit} band{bit} 0 {control_pwl(old[bit], new[bit], band_at, vdd)}"
        text, found = re.subn(rf"^vband{bit} band{bit} 0 \S+$", line, text, flags=re.M)
        if found != 1:
            raise SimulationError(f"the loop circuit has no single source for band{bit}")
    return f"""drift step from code {code} to {new_code}
{text}
.control
set num_threads=1
tran 2p {stop * 1e9:.1f}n 0 {loop.MAX_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(COLUMNS[1:])}
.endc
.end
"""


def choose_band(counter):
    """The band whose count at the preset locks a reference within its range, from the reset code outward."""
    code = START_CODE
    for _ in range(loop.BANDS):
        frequency, vctrl, vreg = counter(code, PRESET_V, f"code{code}", **COUNT)
        fref, following = reference_for(frequency, code)
        if fref is not None:
            return code, fref, frequency, vctrl, vreg
        if not 0 <= following < loop.BANDS:
            break
        code = following
    raise MeasureError(f"no band locks at {PRESET_V} V within the reference range")


def run(corner):
    cpu_start = loop.cpu_seconds()
    print(f"drift step at {corner.name}: counts and the whole loop on the schematic in {corner.workdir}")
    bench = loop.Bench(corner)
    counter = loop.Count(bench)

    # band and reference
    code, fref, frequency, vctrl, vreg = choose_band(counter)
    corner.fref = fref
    new_code = next_code(code, vctrl)
    report = {"code": code, "new_code": new_code, "fref_mhz": fref / 1e6, "count_ghz": frequency / 1e9,
              "vctrl_count_v": vctrl, "vreg_count_v": vreg}

    # presets and the reference on the first fb edge, as in the loop bench
    presets = {**counter.state, **loop.filter_preset(vctrl)}
    lifted, _, _ = loop.run_loop(bench, code, presets, None, loop.LIFT_WINDOW_NS[1], "lift", idle=True)
    lift_vctrl = measure.mean_over(lifted["time"], lifted["v(vctrl)"], *loop.LIFT_WINDOW) - vctrl
    lift_vcp = measure.mean_over(lifted["time"], lifted["v(xpll.vcp)"], *loop.LIFT_WINDOW) - vctrl
    presets.update({"vctrl": vctrl - lift_vctrl, "xpll.vcp": vctrl - lift_vcp})
    path_delay = loop.reference_path_delay(bench)
    _, _, fb_edges = loop.run_loop(bench, code, presets, None, loop.STARTUP_NS, "start")
    period = 1 / fref
    source_delay = aligned_source_delay(fb_edges, path_delay, period, loop.SOURCE_START_NS * 1e-9)


    # the step
    hold_on = source_delay + LOCKED_CYCLES * period + CONTROL_DELAY_NS * 1e-9
    schedule = (hold_on, hold_on + BAND_DELAY_CYCLES * period, hold_on + HOLD_CYCLES * period)
    stop = schedule[2] + AFTER_CYCLES * period
    table = Path(corner.workdir) / "drift_run.txt"
    table.unlink(missing_ok=True)
    run_cpu = loop.cpu_seconds()
    bench.run("drift_run.sp", drift_deck(bench, code, new_code, presets, source_delay, schedule, stop, table.name))
    report["run_cpu_s"] = loop.cpu_seconds() - run_cpu

    data = measure.read_table(table, COLUMNS)
    threshold = corner.vdd / 2
    ref_edges = measure.rising_edges(data["time"], data["v(ref_pfd)"], threshold)
    fb_edges = measure.rising_edges(data["time"], data["v(fb_pfd)"], threshold)
    found, errors = summary(data, ref_edges, fb_edges, schedule, period, corner.vdd)
    report.update(found)

    # one line for each reference edge
    cycles = Path(corner.workdir) / "drift_cycles.txt"
    with open(cycles, "w") as out:
        out.write("edge_ns phase_ps vctrl_v low high\n")
        for at, error in errors:
            start = max(data["time"][0], at - period)
            mean = measure.mean_over(data["time"], data["v(vctrl)"], start, at) if at > start else data["v(vctrl)"][0]
            out.write(f"{at * 1e9:.3f} {error * 1e12:.2f} {mean:.4f} "
                      f"{level_at(data['time'], data['v(vctrl_low)'], at, threshold)} "
                      f"{level_at(data['time'], data['v(vctrl_high)'], at, threshold)}\n")

    report["hold_on_ns"] = schedule[0] * 1e9
    report["band_change_ns"] = schedule[1] * 1e9
    report["hold_off_ns"] = schedule[2] * 1e9
    report["cpu_s"] = loop.cpu_seconds() - cpu_start
    return report


def main(argv=None):
    try:
        corner, _ = corner_from_arguments(__doc__, argv)
        report = run(corner)
    except (SimulationError, MeasureError) as error:
        print(f"drift_step.py: {error}", file=sys.stderr)
        return 1
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
