#!/usr/bin/env python3
"""Regulator rejection against frequency at no load and full load, one colour a corner."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
from regulator_char import read_curve  # noqa: E402

BAND_HZ = (1e6, 20e6)
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sc": "tab:purple", "fh": "tab:orange"}
STYLES = {0: ":", 12: "-"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("curves", nargs="+", metavar="CORNER=PATH", help="rejection_curve.txt of each corner's run")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=90)
    for item in args.curves:
        corner, _, path = item.partition("=")
        if not path:
            raise SystemExit(f"{item}: give CORNER=PATH")
        try:
            freqs, curves = read_curve(path)
        except MeasureError as error:
            raise SystemExit(str(error)) from None
        for load, values in curves.items():
            axes.semilogx([f / 1e6 for f in freqs], values, STYLES.get(load, "--"), linewidth=1.0,
                          color=COLOURS.get(corner, "black"), label=f"{corner}, {load} mA")
    axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="grey", alpha=0.1)
    axes.axhline(20, color="black", linewidth=0.6, linestyle="--")
    axes.axhline(30, color="tab:green", linewidth=0.6, linestyle="--")
    axes.set_xlim(0.1, 100)
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("rejection (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    if args.title:
        axes.set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
