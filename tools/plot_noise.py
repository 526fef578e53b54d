#!/usr/bin/env python3
"""Closed-loop phase noise by source, from the curve table that the noise budget writes in its run folder."""
import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "total": "total",
    "oscillator": "oscillator",
    "pump_detector": "pump and detector",
    "regulator": "regulator",
    "bias": "bias",
    "filter": "filter",
    "dividers": "dividers",
    "free_running_oscillator": "oscillator, free running",
}


def read_curves(path):
    with open(path) as handle:
        title = handle.readline()
        if not title.startswith("# "):
            raise SystemExit(f"{path}: no title line")
        names = handle.readline().split()
        if not names or names[0] != "frequency_hz" or "total" not in names:
            raise SystemExit(f"{path}: no frequency_hz and total columns")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=3):
            fields = line.split()
            if len(fields) != len(names):
                raise SystemExit(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            for name, field in zip(names, fields):
                try:
                    columns[name].append(float(field))
                except ValueError:
                    raise SystemExit(f"{path}:{number}: {field} is not a number") from None
    if len(columns["frequency_hz"]) < 2:
        raise SystemExit(f"{path}: fewer than two rows")
    return title[2:].strip(), columns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", help="noise_curves.txt of a noise budget run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", help="title instead of the one in the table")
    args = parser.parse_args(argv)

    title, columns = read_curves(args.curves)
    frequency = columns["frequency_hz"]
    figure, axes = plt.subplots(figsize=(8, 4.4), dpi=80)
    for name, label in LABELS.items():
        if name not in columns:
            continue
        values = [value if math.isfinite(value) else float("nan") for value in columns[name]]
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        if name == "free_running_oscillator":
            style = dict(color="grey", linestyle="--", linewidth=1)
        axes.semilogx(frequency, values, label=label, **style)
    finite = [value for value in columns["total"] if math.isfinite(value)]
    if not finite:
        raise SystemExit(f"{args.curves}: the total has no finite value")
    top = 10 * math.ceil(max(finite) / 10) + 10
    axes.set_ylim(top - 70, top)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_title(args.title or title, fontsize=8, wrap=True)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
