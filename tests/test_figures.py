import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CURRENTS = [1e-11 * 10 ** (k / 2) for k in range(7)]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# LINE FIT

def test_fit_known_slope_and_span():
    outputs = [0.5 - 0.047 * math.log10(current) for current in CURRENTS]
    slope, deviation, span = figures.log_fit(CURRENTS, outputs)
    assert slope == pytest.approx(47.0, abs=1e-6)
    assert deviation == pytest.approx(0.0, abs=1e-6)
    assert span == pytest.approx(141.0, abs=1e-6)


def test_fit_sign_follows_light():
    rising = [0.5 + 0.047 * math.log10(current) for current in CURRENTS]
    slope, _, span = figures.log_fit(CURRENTS, rising)
    assert slope == pytest.approx(-47.0, abs=1e-6)
    assert span == pytest.approx(-141.0, abs=1e-6)


def test_fit_deviation_of_one_bent_row():
    outputs = [0.5 - 0.047 * math.log10(current) for current in CURRENTS]
    outputs[3] += 0.007
    _, deviation, _ = figures.log_fit(CURRENTS, outputs)
    # the fit moves towards the bent row by 1/7 of its step, and the rows keep symmetric x
    assert deviation == pytest.approx(7.0 * 6 / 7, abs=1e-6)


def test_fit_rows_in_any_order():
    outputs = [0.5 - 0.047 * math.log10(current) for current in CURRENTS]
    order = [4, 0, 6, 2, 1, 5, 3]
    slope, _, span = figures.log_fit([CURRENTS[k] for k in order], [outputs[k] for k in order])
    assert slope == pytest.approx(47.0)
    assert span == pytest.approx(141.0)


def test_fit_refuses_too_few_or_bad_rows():
    with pytest.raises(figures.FigureError):
        figures.log_fit(CURRENTS[:2], [0.1, 0.2])
    with pytest.raises(figures.FigureError):
        figures.log_fit([1e-9, 0.0, 1e-8], [0.1, 0.2, 0.3])


# SETTLING

def exponential(start, final, step, tau, stop, points=4000):
    times = [start + stop * k / points for k in range(points + 1)]
    values = [final + step * math.exp(-(time - start) / tau) for time in times]
    return times, values


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_settle_of_an_exponential(step):
    tau = 50e-9
    times, values = exponential(1e-6, 1.0, step, tau, 2e-6)
    time = figures.settle_time(times, values, 1e-6, 2.9e-6)
    assert time == pytest.approx(tau * math.log(0.2 / 2e-3), rel=2e-3)


def test_settle_inside_band_from_the_start():
    times = [0.0, 1e-6, 2e-6]
    values = [1.0005, 1.0, 1.0]
    assert figures.settle_time(times, values, 0.0, 2e-6) == 0.0


def test_settle_sees_a_late_excursion():
    times = [0.0, 1e-6, 1.1e-6, 1.2e-6, 2e-6]
    values = [1.0, 1.0, 1.01, 1.0, 1.0]
    time = figures.settle_time(times, values, 0.0, 2e-6)
    assert time == pytest.approx(1.1e-6 + 0.1e-6 * 0.8, rel=1e-6)


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_time_constant_of_an_exponential(step):
    tau = 50e-9
    times, values = exponential(1e-6, 1.0, -step, tau, 2e-6)
    assert figures.time_constant(times, values, 1e-6, 2.9e-6) == pytest.approx(tau, rel=2e-3)


def test_time_constant_needs_a_step():
    times = [0.0, 1e-6, 2e-6]
    with pytest.raises(figures.FigureError):
        figures.time_constant(times, [1.0, 1.0, 1.0], 0.0, 2e-6)


def test_recovery_from_below():
    tau = 100e-6
    times, values = exponential(0.0, 2.0, -0.1, tau, 1e-3)
    assert figures.recovery_time(times, values, 1e-3, 0.0, 1e-3) == pytest.approx(
        tau * math.log(0.1 / 2e-3), rel=2e-3)


def test_recovery_that_never_comes_lasts_the_window():
    times = [0.0, 1e-3]
    values = [1.0, 1.0]
    assert figures.recovery_time(times, [1.1, 1.05], 0.0, 0.0, 1e-3) == pytest.approx(1e-3)


