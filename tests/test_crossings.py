import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))

import run  # noqa: E402


def test_summary_of_the_named_bench_and_corner():
    text = "ls tt: a=1, b=2\nls sf_3v6_0c: delay_ns=1.693, swing_pct=100, t=2.5e-06\nNot a sign-off.\n"
    assert run.parse_summary(text, "ls", "sf_3v6_0c") == {"delay_ns": 1.693, "swing_pct": 100.0,
                                                          "t": 2.5e-06}


def test_summary_leaves_out_ranges_of_repeated_names():
    text = "resp tt: held=0.048994..0.19808, slope_mv_dec=49.826, span_mv=149.09\n"
    assert run.parse_summary(text, "resp", "tt") == {"slope_mv_dec": 49.826, "span_mv": 149.09}
    assert run.parse_summary("resp tt: held=0.04..x, span_mv=1\n", "resp", "tt") is None


def test_summary_missing_or_garbled_is_none():
    assert run.parse_summary("ls tt: a=1\n", "ls", "fs_3v0_0c") is None
    assert run.parse_summary("ls fs_3v0_0c: ngspice: Error: Transient op failed\n", "ls", "fs_3v0_0c") is None
    assert run.parse_summary("", "ls", "fs_3v0_0c") is None


def test_limits_both_sides():
    row = {"min": 10, "max": 100}
    assert run.limit_text(row) == "10 to 100"
    assert run.outside(row, 9.9) and run.outside(row, 100.1)
    assert not run.outside(row, 10) and not run.outside(row, 100)
    assert run.limit_text({"max": 20}) == "at most 20" and run.outside({"max": 20}, 21)
    assert run.limit_text({"min": 60}) == "at least 60" and not run.outside({"min": 60}, 61)
    assert run.limit_text({"stretch": True}) == "reported" and not run.outside({}, 1e9)


def test_every_bench_of_the_table_is_configured():
    config = run.load_with_includes(os.path.join(ROOT, "benches", "column.toml"))
    names = {bench["name"] for bench in config["bench"]}
    assert set(run.BENCHES) <= names


def test_includes_add_up(tmp_path):
    (tmp_path / "shared.toml").write_text('[spice]\noptions = "x"\n[[bench]]\nname = "kick"\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "shared.toml"}"\n'
                                       '[[bench]]\nname = "resp"\n[[cell]]\nname = "a"\n')
    config = run.load_with_includes(str(tmp_path / "top.toml"))
    assert [bench["name"] for bench in config["bench"]] == ["kick", "resp"]
    assert config["spice"] == {"options": "x"} and config["cell"] == [{"name": "a"}]
    assert "include" not in config


def test_values_of_one_row_in_order():
    text = ("row,where,value,unit,netlist\n"
            "openloop_samples,fs_3v6_70c sample 1,55.75,mV,schematic\n"
            "other,tt,1,mV,schematic\n"
            "openloop_samples,fs_3v6_70c sample 2,27.5,mV,extracted\n")
    assert run.parse_values(text, "openloop_samples") == [("fs_3v6_70c sample 1", 55.75),
                                                         ("fs_3v6_70c sample 2", 27.5)]


def test_values_missing_row_or_garbled_fail():
    header = "row,where,value,unit,netlist\n"
    for text in ("", "a,b\n", header, header + "openloop_samples,x\n",
                 header + "openloop_samples,x,nan?,mV,schematic\n"):
        try:
            run.parse_values(text, "openloop_samples")
        except ValueError:
            continue
        raise AssertionError(f"accepted {text!r}")


def test_mismatch_table_marks_a_miss():
    row = {"name": "openloop_samples", "figure": "fpn.openloop_mv", "max": 150, "samples": 2,
           "unit": "mV"}
    corner = {"name": "fs_3v6_70c"}
    lines = run.mismatch_table(row, corner, [("s1", 151.0), ("s2", 149.0)], None)
    assert "| s1 | 151 **miss** |" in lines and "| s2 | 149 |" in lines
    assert run.mismatch_table(row, corner, None, "stopped")[-1] == "- stopped: stopped"


# RUNS AT A ROW'S PARAMETERS

