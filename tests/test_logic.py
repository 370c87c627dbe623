# ------------------------------------------------------------------
# test_logic.py
# Figures read from the sequencer bench logs
# ------------------------------------------------------------------

import pytest

from conftest import CASES
from thrum.logic import BENCHES, LogicError, call, read_figure

MAIN, RESET = BENCHES


def read(case, bench=MAIN):
    return read_figure((CASES / case).read_text(), bench.figure, bench.marker)


# ------------------------------------------------------------------
# Known counts
# ------------------------------------------------------------------

def test_clean_run():
    assert read("logic_clean.log") == 0


def test_mismatches_counted_not_lines():
    assert read("logic_mismatch.log") == 1356


def test_reset_count():
    assert read("logic_reset.log", RESET) == 8


# ------------------------------------------------------------------
# Logs that must not give a figure
# ------------------------------------------------------------------

def test_missing_end_marker():
    with pytest.raises(LogicError, match="did not reach its end"):
        read("logic_unfinished.log")


def test_other_bench_marker():
    with pytest.raises(LogicError, match="did not reach its end"):
        read("logic_reset.log")


def test_garbled_count():
    with pytest.raises(LogicError, match="as a count"):
        read("logic_garbled.log")


def test_figure_given_twice():
    with pytest.raises(LogicError, match="2 lines"):
        read("logic_twice.log")


def test_figure_after_marker():
    with pytest.raises(LogicError, match="after the end marker"):
        read("logic_late.log")


def test_missing_figure():
    text = (CASES / "logic_clean.log").read_text()
    with pytest.raises(LogicError, match="0 lines"):
        read_figure(text, RESET.figure, MAIN.marker)


# ------------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------------

def test_failed_run(tmp_path):
    with pytest.raises(LogicError, match="exited with code 1"):
        call(["sh", "-c", "echo mismatches = 0; exit 1"], tmp_path / "run.log")


def test_missing_tool(tmp_path):
    with pytest.raises(LogicError, match="not on PATH"):
        call(["missing_simulator"], tmp_path / "run.log")
