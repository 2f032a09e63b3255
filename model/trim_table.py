#!/usr/bin/env python3
"""Trim table: the temperatures at which the slope-trim code changes."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "model_records.md"
SPICE_TABLE = ROOT / "benches" / "trim_table.inc"
DOC_TABLE = ROOT / "doc" / "trim_table.md"

TARGET = 47.0              # mV/dec
UNITS_ZERO = 122           # input units on at trim 0, equal to Cf
CODE_ZERO = 50             # unit code of trim 0
TRIM_MIN, TRIM_MAX = -21, 13
RANGE_C = (0.0, 70.0)
READING_C = 1.0            # accuracy of the temperature reading that the table assumes


class TableError(Exception):
    pass


def gain(trim):
    """Gain at a trim code, relative to the signed-off column."""
    return (UNITS_ZERO + trim) / UNITS_ZERO


def read_slopes(text):
    """(temperature, slope) pairs of the records' slope-against-temperature table."""
    lines = text.splitlines()
    try:
        start = lines.index("## Slope against temperature")
    except ValueError:
        raise TableError("no slope-against-temperature section") from None
    header = next((k for k in range(start, len(lines)) if lines[k].startswith("| temperature (C)")), None)
    if header is None:
        raise TableError("no slope table")
    points = []
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        try:
            points.append((float(cells[0]), float(cells[1])))
        except (IndexError, ValueError):
            raise TableError(f"unreadable row: {line}") from None
    points.sort()
    if len(points) < 2:
        raise TableError("fewer than two temperatures")
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if t1 == t0 or s1 <= s0:
            raise TableError(f"slope does not rise with temperature between {t0:g} and {t1:g} C")
    return points


def slope_at(points, temp):
    """Slope at a temperature, linear between the points and along the end segments beyond them."""
    pairs = list(zip(points, points[1:]))
    for (t0, s0), (t1, s1) in pairs:
        if temp <= t1:
            break
    return s0 + (s1 - s0) * (temp - t0) / (t1 - t0)


def temperature_at(points, slope):
    """Inverse of slope_at."""
    pairs = list(zip(points, points[1:]))
    for (t0, s0), (t1, s1) in pairs:
        if slope <= s1:
            break
    return t0 + (t1 - t0) * (slope - s0) / (s1 - s0)


def best_trim(points, temp):
    untrimmed = slope_at(points, temp)
    trim = min(range(TRIM_MIN, TRIM_MAX + 1), key=lambda k: abs(untrimmed * gain(k) - TARGET))
    return trim


def table(points):
    """Rows (trim, from C, to C) over the rated range, lowest temperature first.

    The code steps down as the slope rises. A step is taken where the two codes miss the
    target by the same amount, untrimmed slope = 2 TARGET / (g(k) + g(k - 1)).
    """
    low, high = RANGE_C
    first, last = best_trim(points, low), best_trim(points, high)
    if first in (TRIM_MIN, TRIM_MAX) or last in (TRIM_MIN, TRIM_MAX):
        raise TableError(f"code range {TRIM_MIN} to {TRIM_MAX} does not cover {low:g} to {high:g} C")
    rows, start = [], low
    for trim in range(first, last, -1):
        step = temperature_at(points, 2 * TARGET / (gain(trim) + gain(trim - 1)))
        rows.append((trim, start, step))
        start = step
    rows.append((last, start, high))
    return rows


def worst_residual(points, rows, samples=701):
    """Largest |trimmed slope / TARGET - 1| over the range, with the table read exactly."""
    worst = 0.0
    for k in range(samples):
        temp = RANGE_C[0] + (RANGE_C[1] - RANGE_C[0]) * k / (samples - 1)
        trim = next(row[0] for row in rows if temp <= row[2])
        worst = max(worst, abs(slope_at(points, temp) * gain(trim) / TARGET - 1))
    return worst


def trim_at(rows, temp):
    """Signed trim that the table gives at a temperature, as the .func reads it."""
    for trim, _, to in rows[:-1]:
        if temp < round(to, 2):
            return trim
    return rows[-1][0]


def read_spice_table(text):
    """Rows (trim, from C, to C) of a generated .func trim_table, the inverse of spice_text."""
    lines = [line for line in text.splitlines() if line.startswith(".func trim_table(t) {")]
    if len(lines) != 1 or not lines[0].endswith("}"):
        raise TableError("no .func trim_table(t) line")
    body = lines[0][len(".func trim_table(t) {"):-1].split(":")
    rows, start = [], RANGE_C[0]
    try:
        for step in body[:-1]:
            condition, trim = step.split("?")
            name, less, to = condition.split()
            if (name, less) != ("t", "<"):
                raise ValueError(step)
            rows.append((int(trim), start, float(to)))
            start = float(to)
        rows.append((int(body[-1]), start, RANGE_C[1]))
    except ValueError:
        raise TableError(f"unreadable .func trim_table: {lines[0]}") from None
    return rows


def spice_text(rows, source):
    steps = " ".join(f"t < {to:.2f} ? {trim} :" for trim, _, to in rows[:-1])
    return "\n".join([
        f"* Generated by model/trim_table.py from {source}. Do not edit by hand.",
        "* Signed trim for a temperature in C, as the system chooses it from the table.",
        f".func trim_table(t) {{{steps} {rows[-1][0]}}}",
        ""])


def doc_text(points, rows, source):
    coefficient = (slope_at(points, 28.0) - slope_at(points, 26.0)) / 2 / slope_at(points, 27.0)
    lines = [
        "# Trim table",
        "",
        f"Generated by `model/trim_table.py` from the typical-process slopes of `{source}`. "
        "Do not edit by hand.",
        "",
        f"The system writes the signed trim of the row that holds its temperature reading. A step "
        f"is {100 / UNITS_ZERO:.2f}% of the signed-off gain, and the code changes where the two "
        f"neighbouring codes miss {TARGET:g} mV/dec by the same amount. The table assumes a "
        f"temperature reading within +-{READING_C:g} C, which is {100 * READING_C * coefficient:.2f}% "
        "of slope.",
        "",
        "| from (C) | to (C) | trim | unit code | gain | slope at from (mV/dec) | slope at to (mV/dec) |",
        "|---|---|---|---|---|---|---|",
    ]
    for trim, start, to in rows:
        lines.append(f"| {start:.2f} | {to:.2f} | {trim} | {CODE_ZERO + trim} | {gain(trim):.4f} | "
                     f"{slope_at(points, start) * gain(trim):.2f} | {slope_at(points, to) * gain(trim):.2f} |")
    lines += ["", f"Largest residual over {RANGE_C[0]:g} to {RANGE_C[1]:g} C with an exact reading, "
              f"at the model's typical slope: {100 * worst_residual(points, rows):.2f}%.", ""]
    return "\n".join(lines)


def main(arguments, spice_table=SPICE_TABLE, doc_table=DOC_TABLE):
    source = pathlib.Path(arguments[0]) if arguments else RECORDS
    try:
        points = read_slopes(source.read_text())
        rows = table(points)
    except (OSError, TableError) as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1
    name = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
    spice_table.write_text(spice_text(rows, name))
    doc_table.write_text(doc_text(points, rows, name))
    print(f"wrote {spice_table} and {doc_table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
