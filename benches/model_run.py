"""Compile and run the real-number model of the loop in Icarus Verilog."""
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CONTROL = ROOT / "rtl" / "pll_ctrl.sv"

BANDS = 16
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|inf|nan)\s*$", re.M)
# $error and $fatal lines, and the simulator's own errors
FAILURE = re.compile(r"^\s*(ERROR|FATAL)\b.*$|^.*\b(Error|error):.*$", re.M)


class ModelError(Exception):
    pass


def design_parameters(fref_hz):
    """Design values, not fitted. They serve the logic bench, which tests the logic and not the circuit."""
    params = dict(
        fref_hz=fref_hz, n_div=32,
        icp_a=400e-6, icp_mismatch=0.0, reset_delay_s=150e-12,
        r_ohm=7.5e3, c1_f=200e-12, c2_f=0.3e-12, r3_ohm=2.5e3, c3_f=1.0e-12,
        band_f_hz=[2.80e9 * (1 - 0.0115) ** code for code in range(BANDS)],
        band_kvco_hz_per_v=[100e6] * BANDS,
        vctrl_hold_v=0.85, hold_r_ohm=5e3, pump_low_v=0.25, pump_high_v=1.40,
        window_low_v=0.50, window_high_v=1.20, window_hysteresis_v=0.015, window_delay_s=20e-9,
        vreg_v=1.5, ldo_start_s=2e-6, bias_start_s=1e-6, div_delay_s=0.6e-9,
        kvco_vreg_hz_per_v=-5e6,
    )
    return params


def write_params(params, path):
    """One 'name value' line a parameter; a band table becomes NAME_0 .. NAME_15."""
    lines = []
    for name, value in params.items():
        if isinstance(value, (list, tuple)):
            if len(value) != BANDS:
                raise ModelError(f"{name}: {len(value)} entries, not {BANDS}")
            lines += [f"{name}_{code} {float(entry)!r}" for code, entry in enumerate(value)]
        else:
            lines.append(f"{name} {float(value)!r}")
    for line in lines:
        if not math.isfinite(float(line.split()[1])):
            raise ModelError(f"parameter not finite: {line}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The inverse of write_params."""
    flat = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: not a 'name value' line")
        flat[fields[0]] = float(fields[1])
    params = {}
    for name, value in flat.items():
        table = re.fullmatch(r"(\w+)_(\d+)", name)
        if table and f"{table.group(1)}_0" in flat and f"{table.group(1)}_{BANDS - 1}" in flat:
            params.setdefault(table.group(1), [None] * BANDS)[int(table.group(2))] = value
        else:
            params[name] = value
    return params


def sources(top):
    top = Path(top)
    files = [MODEL / "model_params.sv"] + sorted(path for path in MODEL.glob("*.sv") if path.name != "model_params.sv")
    files.insert(0, CONTROL)
    if top.suffix == ".sv":
        top = top.resolve()
        if top not in files:
            files.append(top)
        name = top.stem
    else:
        name = str(top)
    for path in files:
        if not path.exists():
            raise ModelError(f"{path} is missing")
    return name, files


def run_model(top, params, workdir, plusargs=(), defines=()):
    """Compile pll_ctrl, the model and the top (a file whose module is its stem, or a module name), run it.

    Fails on a compile error, an $error or $fatal, a non-zero exit, or a run that prints no 'name = number'."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name, files = sources(top)
    param_path = workdir / f"{name}_params.txt"
    write_params(params, param_path)
    image = workdir / f"{name}.vvp"

    command = ["iverilog", "-g2012", "-s", name, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(path) for path in files]
    compiled = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise ModelError(f"{name}: compile failed\n{compiled.stdout}{compiled.stderr}")

    command = ["vvp", "-n", str(image), f"+params={param_path}"] + [str(arg) for arg in plusargs]
    run = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (workdir / f"{name}_run.log").write_text(text)
    bad = FAILURE.search(text)
    if run.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {run.returncode}"
        raise ModelError(f"{name}: {reason} (log {workdir / (name + '_run.log')})")
    if not FIGURE.search(run.stdout):
        raise ModelError(f"{name}: no result line (log {workdir / (name + '_run.log')})")
    return run.stdout


def step_response(params, workdir, band, vctrl0_v, phase0_s, freq0_hz, cycles):
    """Phase error of each reference cycle of the analog model alone (band fixed, hold low, no pll_ctrl).

    It starts with the filter at vctrl0_v, the tank at n_div fref + freq0_hz and the first fb edge phase0_s after
    the first reference edge at the detector. Times are from that first reference edge."""
    plusargs = [f"+fref={params['fref_hz']!r}", f"+band={int(band)}", f"+vctrl0={float(vctrl0_v)!r}",
                f"+phase0={float(phase0_s)!r}", f"+freq0={float(freq0_hz)!r}", f"+cycles={int(cycles)}"]
    text = run_model(MODEL / "pll_step_tb.sv", params, workdir, plusargs)
    steps = [(int(cycle), float(time), float(error))
             for cycle, time, error in re.findall(r"^step (\d+) (\S+) (\S+)$", text, re.M)]
    if len(steps) != int(cycles) or [cycle for cycle, _, _ in steps] != list(range(int(cycles))):
        raise ModelError(f"step response: {len(steps)} cycles printed, {cycles} asked")
    start = steps[0][1]
    return [(time - start, error) for _, time, error in steps]


def lock_run(params, workdir, fref_hz):
    """pll_ctrl from reset around the model: lock time from reset release (None without lock), band, cal_fail."""
    text = run_model(MODEL / "pll_lock_tb.sv", params, workdir, [f"+fref={float(fref_hz)!r}"])
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    for name in ("locked", "band", "cal_fail"):
        if name not in found:
            raise ModelError(f"lock run: no {name} printed")
    locked = found["locked"] == 1
    if locked and "lock_time_s" not in found:
        raise ModelError("lock run: locked but no lock_time_s printed")
    return dict(lock_time_s=found["lock_time_s"] if locked else None, band=int(found["band"]),
                cal_fail=int(found["cal_fail"]), vctrl_v=found.get("vctrl_v"))
