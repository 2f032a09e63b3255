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

MODEL = ROOT / "model"
TCLK = 488.28125e-9
ROWS = [1e-11 * 10 ** (k / 2) for k in range(7)]      # resp's seven rows
IDLE_LIGHT = 1e-9
TRIM_LINES = [f"trim{bit}" for bit in range(6)] + [f"trim{bit}_bar" for bit in range(6)]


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


def dark_current(temp):
    return 0.5e-12 * 2 ** ((temp - 70.0) / 8.0)


# SIMULATION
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

    cds = run.spice("cds_step.sp", (MODEL / "cds_step.sp").read_text(),
                    ["col_sig1", "col_cal1", "out_held1", "col_sig2", "col_cal2", "out_held2",
                     "out_step1", "out_step2", "out_final"])
    step1 = cds["col_sig1"] - cds["col_cal1"]
    step2 = cds["col_sig2"] - cds["col_cal2"]
    gain = (cds["out_held1"] - cds["out_held2"]) / (step1 - step2)
    offset = cds["out_held2"] - gain * step2
    error1 = cds["out_final"] - cds["out_step1"]
    error2 = cds["out_final"] - cds["out_step2"]
    if error1 * error2 <= 0 or abs(error2) >= abs(error1):
        raise FitError(f"small-step settling not exponential: {error1}, {error2}")
    tau_amp = 100e-9 / math.log(error1 / error2)

    ota = run.spice("ota_dc.sp", (MODEL / "ota_dc.sp").read_text(), ["a0"])
    a0 = ota["a0"]
    cin_cf = gain * (1 + 1 / a0) / (1 - gain / a0)

    return {
        "TEMP_C": temp, "PD0": pd0, "NUT": nut, "ISPEC": ispec, "CPD": cpd, "KICK": kick_v,
        "COL0": col0, "SF_GAIN": sf_gain, "SF_CURV": sf_curv, "ICAL": ical,
        "CIN_CF": cin_cf, "A0": a0, "OFFSET": offset, "TAU_AMP": tau_amp,
    }, {"law_error_mv": 1e3 * law_error, "kick_decay_error_mv": 1e3 * decay_error,
        "cds_gain": gain}


def run_model(run, params, lights, lines, trace_row=-1):
    """The model, driven by the sequencer through `lines` lines; returns its output."""
    listing = ", ".join(f".{name}({float(value)!r})" for name, value in params.items())
    (run.folder / "model_params.svh").write_text(f"`define HINLOG_COL_PARAMS {listing}\n")
    (run.folder / "lights.txt").write_text("".join(f"{amps!r}\n" for amps in lights))
    build = ["iverilog", "-g2012", "-o", str(run.folder / "model.vvp"),
             str(run.folder / "model_params.svh"), str(ROOT / "rtl/hinlog_seq.sv"),
             str(MODEL / "hinlog_col.sv"), str(MODEL / "hinlog_model_tb.sv")]
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("iverilog: " + result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(run.folder / "model.vvp"),
                             f"+lights={run.folder / 'lights.txt'}", f"+lines={lines}",
                             f"+trace_row={trace_row}"],
                            capture_output=True, text=True)
    (run.folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"vvp exit {result.returncode}")
    return result.stdout


def model_held(run, params, lights, lines):
    return read_held(run_model(run, params, lights, lines), lines)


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
    figures = run.spice("reduced_column.sp", reduced_column_deck(currents), names)
    return [figures[name] for name in names]


# MAIN
def main(argv):
    mode = argv[1] if len(argv) > 1 else "bench"
    if mode not in ("bench", "record"):
        raise SystemExit("usage: fit.py [bench|record]")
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
        record(run, params)
        return

    held_transistors = transistor_held(run, ROWS)
    transistor_slope = slope_mv_dec(ROWS, held_transistors)
    print(f"transistor_slope_mv_dec = {transistor_slope:.4f}")
    print(f"slope_err_pct = {slope_error_pct(model_slope, transistor_slope):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FitError, FigureError, OSError, KeyError, ValueError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
