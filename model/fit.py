#!/usr/bin/env python3
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import BAND_V, FigureError, last_outside, log_fit  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import trim_table  # noqa: E402

MODEL = ROOT / "model"
TCLK = 488.28125e-9
ROWS = [1e-11 * 10 ** (k / 2) for k in range(7)]      # resp's seven rows
IDLE_LIGHT = 1e-9
TRIM_LINES = [f"trim{bit}" for bit in range(6)] + [f"trim{bit}_bar" for bit in range(6)]

# CAPACITOR UNITS
# Every unit of the code stays on inm, to col or to vref, so the loop's noise gain
# does not move with the code.
CF_UNITS = trim_table.UNITS_ZERO
CIN_UNITS = 72
TRIM_UNITS = 63
CODE_ZERO = trim_table.CODE_ZERO
CODE_ENDS = (CODE_ZERO + trim_table.TRIM_MIN, CODE_ZERO + trim_table.TRIM_MAX)   # the sequencer's clamp
NOISE_GAIN = (CF_UNITS + CIN_UNITS + TRIM_UNITS) / CF_UNITS


class FitError(RuntimeError):
    pass


# MEASUREMENTS
def slope_mv_dec(currents, held):
    """Fall of the held output per decade of photocurrent, least squares, in mV."""
    if not all(math.isfinite(value) for value in held):
        raise FitError("held output is not a number")
    return log_fit(list(currents), list(held))[0]


def slope_error_pct(model, transistors):
    if transistors == 0:
        raise FitError("transistor slope is zero")
    return abs(model / transistors - 1.0) * 100.0


def read_figures(text, names):
    """Values of 'name = number' lines; every name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            name = parts[0].strip()
            if name in found:
                raise FitError(f"{name} printed twice")
            try:
                found[name] = float(parts[1])
            except ValueError:
                raise FitError(f"{name}: unreadable value {parts[1].strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("missing " + ", ".join(missing))
    return found


def read_held(text, rows):
    """Held outputs of the model's 'held ROW IPH HELD LATE' lines, rows in order."""
    held = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "held":
            if len(words) != 5:
                raise FitError(f"unreadable line {line!r}")
            held[int(words[1])] = float(words[3])
    if sorted(held) != list(range(rows)):
        raise FitError(f"model printed rows {sorted(held)}, wanted 0 to {rows - 1}")
    return [held[k] for k in range(rows)]


# FITS
def fit_pixel_law(current, pd):
    """pd = PD0 - NUT ln(I / 1 nA) - NUT sqrt(I / ISPEC), by linear least squares."""
    current = np.asarray(current, dtype=float)
    basis = np.column_stack([np.ones_like(current), -np.log(current / 1e-9), -np.sqrt(current)])
    (pd0, nut, root), *_ = np.linalg.lstsq(basis, np.asarray(pd, dtype=float), rcond=None)
    if nut <= 0 or root <= 0:
        raise FitError(f"pixel law fit failed: NUT {nut}, sqrt term {root}")
    return pd0, nut, (nut / root) ** 2


def pixel_level(current, pd0, nut, ispec):
    return pd0 - nut * np.log(current / 1e-9) - nut * np.sqrt(current / ispec)


def fit_follower(pd, col, pd0):
    """col = COL0 + SF_GAIN (pd - PD0) + SF_CURV (pd - PD0)^2."""
    curv, gain, col0 = np.polyfit(np.asarray(pd) - pd0, np.asarray(col), 2)
    return col0, gain, curv


def kick_from_decay(start, end, current, cpd, nut, seconds):
    """Step at select that, relaxing as the model does, leaves pd at end."""
    tau = cpd * nut / current
    y_end = math.exp((end - start) / nut)
    y_kick = 1.0 + (y_end - 1.0) * math.exp(seconds / tau)
    if y_kick <= 0:
        raise FitError("kick decay can't be inverted")
    return nut * math.log(y_kick)


def relax(start, level, current, cpd, nut, seconds):
    tau = cpd * nut / current
    return level + nut * math.log(1.0 + (math.exp((start - level) / nut) - 1.0) * math.exp(-seconds / tau))


def nominal_gain(code):
    """Gain at a unit code relative to code 50."""
    return trim_table.gain(code - CODE_ZERO)


def cin_cf_from_gain(gain, a0):
    """Cin/Cf at code 50 from the closed-loop gain, the inverse of the model's gain_at."""
    return gain * (1 + NOISE_GAIN / a0)


