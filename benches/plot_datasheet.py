#!/usr/bin/env python3
"""Plots of the datasheet from a `signoff run` of signoff/hinlog.toml and `make records`."""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import figures  # noqa: E402
import fit  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
COLOURS = {"slow_cold": "tab:blue", "tt": "tab:green", "fast_hot": "tab:red"}
TCLK = 488.28125e-9


def printed(path, name):
    """Value of a 'name = number' line of a log; it must be there once."""
    if not os.path.isfile(path):
        raise figures.FigureError(f"{path}: missing")
    values = re.findall(rf"^{name}\s*=\s*(\S+)", open(path).read(), re.MULTILINE)
    if len(values) != 1:
        raise figures.FigureError(f"{path}: {len(values)} values of {name}")
    return float(values[0])


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# HELD OUTPUT AGAINST PHOTOCURRENT
def held_output(run, folder):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        rows = figures.read_rows(os.path.join(run, "spec", "resp", corner, "held.txt"), "row", 4)
        currents = [row[1] for row in rows]
        slope = figures.log_fit(currents, [row[2] for row in rows])[0]
        axes.semilogx(currents, [row[2] * 1e3 for row in rows], "o-", markersize=4,
                      color=COLOURS[corner], label=f"{corner}, {slope:.1f} mV/dec")
        model = os.path.join(run, "spec", "model", corner, "model.log")
        held = fit.read_held(open(model).read(), len(fit.ROWS))
        axes.semilogx(fit.ROWS, [value * 1e3 for value in held], "x", color=COLOURS[corner],
                      markersize=6)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("out - vref (mV)")
    axes.set_title("held output, whole column (o) and model (x)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, folder, "held_output.png")


# SLOPE AGAINST TEMPERATURE
PROCESS_COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}


def slope_temperature(records, folder):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for process, colour in PROCESS_COLOURS.items():
        points = []
        pattern = os.path.join(records, f"trimmed_{process}_*c", "spec", "trimmed", "*", "command.log")
        for path in glob.glob(pattern):
            temp = float(re.search(rf"trimmed_{process}_(\d+)c", path).group(1))
            points.append((temp, printed(path, "model_slope_mv_dec"), printed(path, "trimmed_slope_mv_dec")))
        if len(points) < 2:
            raise figures.FigureError(f"{records}: fewer than two temperatures at {process}")
        points.sort()
        temps = [point[0] for point in points]
        axes.plot(temps, [point[1] for point in points], "o--", color=colour, markersize=3,
                  linewidth=0.8, label=f"{process}, trim 0")
        axes.plot(temps, [point[2] for point in points], "s-", color=colour, markersize=3,
                  label=f"{process}, table's trim")
    axes.axhspan(46, 48, color="tab:gray", alpha=0.2)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("slope (mV/dec)")
    axes.set_title("model slope at 3.3 V, untrimmed and at the trim table's code", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, folder, "slope_temperature.png")


# FIXED-PATTERN NOISE
def fpn_histogram(run, folder):
    logs = sorted(glob.glob(os.path.join(run, "spec", "fpn", "slow_cold_sample_*", "run.log")))
    if len(logs) < 2:
        raise figures.FigureError(f"{run}: fewer than two fpn samples")
    residual = {name: [printed(path, name) for path in logs]
                for name in ("cds_10p_mv", "cds_1n_mv", "cds_10n_mv")}
    raw = [printed(path, "raw_1n_mv") for path in logs]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for name, values in residual.items():
        mean = sum(values) / len(values)
        left.hist([value - mean for value in values], bins=12, histtype="step",
                  label=name.split("_")[1])
    left.set_xlabel("held output less its mean (mV)")
    left.set_ylabel("samples")
    left.set_title(f"after double sampling, {len(logs)} samples", fontsize=9)
    left.legend(fontsize=8)
    mean = sum(raw) / len(raw)
    right.hist([value - mean for value in raw], bins=12, histtype="step", color="tab:gray")
    right.set_xlabel("column at 1 nA less its mean (mV)")
    right.set_title("before correction", fontsize=9)
    save(figure, folder, "fpn_histogram.png")