TRIM_ROWS = {
    "resp.slope_mv_dec": [{"name": "slope", "figure": "resp.slope_mv_dec", "min": 35, "max": 65},
                          {"name": "trim_slope", "figure": "resp.slope_mv_dec", "min": 46, "max": 48,
                           "at": {"trim_from_table": 1}}],
    "resp.span_mv": [{"name": "span", "figure": "resp.span_mv", "min": 105, "max": 195}],
    "power.total_uw": [{"name": "power", "figure": "power.total_uw", "max": 60,
                        "at": {"vdd": [3.0, 3.6]}}],
}


def test_run_keys_round_trip():
    assert run.run_key("resp", {}) == "resp"
    assert run.run_key("resp", {"trim_from_table": 1}) == "resp@trim_from_table=1"
    assert run.parse_run_key("resp@trim_from_table=1") == ("resp", {"trim_from_table": 1})
    assert run.parse_run_key("ls@vddl=1.08") == ("ls", {"vddl": 1.08})
    assert run.parse_run_key("resp") == ("resp", {})
    try:
        run.parse_run_key("resp@trim_from_table")
    except ValueError:
        return
    raise AssertionError("accepted a setting without a value")


def test_rows_with_a_single_valued_at_get_a_run_of_their_own():
    runs = run.runs_of(TRIM_ROWS)
    assert runs[:len(run.BENCHES)] == [(bench, {}) for bench in run.BENCHES]
    assert runs[len(run.BENCHES):] == [("resp", {"trim_from_table": 1})]
    assert [row["name"] for _, row in run.rows_of_run(TRIM_ROWS, "resp", {})] == ["slope", "span"]
    assert [row["name"] for _, row in run.rows_of_run(TRIM_ROWS, "resp", {"trim_from_table": 1})] == ["trim_slope"]
    assert run.rows_of_run(TRIM_ROWS, "power", {}) == []


def test_the_signoff_rows_include_the_trimmed_slope():
    assert ("resp", {"trim_from_table": 1}) in run.runs_of(run.rows_by_figure())


def test_trimmed_section_gives_codes_and_misses():
    results = {("resp@trim_from_table=1", "a"): ({"slope_mv_dec": 47.2}, None),
               ("resp@trim_from_table=1", "b"): ({"slope_mv_dec": 48.3}, None),
               ("resp@trim_from_table=1", "c"): (None, "Timestep too small")}
    lines = run.section(results, ["a", "b", "c"], TRIM_ROWS, "resp", {"trim_from_table": 1},
                        {"a": 7, "b": -18, "c": 7})
    assert lines[0] == "## resp at trim_from_table=1"
    assert "| trim (table's code) | | 7 | -18 | 7 |" in lines
    assert "| slope_mv_dec (trim_slope) | 46 to 48 | 47.2 | 48.3 **miss** | failed |" in lines
    assert lines[-1] == "- `c` stopped: Timestep too small"


def test_codes_of_the_crossings_come_from_the_table():
    codes = run.trim_codes([{"name": "cold", "temp": 0}, {"name": "hot", "temp": 70}])
    assert codes["cold"] > codes["hot"]


def test_sections_are_replaced_or_added_before_mismatch():
    text = "# Crossings\n\nhead\n\n## ls\n\nold ls\n\n## resp\n\nold resp\n\n## Mismatch at x\n\nm\n"
    new = {"## resp": ["## resp", "", "new resp"],
           "## resp at trim_from_table=1": ["## resp at trim_from_table=1", "", "trimmed"]}
    assert run.replace_sections(text, new) == (
        "# Crossings\n\nhead\n\n## ls\n\nold ls\n\n## resp\n\nnew resp\n\n"
        "## resp at trim_from_table=1\n\ntrimmed\n\n## Mismatch at x\n\nm\n")


def test_summary_of_a_run_at_parameters():
    text = ("resp tt: slope_mv_dec=49.5\n"
            "resp tt trim_from_table=1.0: slope_mv_dec=47.1, span_mv=141\n")
    assert run.parse_summary(text, "resp", "tt") == {"slope_mv_dec": 49.5}
    assert run.parse_summary(text, "resp", "tt", {"trim_from_table": 1}) == {"slope_mv_dec": 47.1,
                                                                              "span_mv": 141.0}
    assert run.parse_summary(text, "resp", "tt", {"trim_from_table": 0}) is None
    assert run.parse_summary("ls tt vddl=1.2: delay_ns=2.9\n", "ls", "tt", {"vddl": 1.2}) == {"delay_ns": 2.9}