def gain_law_deviation_pct(gain, gain_zero, code):
    """Closed-loop gain at a code against its nominal share of the gain at code 50."""
    return 100 * (gain / gain_zero / nominal_gain(code) - 1)


def settling_tau(times, outputs, middle, final):
    """Time constant of a small step from two early outputs.

    times and outputs are the two early (time, output) samples; middle and final are
    (time, output) samples long after the step, and the straight line through them is
    taken as the settled output, so a slow drift of the held output does not enter.
    """
    (t_middle, v_middle), (t_final, v_final) = middle, final
    drift = (v_final - v_middle) / (t_final - t_middle)
    errors = [v_final + drift * (time - t_final) - value for time, value in zip(times, outputs)]
    if errors[0] * errors[1] <= 0 or abs(errors[1]) >= abs(errors[0]):
        raise FitError(f"small-step settling not exponential: {errors[0]}, {errors[1]}")
    return (times[1] - times[0]) / math.log(errors[0] / errors[1])


def dark_current(temp):
    return 0.5e-12 * 2 ** ((temp - 70.0) / 8.0)


# SIMULATION
def at_code(text, include, code):
    """A deck with its trim-line include written out at a unit code."""
    lead = f".include {include}"
    if text.count(lead + "\n") != 1:
        raise FitError(f"deck does not include {include} once")
    lines = (ROOT / include).read_text()
    default = f".param trim_code={CODE_ZERO}\n"
    if lines.count(default) != 1:
        raise FitError(f"{include} does not set trim_code once")
    lines = lines.replace(default, f".param trim_code={code}\n")
    return text.replace(lead + "\n", f"* {include} at unit code {code}\n{lines}")


class Run:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        for name, source in (("header.spice", self.header), ("cells.spice", self.netlist)):
            target = self.folder / name
            if not target.exists() or target.resolve() != pathlib.Path(source).resolve():
                target.write_text(pathlib.Path(source).read_text())

    def spice(self, deck_name, text, names):
        deck = self.folder / deck_name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / (deck.stem + ".log")).write_text(log)
        if result.returncode != 0:
            raise FitError(f"{deck_name}: ngspice exit {result.returncode}")
        for line in log.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "timestep too small" in lowered:
                raise FitError(f"{deck_name}: {line.strip()}")
        return read_figures(log, names)


def spiceinit():
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/osdi/"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit}{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' "
                 f"'{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice' )")
    return "\n".join(lines) + "\n"


def block_fit(run, temp):
    """Every model parameter, from the block runs at this corner."""
    dark = dark_current(temp)
    figures = run.spice("pixel_dc.sp", (MODEL / "pixel_dc.sp").read_text(), ["cpd_ff"])
    table = np.loadtxt(run.folder / "pixel_dc.txt")
    # wrdata: decade, pd, decade, col, decade, pdc, decade, colc, decade, -ical
    light = 10 ** table[:, 0]
    pd, col, pd_cal, col_cal = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    ical = float(np.median(table[:, 9]))
    if not ical > 0:
        raise FitError(f"calibration current {ical} A")
    pd0, nut, ispec = fit_pixel_law(light + dark, pd)
    col0, sf_gain, sf_curv = fit_follower(np.concatenate([pd, pd_cal]), np.concatenate([col, col_cal]), pd0)
    law_error = np.max(np.abs(pixel_level(light + dark, pd0, nut, ispec) - pd))
    cpd = figures["cpd_ff"] * 1e-15

    kick = run.spice("select.sp", (MODEL / "select.sp").read_text(),
                     ["pda_pre", "pda_az", "pdb_pre", "pdb_1u", "pdb_az"])
    az_time = 5 * TCLK - 1e-9
    kick_v = kick_from_decay(kick["pda_pre"], kick["pda_az"], 10e-12 + dark, cpd, nut, az_time)
    # check of the decay law at 0.5 nA, where tau is about 2 us
    predicted = relax(kick["pdb_pre"] + kick_v, kick["pdb_pre"], 0.5e-9 + dark, cpd, nut, az_time)
    decay_error = predicted - kick["pdb_az"]

    gain, offset, cds = cds_gain(run, CODE_ZERO)
    # The held output drifts by about 0.2 mV/us while amp is closed (a simulator
    # artefact of the 257 units on inm), so the settled output is a line, not a level.
    tau_amp = settling_tau((100e-9, 200e-9), (cds["out_step1"], cds["out_step2"]),
                           (5 * TCLK, cds["out_middle"]), (10 * TCLK, cds["out_final"]))

    ota = run.spice("ota_dc.sp", (MODEL / "ota_dc.sp").read_text(), ["a0"])
    a0 = ota["a0"]
    cin_cf = cin_cf_from_gain(gain, a0)

    return {
        "TEMP_C": temp, "PD0": pd0, "NUT": nut, "ISPEC": ispec, "CPD": cpd, "KICK": kick_v,
        "COL0": col0, "SF_GAIN": sf_gain, "SF_CURV": sf_curv, "ICAL": ical,
        "CIN_CF": cin_cf, "A0": a0, "OFFSET": offset, "TAU_AMP": tau_amp,
    }, {"law_error_mv": 1e3 * law_error, "kick_decay_error_mv": 1e3 * decay_error,
        "cds_gain": gain}


