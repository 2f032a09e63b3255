#!/usr/bin/env python3
"""Runs the column's shortest benches at the crossings and writes doc/crossings.md."""

import concurrent.futures
import os
import subprocess
import sys
import tomllib

CONFIG = "crossings/hinlog_crossings.toml"
MISMATCH_CONFIG = "crossings/hinlog_mismatch.toml"
SIGNOFF_CONFIG = "signoff/hinlog.toml"
BENCHES = ["ls", "nov", "pixdc", "cds", "stab", "kick", "recover", "settle", "resp", "power"]
OUTPUT = "doc/crossings.md"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_with_includes(path):
    """A configuration with the cells, benches and rows of the files that it includes."""
    config = load(path)
    include = config.pop("include", [])
    for other in [include] if isinstance(include, str) else include:
        for key, value in load_with_includes(os.path.join(ROOT, other)).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def rows_by_figure():
    """Rows of the sign-off configuration and its includes, keyed by BENCH.FIGURE."""
    rows = {}
    for row in load_with_includes(os.path.join(ROOT, SIGNOFF_CONFIG)).get("spec", []):
        rows.setdefault(row["figure"], []).append(row)
    return rows


def parse_summary(text, bench, corner):
    """Figures from the line 'BENCH CORNER: a=1, b=2' that `signoff sim` prints.

    A name printed more than once comes as a range 'a=0.1..0.2' and is left out.
    """
    lead = f"{bench} {corner}: "
    for line in text.splitlines():
        if line.startswith(lead):
            figures = {}
            for item in line[len(lead):].split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    return None
                low, dots, high = value.partition("..")
                try:
                    if dots:
                        float(low), float(high)
                        continue
                    figures[name.strip()] = float(value)
                except ValueError:
                    return None
            return figures
    return None


def parse_values(text, row):
    """(where, value) of each line of one row in a `values.csv` that `signoff sim` writes."""
    lines = text.splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ValueError("values.csv has no header row,where,value")
    found = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) < 3:
            raise ValueError(f"values.csv: cannot read '{line}'")
        if fields[0] == row:
            found.append((fields[1], float(fields[2])))
    if not found:
        raise ValueError(f"values.csv: no value of {row}")
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def outside(row, value):
    return (row.get("min") is not None and value < row["min"]) or \
           (row.get("max") is not None and value > row["max"])


def run(bench, corner):
    folder = os.path.join("build", "crossings", f"{bench}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = parse_summary(result.stdout, bench, corner)
    if result.returncode != 0 or figures is None:
        lead = f"{bench} {corner}: "
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        said = [line[len(lead):] for line in lines if line.startswith(lead)]
        return None, (said or lines or [f"exit {result.returncode}"])[-1]
    return figures, None


def run_mismatch():
    """Every sample of the mismatch record's one row, or the line that says why it stopped."""
    config = load(MISMATCH_CONFIG)
    (row,) = config["spec"]
    bench = row["figure"].split(".")[0]
    folder = os.path.join("build", "crossings", "mismatch")
    command = ["signoff", "sim", MISMATCH_CONFIG, bench, "-j", "2", "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        with open(os.path.join(folder, "spec", "values.csv")) as handle:
            values = parse_values(handle.read(), row["name"])
    except (OSError, ValueError) as error:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        return row, config["corner"][0], None, (lines or [str(error)])[-1]
    if result.returncode != 0 or len(values) != row["samples"]:
        return row, config["corner"][0], None, f"{len(values)} of {row['samples']} samples ran"
    return row, config["corner"][0], values, None


def mismatch_table(row, corner, values, error):
    lines = ["", f"## Mismatch at {corner['name']}", "",
             f"`{MISMATCH_CONFIG}`: {row['samples']} samples of `{row['figure']}` "
             f"({row['name']}, {limit_text(row)} {row.get('unit', '')}).", ""]
    if values is None:
        return lines + [f"- stopped: {error}"]
    lines += ["| sample | value |", "|---|---|"]
    for where, value in values:
        lines.append(f"| {where} | {value:.4g}" + (" **miss**" if outside(row, value) else "") + " |")
    return lines


def cell_views(config):
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return "extracted " + ", ".join(drawn) + ", the rest schematic" if drawn else "schematic"


def table(results, corners, rows, views, revision, mismatch):
    lines = [
        "# Crossings",
        "",
        f"Generated by `crossings/run.py` (`make crossings`) from `signoff sim` runs of "
        f"`{CONFIG}` on revision {revision}: {views}. Do not edit by hand.",
        "",
        "Each figure that a row of `signoff/hinlog.toml` reads is given at each crossing, with "
        "that row's limit. A figure outside the limit is marked **miss**; a run that stopped "
        "gives its last line. The sign-off corners themselves are in the README.",
        "",
    ]
    for corner in corners:
        lines.append(f"- `{corner['name']}`: {corner['process']}, {corner['vdd']:g} V, "
                     f"{corner['temp']:g} C, passives {corner.get('res', 'typ')}, "
                     f"vddl {corner.get('params', {}).get('vddl', 'default')} V")
    names = [corner["name"] for corner in corners]
    for bench in BENCHES:
        lines += ["", f"## {bench}", "",
                  "| figure | limit | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        failures = []
        figures = sorted(key.split(".", 1)[1] for key in rows if key.startswith(bench + "."))
        for figure in figures:
            for row in rows[f"{bench}.{figure}"]:
                if row.get("samples"):
                    continue
                cells = []
                for name in names:
                    values, error = results[(bench, name)]
                    if values is None:
                        cells.append("failed")
                    elif figure not in values:
                        cells.append("not printed")
                    else:
                        value = values[figure]
                        cells.append(f"{value:.4g}" + (" **miss**" if outside(row, value) else ""))
                lines.append(f"| {figure} ({row['name']}) | {limit_text(row)} | " + " | ".join(cells) + " |")
        for name in names:
            _, error = results[(bench, name)]
            if error:
                failures.append(f"- `{name}` stopped: {error}")
        if failures:
            lines += [""] + failures
    lines += mismatch_table(*mismatch)
    return "\n".join(lines) + "\n"


def main():
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    revision += " with uncommitted changes" if dirty else ""
    config = load(CONFIG)
    corners = config["corner"]
    common = load_with_includes(CONFIG)
    rows = rows_by_figure()
    workers = int(os.environ.get("CROSSING_JOBS", max(1, (os.cpu_count() or 2) // 2)))
    jobs = [(bench, corner["name"]) for corner in corners for bench in BENCHES]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        mismatch = pool.submit(run_mismatch)
        futures = {pool.submit(run, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            bench, name = futures[future]
            print(f"{bench} {name}: {'failed' if results[(bench, name)][0] is None else 'ran'}",
                  flush=True)
    with open(OUTPUT, "w") as handle:
        handle.write(table(results, corners, rows, cell_views(common), revision, mismatch.result()))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
