#!/usr/bin/env python3
"""Held output of a frame against log photocurrent, with its straight-line fit."""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402


def main(held, picture):
    rows = figures.read_rows(held, "row", 4)
    currents = [row[1] for row in rows]
    outputs = [row[2] * 1e3 for row in rows]
    slope, deviation, span = figures.log_fit(currents, [row[2] for row in rows])
    x = [math.log10(current) for current in currents]
    mean_x = sum(x) / len(x)
    mean_y = sum(outputs) / len(outputs)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogx(currents, outputs, "o", markersize=4, label="held output")
    axes.semilogx(currents, [mean_y - slope * (value - mean_x) for value in x], "-",
                  linewidth=1, label=f"fit {slope:.1f} mV/dec")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("out - vref (mV)")
    axes.set_title(f"frame at tt, extracted core: deviation {deviation:.1f} mV, span {span:.0f} mV",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_frame.py HELD_TXT PICTURE_PNG", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except figures.FigureError as error:
        print(f"plot_frame: {error}", file=sys.stderr)
        sys.exit(1)
