import pytest

from zinda import blocks
from zinda.blocks import SimulationError, mismatch_header, printed, run, table

from test_measure import CASES


# HEADER OF A MISMATCH SAMPLE

def test_mismatch_header_takes_the_mismatch_sections_and_the_seed(tmp_path):
    text = mismatch_header(CASES / "model_header.spice", 7)
    lines = text.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert ".option seed=7" in lines
    assert ".option seed=1" not in lines


def test_mismatch_header_without_a_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    with pytest.raises(SimulationError, match="seed"):
        mismatch_header(header, 3)


# PRINTED FIGURES

def test_printed_reads_names_and_numbers_only():
    log = "Circuit: x\nop_out = 5.0028e-01\nac_ready_a = 3.9E-05\nnote = none\nv(out) = 1\n"
    assert printed(log) == {"op_out": 0.50028, "ac_ready_a": 3.9e-05}


# RUNS

def test_run_returns_the_printed_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", CASES)
    figures = run(tmp_path, "case", "model_prints", {"NAME": "current_a", "OHMS": "1k"}, ["current_a"])
    assert figures["current_a"] == pytest.approx(1e-3, rel=1e-6)


def test_run_without_the_wanted_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", CASES)
    with pytest.raises(SimulationError, match="no op_out printed"):
        run(tmp_path, "case", "model_prints", {"NAME": "current_a", "OHMS": "1k"}, ["op_out"])


def test_run_with_ready_low_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", CASES)
    with pytest.raises(SimulationError, match="ready low"):
        run(tmp_path, "case", "model_prints", {"NAME": "noise_ready_a", "OHMS": "10meg"}, ["noise_ready_a"])


def test_run_with_a_field_left_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", CASES)
    with pytest.raises(SimulationError, match="NAME"):
        run(tmp_path, "case", "model_prints", {"OHMS": "1k"}, [])


def test_run_of_a_broken_deck_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("broken\nR1 a 0\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    with pytest.raises(SimulationError):
        run(tmp_path, "broken_run", "broken", {}, ["x"])


# DATA FILES

def test_garbled_table_fails():
    with pytest.raises(SimulationError, match="not a number"):
        table(CASES / "model_garbled.txt", ["gain_re", "gain_im"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        table(tmp_path / "open_loop.txt", ["gain_re"])


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError, match="not set"):
        blocks.environment()