def test_settle_bench_takes_the_worst_line_in_either_order(tmp_path):
    fast = exponential(1e-6, 1.0, 0.1, 20e-9, 4e-6)
    slow = exponential(5e-6, 1.0, 0.1, 80e-9, 4e-6)
    lines = []
    for k in range(len(fast[0])):
        lines.append(f"{fast[0][k]:.9e} {fast[1][k]:.9e} {fast[1][k]:.9e}")
    for k in range(1, len(slow[0])):
        lines.append(f"{slow[0][k]:.9e} {slow[1][k]:.9e} {slow[1][k]:.9e}")
    write(tmp_path, "settle.wave", "\n".join(lines) + "\n")
    expected_fast = 20e-9 * math.log(0.1 / 2e-3) * 1e9
    expected_slow = 80e-9 * math.log(0.1 / 2e-3) * 1e9
    for first, second in ((0, 1), (1, 0)):
        kinds = [first, second]
        write(tmp_path, "events.txt",
              f"event {kinds[0]} 1e-6 4.9e-6\nevent {kinds[1]} 5e-6 8.9e-6\nevent 2 1e-6 2e-6\n")
        result = figures.settle(str(tmp_path))
        slow_name = "sel" if second == 0 else "cal"
        fast_name = "sel" if first == 0 else "cal"
        assert result[f"col_{slow_name}_ns"] == pytest.approx(expected_slow, rel=5e-3)
        assert result[f"out_{fast_name}_ns"] == pytest.approx(expected_fast, rel=5e-3)
    write(tmp_path, "events.txt",
          "event 0 1e-6 4.9e-6\nevent 0 5e-6 8.9e-6\nevent 1 1e-6 4.9e-6\nevent 2 1e-6 2e-6\n")
    assert figures.settle(str(tmp_path))["col_sel_ns"] == pytest.approx(expected_slow, rel=5e-3)
    write(tmp_path, "events.txt",
          "event 0 5e-6 8.9e-6\nevent 0 1e-6 4.9e-6\nevent 1 1e-6 4.9e-6\nevent 2 1e-6 2e-6\n")
    assert figures.settle(str(tmp_path))["col_sel_ns"] == pytest.approx(expected_slow, rel=5e-3)


# OPEN-LOOP EXCURSION

def ramp_and_return(peak):
    """out at 1.2 V, a ramp to 1.2 + peak over 40 ns from 1 us, then back by 200 ns."""
    times = [0.0, 1e-6, 1.04e-6, 1.2e-6, 3e-6]
    values = [1.2, 1.2, 1.2 + peak, 1.2, 1.2]
    return times, values


@pytest.mark.parametrize("peak", [0.08, -0.08])
def test_excursion_of_a_known_ramp_in_either_sign(peak):
    times, values = ramp_and_return(peak)
    assert figures.excursion(times, values, 1e-6, 1.2e-6) == pytest.approx(0.08)


def test_excursion_is_taken_from_the_window_start():
    times, values = ramp_and_return(0.08)
    # from 1.02 us the wave starts at 1.24 V, so the farthest point is the return to 1.2 V
    assert figures.excursion(times, values, 1.02e-6, 1.5e-6) == pytest.approx(0.04)
    # a window that ends halfway up the ramp sees half of it
    assert figures.excursion(times, values, 1e-6, 1.02e-6) == pytest.approx(0.04)


def test_open_loop_takes_the_worst_window_in_either_order():
    times = [0.0, 1e-6, 1.04e-6, 1.2e-6, 5e-6, 5.04e-6, 5.2e-6, 8e-6]
    values = [1.2, 1.2, 1.25, 1.2, 1.2, 1.13, 1.2, 1.2]
    for order in ((1e-6, 5e-6), (5e-6, 1e-6)):
        events = [(2, start, start + 2e-7) for start in order] + [(0, 1e-6, 2e-6)]
        assert figures.open_loop(times, values, events) == pytest.approx(70.0)


def test_open_loop_needs_its_window():
    times, values = ramp_and_return(0.08)
    with pytest.raises(figures.FigureError):
        figures.open_loop(times, values, [(0, 1e-6, 2e-6), (1, 1e-6, 2e-6)])
    with pytest.raises(figures.FigureError):
        figures.excursion(times, values, 2e-6, 1e-6)


# SINK COMPLIANCE

def sink_sweep(knee):
    voltages = [k * 0.01 for k in range(161)]
    currents = [1e-6 * (1 + 0.001 * voltage) * math.tanh(3 * voltage / knee) for voltage in voltages]
    return voltages, currents