# SETTLING
def settling(run, folder):
    base = os.path.join(run, "spec", "settle", "tt")
    times, (column, output) = figures.read_wave(os.path.join(base, "settle.wave"), 2)
    events = figures.read_rows(os.path.join(base, "events.txt"), "event", 3)
    select = [event for event in events if event[0] == 0][1]    # the 10 pA line
    calibrate = [event for event in events if event[0] == 1][1]
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for axis, (kind, start, final_time), title in ((axes[0], select, "after select"),
                                                    (axes[1], calibrate, "after calibration")):
        for values, label in ((column, "col"), (output, "out")):
            final = figures.value_at(times, values, final_time)
            window = [k for k in range(len(times)) if start - 50e-9 <= times[k] <= start + 1.2e-6]
            axis.plot([(times[k] - start) * 1e9 for k in window],
                      [(values[k] - final) * 1e3 for k in window], label=label)
        axis.axhspan(-2, 2, color="tab:gray", alpha=0.2)
        axis.axvline(1000, color="k", linewidth=0.6)
        axis.set_ylim(-20, 20)
        axis.set_xlabel("time from the 1.2 V control edge (ns)")
        axis.set_title(f"{title}, 10 pA row, tt", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("distance from final value (mV)")
    axes[0].legend(fontsize=8)
    save(figure, folder, "settling.png")


# RECOVERY
def recovery(run, records, folder):
    base = os.path.join(run, "spec", "recover", "tt")
    times, (node,) = figures.read_wave(os.path.join(base, "recover.wave"), 1)
    ((reference_time, start, stop),) = figures.read_rows(os.path.join(base, "events.txt"), "recover", 3)
    reference = figures.value_at(times, node, reference_time)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    window = [k for k in range(len(times)) if start <= times[k] <= stop]
    axes.plot([(times[k] - start) * 1e6 for k in window], [(node[k] - reference) * 1e3 for k in window],
              label="pixel, cal source and column (transistors)")
    trace = os.path.join(records, "record_tt_27c", "spec", "record", "tt_27c", "recovery.txt")
    model_log = os.path.join(records, "record_tt_27c", "spec", "record", "tt_27c", "model.log")
    if os.path.isfile(trace) and os.path.isfile(model_log):
        start_model = [float(line.split()[2]) for line in open(model_log) if line.startswith("start 0 ")]
        samples = [tuple(map(float, line.split())) for line in open(trace) if line.strip()]
        before = [pd for time, pd in samples if time < start_model[0]][-1]
        cal_end = start_model[0] + 64 * TCLK * 1e9
        after = [(time, pd) for time, pd in samples if cal_end <= time < start_model[1]]
        axes.plot([(time - cal_end) / 1e3 for time, pd in after], [(pd - before) * 1e3 for time, pd in after],
                  "--", label="model")
    axes.axhspan(-2, 2, color="tab:gray", alpha=0.2)
    axes.set_ylim(-40, 10)
    axes.set_xlabel("time from the end of calibration (us)")
    axes.set_ylabel("pd less its level before select (mV)")
    axes.set_title("recovery of a 10 pA pixel, tt", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, folder, "recovery.png")


PLOTS = {
    "held_output": lambda run, records, folder: held_output(run, folder),
    "slope_temperature": lambda run, records, folder: slope_temperature(records, folder),
    "fpn_histogram": lambda run, records, folder: fpn_histogram(run, folder),
    "settling": lambda run, records, folder: settling(run, folder),
    "recovery": recovery,
}


def main(run, records, folder, names=()):
    for name in names or PLOTS:
        PLOTS[name](run, records, folder)


if __name__ == "__main__":
    if len(sys.argv) < 4 or not set(sys.argv[4:]) <= set(PLOTS):
        print("usage: plot_datasheet.py SIGNOFF_RUN_DIR RECORDS_DIR PICTURE_DIR [" + "|".join(PLOTS) + " ...]",
              file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:4], sys.argv[4:])
    except (figures.FigureError, fit.FitError, OSError, IndexError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
