#!/usr/bin/env python3
"""Figures of the hinlog benches, computed from what a deck wrote into its run folder."""

import math
import os
import sys

BAND_V = 2e-3


class FigureError(Exception):
    pass


# READERS

def read_rows(path, tag, width):
    """Rows 'TAG v1 v2 ...' of a text file, as tuples of floats."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] != tag or len(words) != width + 1:
                raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                values = tuple(float(word) for word in words[1:])
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number in '{line.strip()}'")
            if not all(math.isfinite(value) for value in values):
                raise FigureError(f"{path}:{number}: value not finite")
            rows.append(values)
    if not rows:
        raise FigureError(f"{path}: no '{tag}' rows")
    return rows


def read_names(path, tag):
    """The words after TAG on the one line of a names file."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) < 2 or words[0] != tag or len(set(words[1:])) != len(words) - 1:
        raise FigureError(f"{path}: cannot read the names")
    return words[1:]


def read_wave(path, columns):
    """A wrdata file written with wr_singlescale: time then one column a vector."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    data = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns + 1:
                raise FigureError(f"{path}:{number}: expected {columns + 1} columns")
            try:
                data.append([float(word) for word in words])
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number")
    if len(data) < 2:
        raise FigureError(f"{path}: fewer than two samples")
    times = [row[0] for row in data]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise FigureError(f"{path}: time runs backwards")
    return times, [[row[k + 1] for row in data] for k in range(columns)]


# LINE FIT

def log_fit(currents, outputs):
    """Least-squares fit of output against log10(current).

    Returns the slope in mV/dec with falling-with-light positive, the largest
    absolute deviation from the fit in mV, and the span (output at the lowest
    current less output at the highest) in mV. Outputs are in volts.
    """
    if len(currents) != len(outputs) or len(currents) < 3:
        raise FigureError("a fit needs at least three rows")
    if min(currents) <= 0:
        raise FigureError("photocurrent must be positive")
    x = [math.log10(current) for current in currents]
    mean_x = sum(x) / len(x)
    mean_y = sum(outputs) / len(outputs)
    sxx = sum((value - mean_x) ** 2 for value in x)
    if sxx == 0:
        raise FigureError("all rows at one photocurrent")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, outputs))
    gradient = sxy / sxx
    intercept = mean_y - gradient * mean_x
    deviation = max(abs(b - (intercept + gradient * a)) for a, b in zip(x, outputs))
    lowest = currents.index(min(currents))
    highest = currents.index(max(currents))
    span = outputs[lowest] - outputs[highest]
    return -gradient * 1e3, deviation * 1e3, span * 1e3


# SETTLING

def value_at(times, values, when):
    if when < times[0] or when > times[-1]:
        raise FigureError(f"time {when:g} s outside the wave")
    for k in range(1, len(times)):
        if times[k] >= when:
            span = times[k] - times[k - 1]
            if span == 0:
                return values[k]
            share = (when - times[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def last_outside(times, values, start, stop, target, band=BAND_V):
    """Last time in [start, stop] at which the wave is outside target +- band.

    Returns start when the wave is inside the band over the whole window.
    """
    if stop <= start:
        raise FigureError("window ends before it starts")
    inside = lambda value: abs(value - target) <= band
    window = [k for k in range(len(times)) if start <= times[k] <= stop]
    if not window:
        raise FigureError("no samples in the window")
    samples = [(start, value_at(times, values, start))]
    samples += [(times[k], values[k]) for k in window]
    samples.append((stop, value_at(times, values, stop)))
    last = start
    for (t1, v1), (t2, v2) in zip(samples, samples[1:]):
        if not inside(v1) and inside(v2):
            edge = target + band if v1 > target else target - band
            last = t1 + (t2 - t1) * (edge - v1) / (v2 - v1)
        elif not inside(v2):
            last = t2
    return last


def settle_time(times, values, start, final_time, band=BAND_V):
    """Time from start until the wave stays within band of its value at final_time."""
    final = value_at(times, values, final_time)
    return last_outside(times, values, start, final_time, final, band) - start


def time_constant(times, values, start, final_time):
    """Time from start until the wave first makes 1 - 1/e of its step to the value at final_time."""
    initial = value_at(times, values, start)
    step = value_at(times, values, final_time) - initial
    if step == 0:
        raise FigureError("the wave makes no step")
    target = initial + (1 - math.exp(-1)) * step
    previous = (start, initial)
    for time, value in zip(times, values):
        if time <= start:
            continue
        if time > final_time:
            break
        if (value - target) * step >= 0:
            t1, v1 = previous
            return t1 + (time - t1) * (target - v1) / (value - v1) - start
        previous = (time, value)
    raise FigureError("the wave never makes 1 - 1/e of its step")


def excursion(times, values, start, stop):
    """Largest distance of the wave from its value at start, over [start, stop]."""
    if stop <= start:
        raise FigureError("window ends before it starts")
    reference = value_at(times, values, start)
    inside = [values[k] for k in range(len(times)) if start <= times[k] <= stop]
    inside.append(value_at(times, values, stop))
    return max(abs(value - reference) for value in inside)


def open_loop(times, output, events):
    """Worst excursion of out over the open-loop windows (event kind 2) of a run."""
    windows = [(start, stop) for kind, start, stop in events if kind == 2]
    if not windows:
        raise FigureError("no open-loop window (event 2)")
    return max(excursion(times, output, start, stop) for start, stop in windows) * 1e3


def recovery_time(times, values, reference_time, start, stop, band=BAND_V):
    """Time from start until the wave stays within band of its value at reference_time."""
    reference = value_at(times, values, reference_time)
    return last_outside(times, values, start, stop, reference, band) - start


# SINK COMPLIANCE

def compliance(voltages, currents, ratio=0.99, reference_voltage=1.5):
    """Column voltage at which the sink's current is ratio times its current at reference_voltage."""
    pairs = sorted(zip(voltages, currents))
    voltages = [pair[0] for pair in pairs]
    currents = [pair[1] for pair in pairs]
    if voltages[0] > reference_voltage or voltages[-1] < reference_voltage:
        raise FigureError("sweep does not reach the reference voltage")
    reference = value_at(voltages, currents, reference_voltage)
    if reference <= 0:
        raise FigureError("sink carries no current at the reference voltage")
    threshold = ratio * reference
    for k in range(len(voltages) - 1, 0, -1):
        if voltages[k] > reference_voltage:
            continue
        if currents[k - 1] < threshold <= currents[k]:
            share = (threshold - currents[k - 1]) / (currents[k] - currents[k - 1])
            return voltages[k - 1] + share * (voltages[k] - voltages[k - 1])
    if currents[0] >= threshold:
        raise FigureError("sink never leaves saturation in the sweep")
    raise FigureError("no crossing of the compliance current")


