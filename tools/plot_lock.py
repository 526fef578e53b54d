#!/usr/bin/env python3
"""Lock transient of a loop run: phase error at the detector and vctrl against time."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="loop_run.txt of a loop bench run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    data = measure.read_table(args.table, ["time", "v(ref_pfd)", "v(fb_pfd)", "v(vctrl)"])
    ref = measure.rising_edges(data["time"], data["v(ref_pfd)"], args.vdd / 2)
    fb = measure.rising_edges(data["time"], data["v(fb_pfd)"], args.vdd / 2)
    errors = measure.phase_errors(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot([t * 1e6 for t, _ in errors], [e * 1e12 for _, e in errors], ".-", markersize=2, linewidth=0.6)
    top.axhspan(-50, 50, color="tab:green", alpha=0.15, label="lock window, 50 ps")
    top.set_ylabel("fb - ref (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    # vctrl carries the tank's second harmonic, so each reference cycle is shown by its mean
    cycles = list(zip(ref, ref[1:]))
    means = [measure.mean_over(data["time"], data["v(vctrl)"], start, stop) for start, stop in cycles]
    bottom.plot([start * 1e6 for start, _ in cycles], means, ".-", markersize=2, linewidth=0.6)
    bottom.set_ylabel("vctrl, cycle mean (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
