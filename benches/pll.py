#!/usr/bin/env python3
"""Model bench (block runs, fit, real-number model) and loop bench (the closed loop and its comparison with the model)."""
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import model_run  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError, corner_from_arguments, print_figures  # noqa: E402


# the specification gives the integrated jitter at the typical corner. The budget's noise runs take over
# 20 minutes of CPU time at ff, so they are made only where the row is judged.
JITTER_CORNERS = ("tt",)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def show(name, value):
    print(f"{name} = {value:.6g}")


def model_bench(corner):
    print(f"model bench at {corner.name}: block parameters from schematic runs in {corner.workdir / 'blocks'}, "
          f"figures from the real-number model on them")
    checks = {}
    params = blocks.measure(corner, checks)
    blocks_cpu = cpu_seconds()

    show("icp_ua", params["icp_a"] * 1e6)
    show("icp_mismatch_pct", params["icp_mismatch"] * 100)
    show("reset_delay_ps", params["reset_delay_s"] * 1e12)
    show("r_kohm", params["r_ohm"] / 1e3)
    show("c1_pf", params["c1_f"] * 1e12)
    show("c2_pf", params["c2_f"] * 1e12)
    show("r3_kohm", params["r3_ohm"] / 1e3)
    show("c3_pf", params["c3_f"] * 1e12)
    show("icp_r_v", params["icp_a"] * params["r_ohm"])
    show("vctrl_hold_v", params["vctrl_hold_v"])
    show("hold_r_kohm", params["hold_r_ohm"] / 1e3)
    show("vreg_v", params["vreg_v"])
    show("ldo_start_us", params["ldo_start_s"] * 1e6)
    show("bias_start_us", params["bias_start_s"] * 1e6)
    show("div_delay_ps", params["div_delay_s"] * 1e12)
    show("pushing_mhz_per_v", params["kvco_vreg_hz_per_v"] / 1e6)
    for code in range(blocks.BANDS):
        show(f"band_f_ghz_{code}", params["band_f_hz"][code] / 1e9)
        show(f"kvco_mhz_per_v_{code}", params["band_kvco_hz_per_v"][code] / 1e6)
    show("band_law_residual_pct", checks["law_residual"] * 100)
    show("blocks_cpu_s", blocks_cpu)
    model_run.write_params(params, Path(corner.workdir) / "model_params.txt")

    margins = noise.phase_margins(params)
    for code, margin in enumerate(margins):
        show(f"pm_deg_{code}", margin)
    show("pm_min_deg", min(margins))

    lock = model_run.lock_run(params, Path(corner.workdir) / "model_lock", corner.fref)
    show("lock_band", lock["band"])
    show("lock_cal_fail", lock["cal_fail"])
    show("locked", lock["lock_time_s"] is not None)
    if lock["lock_time_s"] is not None:
        show("lock_time_us", lock["lock_time_s"] * 1e6)
    else:
        print(f"model bench: no lock from reset at {corner.name}, so no lock time", file=sys.stderr)

    if corner.name in JITTER_CORNERS:
        print_figures(noise.budget(corner, params))
    else:
        print(f"no noise budget at {corner.name}: the integrated jitter is judged at {', '.join(JITTER_CORNERS)} only")
    show("cpu_s", cpu_seconds())
    return 0


def loop_bench(corner):
    import loop

    result = loop.bench(corner)
    for name, value in result.items():
        if isinstance(value, (int, float)):
            show(name, value)
        else:
            print(f"loop bench: {name} is {value!r}, not a figure", file=sys.stderr)
    return 0


def main(argv=None):
    def mode(parser):
        parser.add_argument("bench", choices=("model", "loop"))

    corner, args = corner_from_arguments("model bench and loop bench", argv, mode)
    try:
        return model_bench(corner) if args.bench == "model" else loop_bench(corner)
    except (SimulationError, MeasureError, blocks.FitError, model_run.ModelError, noise.BudgetError) as failure:
        print(f"pll {args.bench}: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
