import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("records_run", os.path.join(ROOT, "records", "run.py"))
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

CORNERS = [{"name": f"{process}_{temp}c", "process": process, "temp": temp}
           for process in ("tt", "ss", "ff") for temp in (0, 70)]
CORNERS += [{"name": "slow_cold", "process": "ss", "temp": 0}, {"name": "fast_hot", "process": "ff", "temp": 70}]


def record_figures(slope):
    return {"model_slope_mv_dec": slope, "pd_slope_mv_dec": 60.0, "sf_gain": 0.856, "cin_cf": 0.994,
            "gain_law_dev_pct_code29": 0.01, "gain_law_dev_pct_code63": -0.02,
            "frame_slope_mv_dec": slope, "frame_fit_dev_mv": 0.7, "recovery_us": 380.0, "reread_mv": -0.03}


def test_sweeps_leave_out_the_signoff_corners():
    assert [corner["name"] for corner in records.sweep(CORNERS, "ss")] == ["ss_0c", "ss_70c"]
    assert [corner["name"] for corner in records.sweep(CORNERS, "tt")] == ["tt_0c", "tt_70c"]


def test_worst_miss():
    assert records.worst_miss_pct([47.0, 47.47, 46.06]) == pytest.approx(2.0)


def test_document_of_both_rounds():
    first = {("record", "tt_0c"): (record_figures(45.0), None),
             ("record", "tt_70c"): (record_figures(55.0), None),
             ("record", "tt_27c"): (None, "fit.py: small-step settling not exponential"),
             ("record", "slow_cold"): (record_figures(44.0), None),
             ("record", "fast_hot"): (record_figures(55.5), None)}
    second = {}
    for process, untrimmed, trimmed in (("tt", (45.0, 55.0), (47.2, 46.9)), ("ss", (44.9, 54.8), (47.1, 46.7)),
                                        ("ff", (45.2, 55.3), (47.4, 47.2))):
        second[("trimmed", f"{process}_0c")] = ({"model_slope_mv_dec": untrimmed[0], "trim": 5,
                                                 "trimmed_slope_mv_dec": trimmed[0]}, None)
        second[("trimmed", f"{process}_70c")] = ({"model_slope_mv_dec": untrimmed[1], "trim": -18,
                                                  "trimmed_slope_mv_dec": trimmed[1]}, None)
    second[("trimmed", "ff_70c")] = (None, "Timestep too small")
    text = records.document(CORNERS, first, second, "abc1234", "every cell schematic", "Regenerated.")
    assert "| 0 | 45.000 | 60.000 | 0.8560 | 0.9940 |" in text
    assert "| 0 | 5 | 45.000 | 47.200 | 44.900 | 47.100 | 45.200 | 47.400 |" in text
    assert "| 70 | -18 | 55.000 | 46.900 | 54.800 | 46.700 | failed | failed |" in text
    assert "- `ff_70c` stopped: Timestep too small" in text
    assert "| tt | 17.02 | 0.43 |" in text and "| ss | 16.60 | 0.64 |" in text
    assert "| tt_27c | failed | failed | fit.py: small-step settling not exponential" in text
    assert "| tt_0c | 0.010 | -0.020 |" in text
    assert text.index("## Slope against temperature") < text.index("## Trimmed slope") < \
        text.index("## Gain law at the code ends") < text.index("## Whole frame and recovery")


def test_first_round_document_has_the_table_source_only():
    first = {("record", name): (record_figures(45.0 + k), None)
             for k, name in enumerate(["tt_0c", "tt_70c", "tt_27c", "slow_cold", "fast_hot"])}
    text = records.document(CORNERS, first, None, "abc1234", "every cell schematic", "")
    assert "## Trimmed slope" not in text and "## Slope against temperature" in text


def test_differing_untrimmed_slopes_are_flagged():
    first = {("record", "tt_0c"): (record_figures(45.0), None), ("record", "tt_70c"): (record_figures(55.0), None),
             ("record", "tt_27c"): (record_figures(49.0), None), ("record", "slow_cold"): (None, "x"),
             ("record", "fast_hot"): (None, "x")}
    second = {("trimmed", "tt_0c"): ({"model_slope_mv_dec": 45.01, "trim": 5, "trimmed_slope_mv_dec": 47.0}, None)}
    text = records.document(CORNERS, first, second, "abc1234", "every cell schematic", "")
    assert "- `tt_0c`: the untrimmed slope differs between the record and trimmed runs" in text
