import os
import pathlib
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import trim_table  # noqa: E402

CASES = pathlib.Path(ROOT) / "tests" / "cases"


def records_text(points, heading="## Slope against temperature"):
    lines = ["# Model records", "", heading, "", "Typical process.", "",
             "| temperature (C) | slope (mV/dec) | pd slope (mV/dec) | follower gain | Cin/Cf |",
             "|---|---|---|---|---|"]
    lines += [f"| {temp:g} | {slope} | 60.0 | 0.8560 | 1.0000 |" for temp, slope in points]
    return "\n".join(lines + ["", "Least-squares temperature coefficient: 3000 ppm/C.", ""])


# SYNTHETIC RECORDS
# The slope is 44 + 0.15 T mV/dec, so the trim that hits 47 mV/dec is 8 at 0 C
# (47/44 = 1 + 8.3/122) and -17 at 70 C (47/54.5 = 1 - 16.8/122). The code steps from
# k to k - 1 where the slope is 2 * 47 * 122 / (243 + 2k), so from 8 to 7 at
# 44.2780 mV/dec (1.853 C), from 0 to -1 at 47.1934 mV/dec (21.289 C) and from -16 to
# -17 at 54.3507 mV/dec (69.005 C).
LINEAR = [(0, 44.0), (35, 49.25), (70, 54.5)]


def test_linear_records_give_the_hand_steps():
    rows = trim_table.table(trim_table.read_slopes(records_text(LINEAR)))
    assert [row[0] for row in rows] == list(range(8, -18, -1))
    assert rows[0][1] == 0.0 and rows[-1][2] == 70.0
    assert rows[0][2] == pytest.approx(1.853, abs=1e-3)
    steps = {trim: to for trim, _, to in rows}
    assert steps[0] == pytest.approx(21.289, abs=1e-3)
    assert steps[-16] == pytest.approx(69.005, abs=1e-3)
    for (_, _, to), (_, start, _) in zip(rows, rows[1:]):
        assert start == to


def test_code_and_step_size():
    # a swapped sign of the code or a step of 2/122 would move these
    assert trim_table.gain(8) == pytest.approx(130 / 122)
    assert trim_table.gain(-21) == pytest.approx(101 / 122)
    assert trim_table.CODE_ZERO + trim_table.TRIM_MIN == 29
    assert trim_table.CODE_ZERO + trim_table.TRIM_MAX == 63


def test_trimmed_slope_stays_within_half_a_step():
    points = trim_table.read_slopes(records_text(LINEAR))
    rows = trim_table.table(points)
    # half a step, 1/122 of the signed-off gain, is largest beside the lowest gain
    worst = trim_table.worst_residual(points, rows)
    assert worst <= 0.5 / 122 / trim_table.gain(-17) + 1e-9
    assert worst > 0.5 / 122 / trim_table.gain(-16)


def test_generated_files(tmp_path):
    source = tmp_path / "records.md"
    source.write_text(records_text(LINEAR))
    spice, doc = tmp_path / "table.inc", tmp_path / "table.md"
    assert trim_table.main([str(source)], spice, doc) == 0
    rows = trim_table.read_spice_table(spice.read_text())
    assert [row[0] for row in rows] == list(range(8, -18, -1))
    assert trim_table.trim_at(rows, 0.0) == 8
    assert trim_table.trim_at(rows, 1.84) == 8
    assert trim_table.trim_at(rows, 1.85) == 7      # a step temperature takes the next code
    assert trim_table.trim_at(rows, 1.86) == 7
    assert trim_table.trim_at(rows, 21.28) == 0
    assert trim_table.trim_at(rows, 21.30) == -1
    assert trim_table.trim_at(rows, 70.0) == -17
    text = doc.read_text()
    assert "| 0.00 | 1.85 | 8 | 58 | 1.0656 |" in text
    assert "| 69.00 | 70.00 | -17 | 33 | 0.8607 |" in text


