# ------------------------------------------------------------------
# test_tables.py
# Block-bench tables of the design notes
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import tables  # noqa: E402

LOG = """Circuit: * run at tt
ota_op: stray text = not a figure
saturation_margin_mv = 104.3
vfold = 0.3115
gain at 0.55 V: 57.33 dB
gain at 0.8 V: 66.84 dB
"""


def test_log_gives_figures_and_gains(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    figures = tables.read_log(path)
    assert figures["saturation_margin_mv"] == 104.3
    assert figures["vfold"] == 0.3115
    assert figures["gain_0.55"] == 57.33
    assert figures["gain_0.8"] == 66.84
    assert "stray text" not in figures


def test_table_keeps_corner_order_and_format():
    rows = [("ota_op", "vfold", "Folding node (V)", "{:.3f}")]
    runs = {("ota_op", "ss_hot"): {"vfold": 0.35667}, ("ota_op", "tt"): {"vfold": 0.3116}}
    text = tables.table(rows, ["ss_hot", "tt"], runs, "Figure")
    lines = text.splitlines()
    assert lines[1].split() == ["Figure", "ss_hot", "tt"]
    assert lines[3].split()[-2:] == ["0.357", "0.312"]


def test_missing_figure_fails():
    rows = [("ota_op", "vtail", "Tail (V)", "{:.3f}")]
    runs = {("ota_op", "tt"): {"vfold": 0.3}}
    with pytest.raises(tables.TableError, match="printed no vtail"):
        tables.table(rows, ["tt"], runs, "Figure")


def test_missing_log_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such run log"):
        tables.read_log(tmp_path / "absent" / "run.log")
