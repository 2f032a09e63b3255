#!/usr/bin/env python3
"""Runs the column's shortest benches at the crossings and writes doc/crossings.md."""

import argparse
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
MISMATCH = "mismatch"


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


# RUNS
# A run is a bench with the parameters that a row's `at` sets, one value each; rows
# whose `at` lists several values are left to signoff.
def at_text(at):
    return ",".join(f"{name}={value}" for name, value in sorted(at.items()))


def run_key(bench, at):
    return f"{bench}@{at_text(at)}" if at else bench


def parse_run_key(key):
    bench, _, settings = key.partition("@")
    at = {}
    for item in filter(None, settings.split(",")):
        name, equals, value = item.partition("=")
        if not equals or not name:
            raise ValueError(f"run {key!r}: cannot read {item!r}")
        at[name] = int(value) if value.lstrip("-").isdigit() else float(value)
    return bench, at


def scalar_at(row):
    at = row.get("at", {})
    return None if any(isinstance(value, list) for value in at.values()) else at


def runs_of(rows):
    """Every bench of the table plain, then each bench with each single-valued `at` of its rows."""
    runs = [(bench, {}) for bench in BENCHES]
    for bench in BENCHES:
        for key in sorted(rows):
            if not key.startswith(bench + "."):
                continue
            for row in rows[key]:
                at = scalar_at(row)
                if at and (bench, at) not in runs:
                    runs.append((bench, at))
    return runs


def rows_of_run(rows, bench, at):
    """(figure, row) pairs that a run of bench at these parameters is judged by."""
    found = []
    for key in sorted(rows):
        if key.startswith(bench + "."):
            found += [(key.split(".", 1)[1], row) for row in rows[key]
                      if not row.get("samples") and scalar_at(row) == at]
    return found


def summary_head(head, bench, corner, at=None):
    """Whether 'BENCH CORNER [NAME=VALUE ...]' names this run; values compare as numbers."""
    words = head.split()
    if words[:2] != [bench, corner]:
        return False
    printed = {}
    for word in words[2:]:
        name, equals, value = word.partition("=")
        try:
            printed[name] = float(value)
        except ValueError:
            return False
        if not equals:
            return False
    return printed == {name: float(value) for name, value in (at or {}).items()}


def parse_summary(text, bench, corner, at=None):
    """Figures from the line 'BENCH CORNER: a=1, b=2' that `signoff sim` prints.

    A run at parameters has them after the corner ('resp tt trim_from_table=1.0: ...').
    A name printed more than once comes as a range 'a=0.1..0.2' and is left out.
    """
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        if colon and summary_head(head, bench, corner, at):
            figures = {}
            for item in rest.split(", "):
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


