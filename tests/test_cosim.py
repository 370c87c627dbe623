# ------------------------------------------------------------------
# test_cosim.py
# Sequencer build and its d_cosim port order
# ------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from thrum import spice
from thrum.spice import SpiceError

PERIOD = 100e-9
SEQUENCER_FILES = ["benches/thrum_seq_cosim.sv", "benches/thrum_seq_build.sh", "rtl/thrum_seq.sv"]


def write_deck(tmp_path, root):
    deck = tmp_path / "seq_cosim.sp"
    deck.write_text((CASES / "seq_cosim.sp").read_text().replace("ROOT", str(root)))
    return deck


def copy_sequencer(tmp_path):
    root = tmp_path / "project"
    for name in SEQUENCER_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


# ------------------------------------------------------------------
# Known timing
# ------------------------------------------------------------------

def test_sequencer_edges_through_bridges(tmp_path):
    output = spice.run(write_deck(tmp_path, ROOT), timeout=120)
    values = spice.parse_values(output, required=["t_en", "t_run", "t_ready"])

    # enable at 250 ns passes two flops, so en follows the edge at 400 ns,
    # late by half of each 0.2 ns edge, 10 ps and 0.3 ns
    assert values["t_en"] == pytest.approx(4 * PERIOD + 0.51e-9, abs=0.3e-9)
    assert values["t_run"] - values["t_en"] == pytest.approx(4 * PERIOD, abs=0.3e-9)
    assert values["t_ready"] - values["t_run"] == pytest.approx(12 * PERIOD, abs=0.3e-9)


# ------------------------------------------------------------------
# Failed builds stop the deck
# ------------------------------------------------------------------

def test_broken_rtl_stops_the_deck(tmp_path):
    root = copy_sequencer(tmp_path)
    rtl = root / "rtl" / "thrum_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(SpiceError, match="exited with code 1"):
        spice.run(write_deck(tmp_path, root), timeout=120)
    assert not (tmp_path / "thrum_seq.vvp").exists()


def test_missing_rtl_stops_the_deck(tmp_path):
    root = copy_sequencer(tmp_path)
    (root / "rtl" / "thrum_seq.sv").unlink()
    with pytest.raises(SpiceError, match="exited with code 1"):
        spice.run(write_deck(tmp_path, root), timeout=120)


def test_stale_build_is_removed(tmp_path):
    root = copy_sequencer(tmp_path)
    (tmp_path / "thrum_seq.vvp").write_text("stale\n")
    (tmp_path / "thrum_seq_built.cir").write_text("* stale\n")
    (root / "rtl" / "thrum_seq.sv").write_text("garbled\n")
    done = subprocess.run(["sh", str(root / "benches" / "thrum_seq_build.sh"), str(root)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "thrum_seq.vvp").exists()
    assert not (tmp_path / "thrum_seq_built.cir").exists()


def test_build_needs_the_project(tmp_path):
    done = subprocess.run(["sh", str(ROOT / "benches" / "thrum_seq_build.sh")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "thrum_seq_built.cir").exists()
