# ------------------------------------------------------------------
# test_plots.py
# Readers of the datasheet curves
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402


def write_offsets(folder, values):
    for index, value in enumerate(values, start=1):
        run = folder / "offset" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"held = 1e-3\nvos_mv = {value}\n")


# ------------------------------------------------------------------
# wrdata columns
# ------------------------------------------------------------------

def test_columns_split_scale_and_vectors(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text(" 1e3  60.0  1e3  -2.0\n 1e4  40.0  1e4  -45.0\n 1e5  20.0  1e5  -90.0\n")
    scale, (gain, phase) = plots.columns(path, 2)
    assert list(scale) == [1e3, 1e4, 1e5]
    assert list(gain) == [60.0, 40.0, 20.0]
    assert list(phase) == [-2.0, -45.0, -90.0]


def test_columns_fail_on_missing_file_and_vector(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.columns(tmp_path / "absent.txt", 1)
    path = tmp_path / "short.txt"
    path.write_text(" 0  1.0\n 1  2.0\n")
    with pytest.raises(plots.PlotError):
        plots.columns(path, 2)


def test_columns_fail_on_garbled_text(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0  1.0\n 1  two\n")
    with pytest.raises(plots.PlotError):
        plots.columns(path, 1)


# ------------------------------------------------------------------
# Offset samples and the budget
# ------------------------------------------------------------------

def test_offsets_read_every_sample_with_sign(tmp_path):
    write_offsets(tmp_path, [-1.5, 2.25, 0.5])
    values = plots.offsets(tmp_path)
    assert sorted(values) == [-1.5, 0.5, 2.25]
    assert numpy.std(values, ddof=1) == pytest.approx(1.8763884, rel=1e-6)


def test_offsets_fail_without_samples_or_figure(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets(tmp_path)
    run = tmp_path / "offset" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("error: no end of hold\n")
    with pytest.raises(plots.PlotError):
        plots.offsets(tmp_path)


def test_budget_sigma_reads_its_row_only(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset_sigma,tt,1.54,mV,schematic\n"
        "offset_budget_typical,tt,1.71327,mV,schematic\n")
    assert plots.budget_sigma(tmp_path) == pytest.approx(1.71327)


def test_budget_sigma_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.budget_sigma(tmp_path)
    (tmp_path / "values.csv").write_text("offset_budget_typical,tt,n/a,mV,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.budget_sigma(tmp_path)