def test_compliance_of_a_known_sink():
    voltages, currents = sink_sweep(0.3)
    knee = figures.compliance(voltages, currents)
    reference = 1e-6 * 1.0015 * math.tanh(15)
    # tanh(3 v / 0.3) = 0.99 * reference / (1e-6 * (1 + 0.001 v)), solved to 1 uV
    low, high = 0.0, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        value = 1e-6 * (1 + 0.001 * middle) * math.tanh(10 * middle)
        low, high = (middle, high) if value < 0.99 * reference else (low, middle)
    assert knee == pytest.approx(low, abs=2e-3)
    assert 0.2 < knee < 0.3


def test_compliance_doubles_with_the_knee():
    small = figures.compliance(*sink_sweep(0.2))
    large = figures.compliance(*sink_sweep(0.4))
    assert large == pytest.approx(2 * small, rel=0.05)


def test_compliance_needs_the_reference_point():
    voltages, currents = sink_sweep(0.3)
    with pytest.raises(figures.FigureError):
        figures.compliance(voltages[:100], currents[:100])


def test_sink_margin_from_files(tmp_path):
    voltages, currents = sink_sweep(0.3)
    write(tmp_path, "sink.wave",
          "".join(f"{v + 1e-3:.6e} {v:.6e} {i:.6e}\n" for v, i in zip(voltages, currents)))
    write(tmp_path, "column.txt", "vcol_cal 0.75\n")
    write(tmp_path, "open.wave", "0 1.2\n1e-6 1.2\n2e-6 1.2\n")
    write(tmp_path, "events.txt", "event 2 0 2e-6\n")
    result = figures.fpn(str(tmp_path))
    assert result["sink_margin_mv"] == pytest.approx(750 - result["sink_compliance_mv"])
    assert result["sink_margin_mv"] > 0


# FILES

def test_resp_from_the_case_file(tmp_path):
    with open(os.path.join(CASES, "held_ideal.txt")) as handle:
        write(tmp_path, "held.txt", handle.read())
    result = figures.resp(str(tmp_path))
    assert result["slope_mv_dec"] == pytest.approx(47.0, abs=0.01)
    assert result["span_mv"] == pytest.approx(141.0, abs=0.01)
    assert result["hold_droop_mv"] == pytest.approx(0.5, abs=0.01)


def test_bias_step_from_files(tmp_path):
    # iref 2.5 mV up with tau 0.27 us, the copy 9.8 nA down with 0.3 us, from 2 us
    lines = []
    for k in range(14001):
        time = k * 1e-9
        rise = 0.0 if time < 2e-6 else 1 - math.exp(-(time - 2e-6) / 0.27e-6)
        fall = 0.0 if time < 2e-6 else 1 - math.exp(-(time - 2e-6) / 0.3e-6)
        lines.append(f"{time:.9e} {0.848 + 2.5e-3 * rise:.9e} {-1e-6 - 9.8e-9 * fall:.9e}\n")
    write(tmp_path, "bias_step.wave", "".join(lines))
    write(tmp_path, "events.txt", "step 2e-6 14e-6\n")
    result = figures.bias_step(str(tmp_path))
    assert result["iref_step_mv"] == pytest.approx(2.5, rel=1e-6)
    assert result["iref_tau_us"] == pytest.approx(0.27, rel=2e-3)
    assert result["iref_settle_us"] == pytest.approx(0.27 * math.log(100), rel=2e-3)
    assert result["ncopy_settle_us"] == pytest.approx(0.3 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("text", [
    "",
    "row 0 1e-11 0.6\n",
    "row 0 1e-11 0.6 0.6\nrow 1 3e-11 nan 0.5\nrow 2 1e-10 0.5 0.5\n",
    "row 0 1e-11 0.6 0.6\nrow 1 3e-11 x 0.5\nrow 2 1e-10 0.5 0.5\n",
    "col 0 1e-11 0.6 0.6\nrow 1 3e-11 0.5 0.5\nrow 2 1e-10 0.5 0.5\n",
])
def test_garbled_held_file_fails(tmp_path, text):
    write(tmp_path, "held.txt", text)
    with pytest.raises(figures.FigureError):
        figures.resp(str(tmp_path))


def test_missing_file_fails_on_the_command_line(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for bench in ("bias_step", "ls", "resp", "frame", "settle", "recover", "fpn"):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "figures.py"), bench],
                                env=environment, capture_output=True, text=True)
        assert result.returncode != 0
        assert "=" not in result.stdout


def test_unknown_bench_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "figures.py"), "nokit"],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_backwards_wave_fails(tmp_path):
    write(tmp_path, "recover.wave", "0 1\n2e-6 1\n1e-6 1\n")
    write(tmp_path, "events.txt", "recover 0 0 2e-6\n")
    with pytest.raises(figures.FigureError):
        figures.recover(str(tmp_path))