def run(bench, corner, at=None):
    folder = os.path.join("build", "crossings", f"{run_key(bench, at).replace('@', '_at_')}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    for name, value in sorted((at or {}).items()):
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = parse_summary(result.stdout, bench, corner, at)
    if result.returncode != 0 or figures is None:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        said = [line.partition(": ")[2] for line in lines
                if line.partition(": ")[1] and summary_head(line.partition(": ")[0], bench, corner, at)]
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


def trim_codes(corners):
    """Signed trim that the trim table gives at each crossing's temperature."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import trim_table
    with open(os.path.join(ROOT, "benches", "trim_table.inc")) as handle:
        rows = trim_table.read_spice_table(handle.read())
    return {corner["name"]: trim_table.trim_at(rows, corner["temp"]) for corner in corners}


def section(results, names, rows, bench, at, codes=None):
    """Lines of one run's section: a heading, a table of its rows and the runs that stopped."""
    heading = f"## {bench}" + (f" at {at_text(at)}" if at else "")
    lines = [heading, "", "| figure | limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    if at.get("trim_from_table") and codes:
        lines.append("| trim (table's code) | | " + " | ".join(str(codes[name]) for name in names) + " |")
    for figure, row in rows_of_run(rows, bench, at):
        cells = []
        for name in names:
            values, error = results[(run_key(bench, at), name)]
            if values is None:
                cells.append("failed")
            elif figure not in values:
                cells.append("not printed")
            else:
                value = values[figure]
                cells.append(f"{value:.4g}" + (" **miss**" if outside(row, value) else ""))
        lines.append(f"| {figure} ({row['name']}) | {limit_text(row)} | " + " | ".join(cells) + " |")
    failures = [f"- `{name}` stopped: {results[(run_key(bench, at), name)][1]}"
                for name in names if results[(run_key(bench, at), name)][1]]
    return lines + ([""] + failures if failures else [])


def split_sections(text):
    """The lines before the first '## ' heading, and each section keyed by its heading."""
    head, sections, current = [], {}, None
    for line in text.rstrip("\n").split("\n"):
        if line.startswith("## "):
            current = line
            sections[current] = []
        (sections[current] if current else head).append(line)
    return head, sections


def replace_sections(text, new):
    """text with the sections of new in place of those of the same heading, others added
    before the mismatch section."""
    head, sections = split_sections(text)
    order = list(sections)
    for heading, lines in new.items():
        if heading not in sections:
            mismatch = next((k for k, h in enumerate(order) if h.startswith("## Mismatch")), len(order))
            order.insert(mismatch, heading)
        sections[heading] = lines
    body = head[:]
    for heading in order:
        while body and body[-1] == "":
            body.pop()
        body += [""] + sections[heading]
    return "\n".join(body) + "\n"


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
    codes = trim_codes(corners)
    for bench, at in runs_of(rows):
        lines += [""] + section(results, names, rows, bench, at, codes)
    lines += mismatch_table(*mismatch)
    return "\n".join(lines) + "\n"


def revision_text():
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return revision + (" with uncommitted changes" if dirty else "")


def run_jobs(jobs, workers, mismatch=False):
    """Results keyed by (run key, corner), and the mismatch run's if asked for."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        mismatch_future = pool.submit(run_mismatch) if mismatch else None
        futures = {pool.submit(run, bench, name, at): (run_key(bench, at), name) for bench, at, name in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            key, name = futures[future]
            print(f"{key} {name}: {'failed' if results[(key, name)][0] is None else 'ran'}", flush=True)
        return results, mismatch_future.result() if mismatch_future else None


def main(arguments):
    parser = argparse.ArgumentParser(description="Runs the crossings and writes doc/crossings.md.")
    parser.add_argument("--only", action="append", metavar="RUN",
                        help="a run (resp, resp@trim_from_table=1 or mismatch) whose section alone "
                             "is rerun and replaced in the present document; may be repeated")
    parser.add_argument("--corners", help="crossings to run, comma-separated (with --only)")
    options = parser.parse_args(arguments)
    config = load(CONFIG)
    corners = config["corner"]
    if options.corners:
        if not options.only:
            parser.error("--corners needs --only, so the document keeps every crossing's column")
        wanted = options.corners.split(",")
        unknown = set(wanted) - {corner["name"] for corner in corners}
        if unknown:
            parser.error(f"no crossing {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner["name"] in wanted]
    common = load_with_includes(CONFIG)
    rows = rows_by_figure()
    runs = runs_of(rows)
    workers = int(os.environ.get("CROSSING_JOBS", max(1, (os.cpu_count() or 2) // 2)))
    revision = revision_text()

    if not options.only:
        jobs = [(bench, at, corner["name"]) for corner in corners for bench, at in runs]
        results, mismatch = run_jobs(jobs, workers, mismatch=True)
        with open(OUTPUT, "w") as handle:
            handle.write(table(results, corners, rows, cell_views(common), revision, mismatch))
        print(f"wrote {OUTPUT}")
        return 0

    chosen = [parse_run_key(key) for key in options.only if key != MISMATCH]
    for bench, at in chosen:
        if (bench, at) not in runs:
            parser.error(f"no run {run_key(bench, at)}; the runs are "
                         + ", ".join(run_key(*known) for known in runs) + f" and {MISMATCH}")
    jobs = [(bench, at, corner["name"]) for corner in corners for bench, at in chosen]
    results, mismatch = run_jobs(jobs, workers, mismatch=MISMATCH in options.only)
    names = [corner["name"] for corner in corners]
    codes = trim_codes(corners)
    note = (f"Rerun alone on revision {revision}, {cell_views(common)} "
            f"(`crossings/run.py --only {{key}}" + (f" --corners {options.corners}" if options.corners else "")
            + "`).")
    new = {}
    for bench, at in chosen:
        lines = section(results, names, rows, bench, at, codes)
        new[lines[0]] = lines[:2] + [note.format(key=run_key(bench, at)), ""] + lines[2:]
    if mismatch:
        lines = mismatch_table(*mismatch)[1:]
        new[lines[0]] = lines[:2] + [note.format(key=MISMATCH), ""] + lines[2:]
    with open(OUTPUT) as handle:
        text = handle.read()
    with open(OUTPUT, "w") as handle:
        handle.write(replace_sections(text, new))
    print(f"replaced {', '.join(new)} in {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