# GATE STRESS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def length_of(text):
    """A SPICE length such as 0.45u, in metres."""
    try:
        if text[-1].lower() in SUFFIXES:
            return float(text[:-1]) * SUFFIXES[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise FigureError(f"cannot read the length '{text}'")


def subckt_devices(path, name):
    """(instance, drain, gate, source, model, L, bulk) of each MOS instance of one subcircuit."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6 and "mos" in words[5]:
            settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "l" not in settings:
                raise FigureError(f"{path}: {words[0]} has no length")
            devices.append((words[0], words[1], words[2], words[3], words[5],
                            length_of(settings["l"]), words[4]))
    if not found:
        raise FigureError(f"{path}: no subcircuit {name}")
    if not devices:
        raise FigureError(f"{path}: no MOS device in {name}")
    return devices


def gate_stress(devices, nodes, columns, shorter_than):
    """Count and largest |V(gate) - V(drain)|, either diffusion taken as the drain,
    of the hv devices shorter than a length, over every sample of the waves."""
    waves = dict(zip(nodes, columns))
    samples = len(columns[0])
    waves.setdefault("gnd", [0.0] * samples)
    count, worst = 0, 0.0
    for instance, drain, gate, source, model, length in (device[:6] for device in devices):
        if "_hv_" not in model or length >= shorter_than - 1e-12:
            continue
        for node in (drain, gate, source):
            if node not in waves:
                raise FigureError(f"no wave for node {node} of {instance}")
        count += 1
        for k in range(samples):
            gate_voltage = waves[gate][k]
            worst = max(worst, abs(gate_voltage - waves[drain][k]),
                        abs(gate_voltage - waves[source][k]))
    return count, worst


def node_waves(devices, nodes, columns, needed):
    waves = dict(zip(nodes, columns))
    waves.setdefault("gnd", [0.0] * len(columns[0]))
    for name in needed:
        if name not in waves:
            raise FigureError(f"no wave for {name}")
    for instance, drain, gate, source, *_ in devices:
        for node in (drain, gate, source):
            if node not in waves:
                raise FigureError(f"no wave for node {node} of {instance}")
    return waves


def stress_over_supply(devices, nodes, columns, supply="vdd"):
    """Largest |V(gate) - V(drain)| or |V(gate) - V(source)| of any hv device, less the
    supply at the same sample."""
    hv = [device for device in devices if "_hv_" in device[4]]
    if not hv:
        raise FigureError("no hv device")
    waves = node_waves(hv, nodes, columns, [supply])
    return max(max(abs(gate_voltage - drain_voltage), abs(gate_voltage - source_voltage)) - limit
               for _, drain, gate, source, *_ in hv
               for gate_voltage, drain_voltage, source_voltage, limit
               in zip(waves[gate], waves[drain], waves[source], waves[supply]))


def junction_forward(devices, nodes, columns):
    """Largest forward voltage from any drain or source junction to its bulk."""
    waves = node_waves(devices, nodes, columns, [device[6] for device in devices])
    worst = []
    for instance, drain, _, source, model, _, bulk in devices:
        if "nmos" in model:
            sign = 1.0
        elif "pmos" in model:
            sign = -1.0
        else:
            raise FigureError(f"{instance}: {model} is neither nmos nor pmos")
        worst += [sign * (body - diffusion) for node in (drain, source)
                  for diffusion, body in zip(waves[node], waves[bulk])]
    return max(worst)


# BENCHES

def resp(folder):
    rows = read_rows(os.path.join(folder, "held.txt"), "row", 4)
    currents = [row[1] for row in rows]
    outputs = [row[2] for row in rows]
    slope, deviation, span = log_fit(currents, outputs)
    droop = max(abs(row[3] - row[2]) for row in rows) * 1e3
    return {"slope_mv_dec": slope, "lin_dev_mv": deviation, "span_mv": span,
            "hold_droop_mv": droop}


def frame(folder):
    figures = resp(folder)
    return {"fit_dev_mv": figures["lin_dev_mv"], "frame_slope_mv_dec": figures["slope_mv_dec"],
            "frame_span_mv": figures["span_mv"], "hold_droop_mv": figures["hold_droop_mv"]}


def settle(folder):
    times, (column, output) = read_wave(os.path.join(folder, "settle.wave"), 2)
    events = read_rows(os.path.join(folder, "events.txt"), "event", 3)
    worst = {"col_sel_ns": None, "col_cal_ns": None, "out_sel_ns": None, "out_cal_ns": None}
    for kind, start, final_time in events:
        if kind not in (0, 1, 2):
            raise FigureError(f"event kind {kind:g} is not select (0), cal (1) or open loop (2)")
        if kind == 2:
            continue
        name = "sel" if kind == 0 else "cal"
        for node, values in (("col", column), ("out", output)):
            key = f"{node}_{name}_ns"
            time = settle_time(times, values, start, final_time) * 1e9
            worst[key] = time if worst[key] is None else max(worst[key], time)
    missing = [key for key, value in worst.items() if value is None]
    if missing:
        raise FigureError("no event for " + ", ".join(missing))
    worst["openloop_mv"] = open_loop(times, output, events)
    return worst


def recover(folder):
    times, (node,) = read_wave(os.path.join(folder, "recover.wave"), 1)
    ((reference_time, start, stop),) = read_rows(os.path.join(folder, "events.txt"), "recover", 3)
    return {"t_us": recovery_time(times, node, reference_time, start, stop) * 1e6}


def fpn(folder):
    _, (voltages, currents) = read_wave(os.path.join(folder, "sink.wave"), 2)
    ((column_cal,),) = read_rows(os.path.join(folder, "column.txt"), "vcol_cal", 1)
    knee = compliance(voltages, currents)
    times, (output,) = read_wave(os.path.join(folder, "open.wave"), 1)
    events = read_rows(os.path.join(folder, "events.txt"), "event", 3)
    return {"sink_compliance_mv": knee * 1e3, "sink_margin_mv": (column_cal - knee) * 1e3,
            "openloop_mv": open_loop(times, output, events)}


def ls(folder):
    names = read_names(os.path.join(folder, "ls.nodes"), "nodes")
    _, columns = read_wave(os.path.join(folder, "ls.wave"), len(names))
    devices = subckt_devices(os.path.join("ip", "hinlog_ls.sp"), "hinlog_ls")
    count, worst = gate_stress(devices, names, columns, 0.6e-6)
    _, every = gate_stress(devices, names, columns, 1.0)
    return {"short_hv_devices": count, "short_hv_vgd_v": worst, "hv_vgd_v": every,
            "hv_over_vdd_v": stress_over_supply(devices, names, columns),
            "junction_forward_v": junction_forward(devices, names, columns)}


def bias_step(folder):
    times, (reference, copy) = read_wave(os.path.join(folder, "bias_step.wave"), 2)
    ((start, final_time),) = read_rows(os.path.join(folder, "events.txt"), "step", 2)
    step = value_at(times, reference, final_time) - value_at(times, reference, start)
    figures = {"iref_step_mv": step * 1e3,
               "iref_tau_us": time_constant(times, reference, start, final_time) * 1e6}
    for name, values in (("iref", reference), ("ncopy", copy)):
        band = 0.01 * abs(value_at(times, values, final_time) - value_at(times, values, start))
        figures[f"{name}_settle_us"] = settle_time(times, values, start, final_time, band) * 1e6
    return figures


BENCHES = {"bias_step": bias_step, "ls": ls, "resp": resp, "frame": frame, "settle": settle, "recover": recover, "fpn": fpn}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print("usage: figures.py " + "|".join(sorted(BENCHES)), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