def cds_gain(run, code):
    """Closed-loop gain and offset of the block run at a unit code, with its figures."""
    names = ["col_sig1", "col_cal1", "out_held1", "col_sig2", "col_cal2", "out_held2",
             "out_step1", "out_step2", "out_middle", "out_final"]
    deck = at_code((MODEL / "cds_step.sp").read_text(), "benches/trim_lines.inc", code)
    name = "cds_step.sp" if code == CODE_ZERO else f"cds_step_{code}.sp"
    cds = run.spice(name, deck, names)
    step1 = cds["col_sig1"] - cds["col_cal1"]
    step2 = cds["col_sig2"] - cds["col_cal2"]
    gain = (cds["out_held1"] - cds["out_held2"]) / (step1 - step2)
    return gain, cds["out_held2"] - gain * step2, cds


def run_model(run, params, lights, lines, trace_row=-1, trim=None):
    """The model, driven by the sequencer through `lines` lines; returns its output.

    With a trim the sequencer loads it in the first frame, and the lines are read from
    the second, where the model runs at the loaded code.
    """
    listing = ", ".join(f".{name}({float(value)!r})" for name, value in params.items())
    (run.folder / "model_params.svh").write_text(f"`define HINLOG_COL_PARAMS {listing}\n")
    (run.folder / "lights.txt").write_text("".join(f"{amps!r}\n" for amps in lights))
    build = ["iverilog", "-g2012", "-o", str(run.folder / "model.vvp"),
             str(run.folder / "model_params.svh"), str(ROOT / "rtl/hinlog_seq.sv"),
             str(MODEL / "hinlog_col.sv"), str(MODEL / "hinlog_model_tb.sv")]
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("iverilog: " + result.stderr.strip())
    arguments = ["vvp", "-n", str(run.folder / "model.vvp"), f"+lights={run.folder / 'lights.txt'}",
                 f"+lines={lines}", f"+trace_row={trace_row}"]
    if trim is not None:
        arguments.append(f"+trim={trim}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    log = "model.log" if trim is None else f"model_trim{trim}.log"
    (run.folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"vvp exit {result.returncode}")
    return result.stdout


def read_codes(text):
    """Unit codes of the model's 'code ROW CODE' lines, as the rows were read."""
    codes = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "code":
            if len(words) != 3:
                raise FitError(f"unreadable line {line!r}")
            codes.add(int(words[2]))
    return codes


def model_held(run, params, lights, lines, trim=None):
    text = run_model(run, params, lights, lines, trim=trim)
    code = CODE_ZERO + (0 if trim is None else trim)
    if read_codes(text) != {code}:
        raise FitError(f"model read its rows at codes {sorted(read_codes(text))}, wanted {code}")
    return read_held(text, lines)


def fit_deviation_mv(currents, held):
    """Largest distance of a held output from the straight-line fit against log current."""
    return log_fit(list(currents), list(held))[1]


def recovery_us(trace, cal_end, level):
    """Time from cal_end to the last time pd is outside 2 mV of level, in us.

    trace holds (time in ns, pd) pairs in time order; pd must end inside the band.
    """
    if len(trace) < 2 or abs(trace[-1][1] - level) > BAND_V:
        raise FitError("pd has not come back within the trace")
    times = [time for time, pd in trace]
    values = [pd for time, pd in trace]
    return (last_outside(times, values, cal_end, times[-1], level) - cal_end) / 1e3


def gain_law(run, gain_zero):
    """Closed-loop gain at the code ends against the nominal law, outside CI."""
    for code in CODE_ENDS:
        gain, _, _ = cds_gain(run, code)
        print(f"gain_law_dev_pct_code{code} = {gain_law_deviation_pct(gain, gain_zero, code):.4f}")


def trimmed(run, params, temp):
    """The model at the trim table's code for this temperature, outside CI."""
    rows = trim_table.read_spice_table(trim_table.SPICE_TABLE.read_text())
    trim = trim_table.trim_at(rows, temp)
    lights = ROWS + [IDLE_LIGHT] * (32 - len(ROWS))
    held = model_held(run, params, lights, len(ROWS), trim=trim)
    print(f"trim = {trim}")
    print(f"trimmed_slope_mv_dec = {slope_mv_dec(ROWS, held):.4f}")


def record(run, params):
    """Records outside CI: a whole frame of 32 rows, and recovery at 10 pA."""
    frame = [10e-12 * 10 ** (3 * k / 31) for k in range(32)]
    held = model_held(run, params, frame, 32)
    print(f"frame_slope_mv_dec = {slope_mv_dec(frame, held):.4f}")
    print(f"frame_fit_dev_mv = {fit_deviation_mv(frame, held):.4f}")
    (run.folder / "frame_held.txt").write_text(
        "".join(f"{amps!r} {value!r}\n" for amps, value in zip(frame, held)))

    # row 0 at 10 pA, read twice a frame apart; the trace is pd every microsecond
    lights = [10e-12] + [IDLE_LIGHT] * 31
    text = run_model(run, params, lights, 33, trace_row=0)
    trace = [(float(words[1]), float(words[2])) for words in
             (line.split() for line in text.splitlines()) if words and words[0] == "trace"]
    held_lines = [line.split() for line in text.splitlines() if line.startswith("held 0 ")]
    if len(held_lines) != 2 or len(trace) < 1000:
        raise FitError("recovery run gave too little")
    starts = [float(line.split()[2]) for line in text.splitlines() if line.startswith("start 0 ")]
    if len(starts) != 2:
        raise FitError("recovery run: row 0 did not start twice")
    before = [pd for time, pd in trace if time < starts[0]]
    cal_end = starts[0] + 64 * TCLK * 1e9
    deselected = [(time, pd) for time, pd in trace if time < starts[1]]
    print(f"recovery_us = {recovery_us(deselected, cal_end, before[-1]):.3f}")
    print(f"reread_mv = {1e3 * (float(held_lines[1][3]) - float(held_lines[0][3])):.4f}")
    (run.folder / "recovery.txt").write_text(
        "".join(f"{time!r} {pd!r}\n" for time, pd in trace))


def reduced_column_deck(currents):
    """The reduced column on the line schedule, one 16-cycle line a row."""
    rows = len(currents)
    lines = [f"hinlog model: reduced column, {rows} rows on the line schedule",
             ".include header.spice", ".include cells.spice",
             ".include benches/photodiode.inc", ".include ip/hinlog_cds.sp",
             ".include ip/hinlog_col.sp", "",
             ".param tclk=488.28125n ta=2u vb={vddl} edge=1n", "",
             ".include benches/timepoints.inc",
             "xtimepoints hinlog_timepoints first={ta} line={16*tclk} tclk={tclk} edge={edge}", "",
             "vdd vdd 0 {vdd}", "vddl vddl 0 {vddl}", "vbuf vbuf 0 {vddl}", "iref vdd iref 1u",
             ".nodeset v(iref)=0.9",
             "vrefsrc vrefsrc 0 1.2", "rref vrefsrc vref 1k",
             "xcload out 0 cap_cmim w=25.8u l=25.8u", ""]
    for k in range(32):
        lines.append(f"xpd{k} pd{k} 0 hinlog_photodiode iph={currents[k] if k < rows else IDLE_LIGHT!r}")

    def pulse(start_cycles, stop_cycles):
        return (f"0 0 {{ta+{start_cycles}*tclk}} 0 {{ta+{start_cycles}*tclk+edge}} {{vb}} "
                f"{{ta+{stop_cycles}*tclk}} {{vb}} {{ta+{stop_cycles}*tclk+edge}} 0")

    az, amp, calen = ["0 {vb}"], ["0 0"], []
    for k in range(rows):
        start = 16 * k
        lines.append(f"vsel{k} a_sel{k} 0 pwl({pulse(start, start + 16)})")
        lines.append(f"vcal{k} a_cal{k} 0 pwl({pulse(start + 7, start + 16)})")
        if k:
            az.append(f"{{ta+{start}*tclk}} 0 {{ta+{start}*tclk+edge}} {{vb}}")
            amp.append(f"{{ta+{start}*tclk}} {{vb}} {{ta+{start}*tclk+edge}} 0")
        az.append(f"{{ta+{start + 5}*tclk}} {{vb}} {{ta+{start + 5}*tclk+edge}} 0")
        amp.append(f"{{ta+{start + 5}*tclk}} 0 {{ta+{start + 5}*tclk+edge}} {{vb}}")
        calen.append(f"{{ta+{start + 7}*tclk}} 0 {{ta+{start + 7}*tclk+edge}} {{vb}} "
                     f"{{ta+{start + 16}*tclk}} {{vb}} {{ta+{start + 16}*tclk+edge}} 0")
    lines.append("vaz a_az 0 pwl(" + " ".join(az) + ")")
    lines.append("vamp a_amp 0 pwl(" + " ".join(amp) + ")")
    lines.append("vcalen a_calen 0 pwl(0 0 " + " ".join(calen) + ")")
    lines.append("voff a_off 0 0")
    controls = [f"sel{k}" for k in range(rows)] + [f"cal{k}" for k in range(rows)]
    for name in controls + ["calen", "az", "amp", "off"]:
        lines.append(f"xb{name} i_{name} a_{name} vbuf 0 sg13g2_buf_1")
        lines.append(f"xl{name} vddl vdd 0 i_{name} {name} n{name} hinlog_ls")
    sel = [f"sel{k}" if k < rows else "off" for k in range(32)]
    cal = [f"cal{k}" if k < rows else "off" for k in range(32)]
    lines.append(".include benches/trim_shifters.inc")
    lines.append("xcol vdd 0 iref vref out col " + " ".join(f"pd{k}" for k in range(32)))
    lines.append("+ " + " ".join(sel))
    lines.append("+ " + " ".join(cal))
    lines.append("+ az amp calen ncalen " + " ".join(TRIM_LINES) + " hinlog_col")
    lines += ["", ".control", "save v(out) v(vref)",
              f"tran 1n {2e-6 + 16 * rows * TCLK + 1e-7!r} 0 100n",
              "let held_output = v(out) - v(vref)"]
    for k in range(rows):
        hold = 2e-6 + (16 * k + 15) * TCLK - 1e-9
        lines.append(f"meas tran m_held{k} find held_output at={hold!r}")
        lines.append(f'echo "held{k} = $&m_held{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transistor_held(run, currents):
    names = [f"held{k}" for k in range(len(currents))]
    deck = at_code(reduced_column_deck(currents), "benches/trim_shifters.inc", CODE_ZERO)
    figures = run.spice("reduced_column.sp", deck, names)
    return [figures[name] for name in names]


# MAIN
def main(argv):
    mode = argv[1] if len(argv) > 1 else "bench"
    if mode not in ("bench", "record", "trimmed"):
        raise SystemExit("usage: fit.py [bench|record|trimmed]")
    run = Run(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    params, checks = block_fit(run, temp)

    lights = ROWS + [IDLE_LIGHT] * (32 - len(ROWS))
    held = model_held(run, params, lights, len(ROWS))
    model_slope = slope_mv_dec(ROWS, held)

    print(f"pd_slope_mv_dec = {params['NUT'] * math.log(10) * 1e3:.4f}")
    print(f"ispec_ua = {params['ISPEC'] * 1e6:.4f}")
    print(f"cpd_ff = {params['CPD'] * 1e15:.3f}")
    print(f"kick_mv = {params['KICK'] * 1e3:.4f}")
    print(f"sf_gain = {params['SF_GAIN']:.5f}")
    print(f"ical_na = {params['ICAL'] * 1e9:.3f}")
    print(f"cin_cf = {params['CIN_CF']:.5f}")
    print(f"ota_gain_db = {20 * math.log10(params['A0']):.3f}")
    print(f"offset_mv = {params['OFFSET'] * 1e3:.4f}")
    print(f"tau_amp_ns = {params['TAU_AMP'] * 1e9:.3f}")
    print(f"law_error_mv = {checks['law_error_mv']:.4f}")
    print(f"kick_decay_error_mv = {checks['kick_decay_error_mv']:.4f}")
    print(f"model_slope_mv_dec = {model_slope:.4f}")
    print(f"model_span_mv = {1e3 * (held[0] - held[-1]):.4f}")
    if mode == "record":
        gain_law(run, checks["cds_gain"])
        record(run, params)
        return
    if mode == "trimmed":
        trimmed(run, params, temp)
        return

    held_transistors = transistor_held(run, ROWS)
    transistor_slope = slope_mv_dec(ROWS, held_transistors)
    print(f"transistor_slope_mv_dec = {transistor_slope:.4f}")
    print(f"slope_err_pct = {slope_error_pct(model_slope, transistor_slope):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FitError, FigureError, trim_table.TableError, OSError, KeyError, ValueError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