def test_spice_function_in_ngspice(tmp_path):
    source = tmp_path / "records.md"
    source.write_text(records_text(LINEAR))
    spice = tmp_path / "table.inc"
    assert trim_table.main([str(source)], spice, tmp_path / "table.md") == 0
    temps = [0.0, 1.84, 1.85, 1.86, 21.28, 21.30, 45.0, 70.0]
    deck = ["trim table in ngspice", f".include {spice}"]
    for k, temp in enumerate(temps):
        deck += [f"vcode{k} code{k} 0 {{trim_table({temp})}}", f"rcode{k} code{k} 0 1"]
    deck += [".control", "op"] + [f"print v(code{k})" for k in range(len(temps))] + [".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("v(code") and words[1] == "=":
            printed[words[0][2:-1]] = float(words[2])
    rows = trim_table.read_spice_table(spice.read_text())
    assert len(printed) == len(temps)
    for k, temp in enumerate(temps):
        assert printed[f"code{k}"] == trim_table.trim_at(rows, temp)


def test_present_table_reads_back():
    rows = trim_table.read_spice_table((pathlib.Path(ROOT) / "benches" / "trim_table.inc").read_text())
    trims = [row[0] for row in rows]
    assert trims == list(range(trims[0], trims[-1] - 1, -1))
    assert trim_table.TRIM_MIN < trims[-1] and trims[0] < trim_table.TRIM_MAX


# REFUSED RECORDS
@pytest.mark.parametrize("text, reason", [
    ("# Model records\n", "no slope-against-temperature section"),
    ("## Slope against temperature\n\nno table\n", "no slope table"),
    (records_text([(0, 44.0)]), "fewer than two"),
    (records_text([(0, 44.0), (70, "failed")]), "unreadable row"),
    (records_text([(0, 44.0), (35, 49.0), (70, 48.0)]), "does not rise"),
    (records_text([(0, 44.0), (0, 45.0)]), "does not rise"),
])
def test_garbled_records_fail(text, reason):
    with pytest.raises(trim_table.TableError, match=reason):
        trim_table.table(trim_table.read_slopes(text))


def test_range_beyond_the_clamp_fails():
    # 40 mV/dec at 0 C needs trim +21 and 60 mV/dec at 70 C needs -26
    with pytest.raises(trim_table.TableError, match="does not cover"):
        trim_table.table(trim_table.read_slopes(records_text([(0, 40.0), (70, 47.0)])))
    with pytest.raises(trim_table.TableError, match="does not cover"):
        trim_table.table(trim_table.read_slopes(records_text([(0, 47.0), (70, 60.0)])))


def test_failed_generation_writes_nothing(tmp_path):
    source = tmp_path / "records.md"
    source.write_text(records_text([(0, 44.0), (70, "failed")]))
    spice, doc = tmp_path / "table.inc", tmp_path / "table.md"
    assert trim_table.main([str(source)], spice, doc) == 1
    assert not spice.exists() and not doc.exists()
    assert trim_table.main([str(tmp_path / "missing.md")], spice, doc) == 1


def test_garbled_spice_table_fails():
    with pytest.raises(trim_table.TableError):
        trim_table.read_spice_table("* nothing\n")
    with pytest.raises(trim_table.TableError):
        trim_table.read_spice_table(".func trim_table(t) {t > 1.00 ? 3 : 2}\n")


# ONE SET OF CONSTANTS
def integer_parameters(path):
    import re
    text = (pathlib.Path(ROOT) / path).read_text()
    return {name: int(value) for name, value in
            re.findall(r"(?:localparam|parameter)\s+int\s+(\w+)\s*=\s*(-?\d+)", text)}


def test_units_and_codes_agree():
    import fit
    model = integer_parameters("model/hinlog_col.sv")
    sequencer = integer_parameters("rtl/hinlog_seq.sv")
    assert model["CF_UNITS"] == fit.CF_UNITS == trim_table.UNITS_ZERO == 122
    assert model["CIN_UNITS"] == fit.CIN_UNITS
    assert model["TRIM_UNITS"] == fit.TRIM_UNITS == 63
    assert model["CIN_UNITS"] + sequencer["TRIM_ZERO"] == model["CF_UNITS"]
    assert model["CODE_ZERO"] == fit.CODE_ZERO == trim_table.CODE_ZERO == sequencer["TRIM_ZERO"]
    assert (sequencer["TRIM_MIN"], sequencer["TRIM_MAX"]) == (trim_table.TRIM_MIN, trim_table.TRIM_MAX)
    assert fit.CODE_ENDS == (fit.CODE_ZERO + trim_table.TRIM_MIN, fit.CODE_ZERO + trim_table.TRIM_MAX)


def reset_code_of_drive(text):
    """Unit code that benches/sequencer.inc holds on the trim lines while rst_n is low."""
    import re
    found = re.findall(r"^atrim_held(\d) \[trim_code\1 (rst_bar|rst_n)\] trim_held\1 reset_(or|and)$", text, re.M)
    if sorted(int(bit) for bit, _, _ in found) != list(range(6)):
        raise ValueError("the drive does not hold all six trim lines")
    code = 0
    for bit, level, gate in found:
        if (level, gate) not in (("rst_bar", "or"), ("rst_n", "and")):
            raise ValueError(f"trim line {bit} is held with {level} through {gate}")
        code |= (gate == "or") << int(bit)
    return code


def test_drive_holds_the_reset_code():
    text = (pathlib.Path(ROOT) / "benches" / "sequencer.inc").read_text()
    assert reset_code_of_drive(text) == integer_parameters("rtl/hinlog_seq.sv")["TRIM_ZERO"]


def test_drive_hold_with_a_bit_flipped_reads_another_code():
    text = (pathlib.Path(ROOT) / "benches" / "sequencer.inc").read_text()
    flipped = text.replace("atrim_held3 [trim_code3 rst_n] trim_held3 reset_and",
                           "atrim_held3 [trim_code3 rst_bar] trim_held3 reset_or")
    assert reset_code_of_drive(flipped) == 58
    with pytest.raises(ValueError):
        reset_code_of_drive(text.replace("atrim_held0 ", "* atrim_held0 "))
    with pytest.raises(ValueError):
        reset_code_of_drive(text.replace("[trim_code2 rst_n] trim_held2 reset_and", "[trim_code2 rst_n] trim_held2 reset_or"))


def test_drive_takes_the_table_from_the_reset_code():
    text = (pathlib.Path(ROOT) / "benches" / "sequencer.inc").read_text()
    zero = integer_parameters("rtl/hinlog_seq.sv")["TRIM_ZERO"]
    for bit in range(6):
        assert f"trim_bit({zero} + trim_table(temper), {bit})" in text