# GATE STRESS

STRESS_CELL = os.path.join(CASES, "stress_cell.sp")


def test_devices_of_one_subcircuit():
    devices = figures.subckt_devices(STRESS_CELL, "stress")
    assert [device[0] for device in devices] == ["xshort", "xlong", "xlv"]
    assert devices[0][1:5] == ("mid", "in", "gnd", "sg13_hv_nmos")
    assert devices[0][5] == pytest.approx(0.45e-6)
    assert devices[1][1:5] == ("out", "mid", "vdd", "sg13_hv_pmos")
    assert devices[1][5] == pytest.approx(0.6e-6)
    assert [device[6] for device in devices] == ["gnd", "vdd", "vdd"]


def test_devices_of_a_missing_subcircuit_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.subckt_devices(STRESS_CELL, "nokit")
    with pytest.raises(figures.FigureError):
        figures.subckt_devices(str(tmp_path / "none.sp"), "stress")
    write(tmp_path, "bad.sp", ".subckt stress a\nxm a a a a sg13_hv_nmos w=1u l=0.4q\n.ends\n")
    with pytest.raises(figures.FigureError):
        figures.subckt_devices(str(tmp_path / "bad.sp"), "stress")


def stress_waves(in_peak, mid_low):
    nodes = ["in", "mid", "out", "vdd", "in2"]
    columns = [[0.0, in_peak, 0.0], [3.3, mid_low, 3.3], [0.0, 3.3, 0.0], [3.3, 3.3, 3.3],
               [0.0, 0.0, 0.0]]
    return nodes, columns


def test_gate_stress_of_the_short_device_only():
    devices = figures.subckt_devices(STRESS_CELL, "stress")
    nodes, columns = stress_waves(1.2, 0.0)
    # xshort: gate in, drain mid; 3.3 V while in is low and mid is high
    assert figures.gate_stress(devices, nodes, columns, 0.6e-6) == (1, pytest.approx(3.3))
    nodes, columns = stress_waves(1.2, -0.4)
    assert figures.gate_stress(devices, nodes, columns, 0.6e-6) == (1, pytest.approx(3.3))
    # every hv device: xlong's gate mid at -0.4 V against its source at vdd
    assert figures.gate_stress(devices, nodes, columns, 1.0)[1] == pytest.approx(3.7)


def test_gate_stress_takes_either_diffusion():
    swapped = [("xshort", "gnd", "in", "mid", "sg13_hv_nmos", 0.45e-6)]
    straight = [("xshort", "mid", "in", "gnd", "sg13_hv_nmos", 0.45e-6)]
    nodes, columns = stress_waves(2.0, 0.5)
    assert figures.gate_stress(swapped, nodes, columns, 0.6e-6) == \
        figures.gate_stress(straight, nodes, columns, 0.6e-6)
    assert figures.gate_stress(straight, nodes, columns, 0.6e-6)[1] == pytest.approx(3.3)


def test_gate_stress_with_no_short_device_and_a_missing_node():
    devices = figures.subckt_devices(STRESS_CELL, "stress")
    nodes, columns = stress_waves(1.2, 0.0)
    assert figures.gate_stress(devices, nodes, columns, 0.3e-6) == (0, 0.0)
    with pytest.raises(figures.FigureError):
        figures.gate_stress(devices, nodes[:1] + nodes[2:], columns[:1] + columns[2:], 0.6e-6)


@pytest.mark.parametrize("text", ["", "nodes\n", "wave in out\n", "nodes in in\n"])
def test_garbled_names_fail(tmp_path, text):
    write(tmp_path, "ls.nodes", text)
    write(tmp_path, "ls.wave", "0 1 2\n1e-9 1 2\n")
    with pytest.raises(figures.FigureError):
        figures.ls(str(tmp_path))


# STRESS OVER THE SUPPLY

def test_stress_over_supply_of_a_dip():
    devices = figures.subckt_devices(STRESS_CELL, "stress")
    # xlong: gate mid at -0.4 V against its source at vdd
    nodes, columns = stress_waves(1.2, -0.4)
    assert figures.stress_over_supply(devices, nodes, columns) == pytest.approx(0.4)
    # no dip: xshort holds exactly vdd while in is low
    nodes, columns = stress_waves(1.2, 0.0)
    assert figures.stress_over_supply(devices, nodes, columns) == pytest.approx(0.0)


