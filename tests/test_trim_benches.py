import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL_SC = os.path.join("tests", "cases", "sc_ideal.sp")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(tmp_path, bench, code, cells):
    """Figures that a bench deck prints, run on stand-in cells at one trim code."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        title, body = handle.read().split("\n", 1)
    header = [title, ".param vdd=3.3 vddl=1.2"] + [f".include {cell}" for cell in cells]
    body = body.replace("\n.control\n", f"\n.param trim_code={code}\n.control\n", 1)
    deck = tmp_path / bench
    deck.write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


# SC CELL

@pytest.mark.parametrize("code", [29, 50, 62])
def test_sc_gain_and_step_up(tmp_path, code):
    figures = run_bench(tmp_path, "sc_cell.sp", code, [IDEAL_SC])
    assert figures["gain"] == pytest.approx((72 + code) / 122, rel=1e-5)
    assert figures["cf_ff"] == pytest.approx(244, rel=1e-5)
    assert figures["cin_ff"] == pytest.approx(2 * (72 + code), rel=1e-5)
    assert figures["step_pct"] == pytest.approx(100 / (72 + code), rel=1e-3)


def test_sc_step_at_the_top_code_is_taken_from_below(tmp_path):
    figures = run_bench(tmp_path, "sc_cell.sp", 63, [IDEAL_SC])
    assert figures["gain"] == pytest.approx(135 / 122, rel=1e-5)
    assert figures["step_pct"] == pytest.approx(100 / 134, rel=1e-3)
