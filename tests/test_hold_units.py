"""The held charge on inm over the trimmed network's 257 units, at fast_hot.

ngspice loses charge on inm when each unit is the kit's cap_cmim, whose 55 mohm series
resistor sits on the top plate: the resistor's current is the difference of two node
voltages near 1.2 V, and the rounding drifts the held output by about 0.16 mV/us. The
same units written as the kit's capacitor law alone, or turned over so that the resistor
is on the driven plate, hold the charge, and what is left is the leakage of S1 and its
dummy. resp's hold_droop row reads the first case; this test stands in for it.
"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "hold_units.sp"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
UNITS = [("f", 122), ("col", 72), ("plate", 63)]
LIMIT_MV = 1.0      # hold_droop's limit


def unit_lines(form):
    lines, index = [], 0
    for net, count in UNITS:
        for _ in range(count):
            if form == "kit":
                lines.append(f"xu{index} inm {net} cap_cmim w=1.14u l=1.145u")
            elif form == "turned":
                lines.append(f"xu{index} {net} inm cap_cmim w=1.14u l=1.145u")
            else:
                lines.append(f"cu{index} inm {net} cmim_core l=1.14 w=1.145 scale=1")
            index += 1
    return "\n".join(lines)


def droop_mv(form, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = DECK.read_text().replace("{pdk}", str(PDK / "models")).replace("{units}", unit_lines(form))
    (folder / "run.sp").write_text(deck)
    init = [f"osdi {PDK / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + init) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.search(r"^droop_mv = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or found is None:
        pytest.fail(f"ngspice run of the {form} units failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(found.group(1))


def test_kit_units_drift(tmp_path):
    assert abs(droop_mv("kit", tmp_path)) > LIMIT_MV


def test_capacitor_law_holds(tmp_path):
    assert abs(droop_mv("law", tmp_path)) < LIMIT_MV


def test_turned_units_hold(tmp_path):
    assert abs(droop_mv("turned", tmp_path)) < LIMIT_MV
