import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import schedule  # noqa: E402


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


FILES = {name: read(path) for name, path in (("rtl", "rtl/hinlog_seq.sv"),
                                             ("timepoints", "benches/timepoints.inc"),
                                             ("sequencer", "benches/sequencer.inc"),
                                             ("reduced", "benches/reduced_column.inc"))}


def problems(**changed):
    return schedule.check(**{**FILES, **changed})


# THE PROJECT AS IT STANDS

def test_schedule_and_time_points_agree():
    assert problems() == []


def test_rtl_cycles_known():
    cycles = schedule.rtl_switch_cycles(FILES["rtl"])
    assert sorted(cycles) == [0, 5, 7]
    assert cycles[5] == {"az", "amp"}
    assert cycles[7] == {"cal", "calen"}
    assert schedule.rtl_line_cycles(FILES["rtl"]) == 64


# PARTED SCHEDULES

def test_calibration_moved_in_rtl():
    rtl = FILES["rtl"].replace("6'd7: begin", "6'd8: begin")
    assert any("cycles [0, 5, 8]" in line for line in problems(rtl=rtl))


def test_calibration_moved_in_time_points():
    timepoints = FILES["timepoints"].replace(".param cal_cycle=7", ".param cal_cycle=8")
    found = problems(timepoints=timepoints)
    assert any("mark [0, 5, 8]" in line for line in found)
    assert any("no edge at cycle 8" in line for line in found)


def test_auto_zero_end_swapped_with_calibration():
    timepoints = (FILES["timepoints"].replace(".param amp_cycle=5", ".param amp_cycle=X")
                  .replace(".param cal_cycle=7", ".param cal_cycle=5").replace("amp_cycle=X", "amp_cycle=7"))
    assert any("does not end auto-zero" in line for line in problems(timepoints=timepoints))


def test_longer_line_in_rtl():
    rtl = FILES["rtl"].replace("logic [5:0] cycle;", "logic [6:0] cycle;")
    assert any("line = " in line and "6.25e-05" in line for line in problems(rtl=rtl))


def test_cosim_delay_changed():
    sequencer = FILES["sequencer"].replace("delay=10n", "delay=1n")
    assert any("first = " in line for line in problems(sequencer=sequencer))


def test_reduced_line_start_moved():
    reduced = FILES["reduced"].replace("first={ta}", "first={ta+tclk}")
    assert any("reduced column" in line for line in problems(reduced=reduced))


# MISSING OR GARBLED INPUT

def test_no_case_block_fails():
    with pytest.raises(schedule.ScheduleError):
        problems(rtl="module hinlog_seq; endmodule")


def test_missing_instance_fails():
    sequencer = FILES["sequencer"].replace("xtimepoints", "* xtimepoints")
    with pytest.raises(schedule.ScheduleError):
        problems(sequencer=sequencer)


def test_missing_cycle_name_fails():
    timepoints = FILES["timepoints"].replace(".param cal_cycle=7", "")
    with pytest.raises(schedule.ScheduleError):
        problems(timepoints=timepoints)


def test_garbled_expression_fails():
    with pytest.raises(schedule.ScheduleError):
        schedule.evaluate("__import__('os')", {})


def test_expression_known_value():
    assert schedule.evaluate("6.5*488.28125n + 10n", {}) == pytest.approx(3183.828125e-9, rel=1e-12)
    assert schedule.evaluate("16*tclk", {"tclk": 2.0}) == 32.0


def test_unknown_name_fails():
    with pytest.raises(schedule.ScheduleError):
        schedule.evaluate("16*tclock", {"tclk": 2.0})


def test_model_bench_marks_its_reduced_column_alike():
    wanted = schedule.instance_parameters(FILES["reduced"])
    lines = re.findall(r'"(xtimepoints hinlog_timepoints [^"]*)"', read("model/fit.py"))
    assert len(lines) == 1
    assert schedule.instance_parameters(lines[0]) == wanted