def test_stress_under_the_supply_is_negative():
    devices = [("xlong", "out", "mid", "vdd", "sg13_hv_pmos", 0.6e-6, "vdd")]
    nodes = ["mid", "out", "vdd"]
    columns = [[1.0, 0.3], [3.0, 3.0], [3.3, 3.3]]
    assert figures.stress_over_supply(devices, nodes, columns) == pytest.approx(-0.3)


def test_stress_over_supply_takes_the_supply_at_the_same_sample():
    devices = [("xlong", "out", "mid", "vdd", "sg13_hv_pmos", 0.6e-6, "vdd")]
    nodes = ["mid", "out", "vdd"]
    # 3.2 V while vdd sags to 3.0 V; 3.25 V against the full 3.3 V
    columns = [[0.0, 0.0, 0.0], [3.25, 3.2, 0.0], [3.3, 3.0, 3.3]]
    assert figures.stress_over_supply(devices, nodes, columns) == pytest.approx(0.2)


def test_stress_over_supply_takes_the_worst_device_in_either_order():
    first = ("xa", "a", "ga", "gnd", "sg13_hv_nmos", 0.6e-6, "gnd")
    second = ("xb", "b", "gb", "gnd", "sg13_hv_nmos", 0.6e-6, "gnd")
    nodes = ["a", "ga", "b", "gb", "vdd"]
    columns = [[3.35], [0.0], [-0.15], [3.3], [3.3]]
    for devices in ([first, second], [second, first]):
        assert figures.stress_over_supply(devices, nodes, columns) == pytest.approx(0.15)


def test_stress_over_supply_skips_thin_oxide():
    devices = figures.subckt_devices(STRESS_CELL, "stress")
    nodes, columns = stress_waves(1.2, 0.0)
    columns[4] = [-2.0, -2.0, -2.0]
    assert figures.stress_over_supply(devices, nodes, columns) == pytest.approx(0.0)
    with pytest.raises(figures.FigureError):
        figures.stress_over_supply(devices[2:], nodes, columns)


def test_stress_over_supply_needs_every_wave():
    devices = figures.subckt_devices(STRESS_CELL, "stress")
    nodes, columns = stress_waves(1.2, -0.4)
    with pytest.raises(figures.FigureError):
        figures.stress_over_supply(devices, nodes[:3] + nodes[4:], columns[:3] + columns[4:])
    with pytest.raises(figures.FigureError):
        figures.stress_over_supply(devices, nodes, columns, supply="vddh")
    with pytest.raises(figures.FigureError):
        figures.stress_over_supply(devices, nodes[1:], columns[1:])


# JUNCTIONS

def test_junction_forward_of_either_type():
    nmos = ("xn", "a", "g", "gnd", "sg13_hv_nmos", 0.6e-6, "gnd")
    pmos = ("xp", "b", "g", "vdd", "sg13_hv_pmos", 0.6e-6, "vdd")
    nodes = ["a", "b", "g", "vdd"]
    # a dips to -0.3 V below the substrate, b rises 0.2 V over its well
    columns = [[0.0, -0.3, 1.0], [3.3, 3.5, 3.3], [0.0, 0.0, 0.0], [3.3, 3.3, 3.3]]
    for devices in ([nmos, pmos], [pmos, nmos]):
        assert figures.junction_forward(devices, nodes, columns) == pytest.approx(0.3)
    assert figures.junction_forward([pmos], nodes, columns) == pytest.approx(0.2)


def test_junction_at_rest_and_reverse_biased():
    nmos = ("xn", "a", "g", "gnd", "sg13_hv_nmos", 0.6e-6, "gnd")
    nodes = ["a", "g"]
    assert figures.junction_forward([nmos], nodes, [[1.0, 2.0], [0.0, 0.0]]) == pytest.approx(0.0)
    nmos = ("xn", "a", "g", "a", "sg13_hv_nmos", 0.6e-6, "gnd")
    assert figures.junction_forward([nmos], nodes, [[1.0, 2.0], [0.0, 0.0]]) == pytest.approx(-1.0)


def test_junction_needs_a_type_and_its_bulk():
    nodes = ["a", "g"]
    columns = [[0.0, -0.3], [0.0, 0.0]]
    with pytest.raises(figures.FigureError):
        figures.junction_forward([("xr", "a", "g", "gnd", "rhigh", 0.6e-6, "gnd")], nodes, columns)
    with pytest.raises(figures.FigureError):
        figures.junction_forward([("xp", "a", "g", "gnd", "sg13_hv_pmos", 0.6e-6, "well")],
                                 nodes, columns)
