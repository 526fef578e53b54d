#!/usr/bin/env python3
"""Tuning curves of every band code from an oscillator bench run."""
import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW = (0.40, 1.30)
TARGET_GHZ = (2.502, 2.618)


def read_tuning(path):
    """{code: [(vctrl, f_ghz), ...]} from the tuning.txt table that benches/osc.py writes."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split()[:3] != ["code", "vctrl_v", "f_ghz"]:
        raise SystemExit(f"{path}: not an oscillator bench table")
    curves = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            code, vctrl, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise SystemExit(f"{path}:{number}: cannot be read") from None
        curves.setdefault(code, []).append((vctrl, frequency))
    if not curves:
        raise SystemExit(f"{path}: no rows")
    return {code: sorted(points) for code, points in sorted(curves.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tuning.txt of an osc bench run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    curves = read_tuning(args.table)
    figure, axes = plt.subplots(figsize=(5.6, 4.2), dpi=90)
    colours = plt.get_cmap("viridis")
    for code, points in curves.items():
        axes.plot([v for v, _ in points], [f for _, f in points], ".-", linewidth=0.9, markersize=3,
                  color=colours(code / max(len(curves) - 1, 1)))
        vctrl, frequency = points[-1]
        axes.annotate(str(code), (vctrl, frequency), xytext=(3, 0), textcoords="offset points", fontsize=6,
                      va="center")
    axes.axhspan(*TARGET_GHZ, color="tab:red", alpha=0.12, label="2.502 to 2.618 GHz")
    axes.axvline(0.85, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(WINDOW[0] - 0.05, WINDOW[1] + 0.1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=7)
    if args.title:
        axes.set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
