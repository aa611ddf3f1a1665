"""Tests for benches/model.py"""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model.py"
CASES = ROOT / "tests" / "cases"

# load the bench as a module
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
BenchError = model_bench.BenchError

# the known answer of the written cases: |-8+6j| = 10, |1.2-1.6j| = 2
S21_HG_DB = 20.0
S21_LG_DB = 20 * math.log10(2)
MODEL_HG_DB = 20.03
MODEL_LG_DB = 5.9806


def table(path, rows, header=" frequency S_2_1 S_2_1"):
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def run_bench(env, arguments=()):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    clean.update(env)
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          env=clean, cwd=ROOT, timeout=60)


# known answer

def test_known_answer():
    transistors = {mode: model_bench.db(model_bench.read_s21(CASES / f"model_bench_sp_{mode}.dat"))
                   for mode in ("hg", "lg")}
    model = model_bench.read_model_log((CASES / "model_bench_vvp.log").read_text())
    assert transistors["hg"] == pytest.approx(S21_HG_DB, abs=1e-9)
    assert transistors["lg"] == pytest.approx(S21_LG_DB, abs=1e-9)
    assert model == {"hg": MODEL_HG_DB, "lg": MODEL_LG_DB}

    # model above in high gain, below in low gain; both errors positive
    values = dict(model_bench.figures(transistors, model))
    assert values["s21_hg_err_db"] == pytest.approx(0.03, abs=1e-6)
    assert values["s21_lg_err_db"] == pytest.approx(S21_LG_DB - MODEL_LG_DB, abs=1e-9)
    assert values["s21_lg_err_db"] == pytest.approx(0.04, abs=1e-6)
    assert values["s21_hg_4g_db"] == transistors["hg"]
    assert values["model_s21_lg_db"] == MODEL_LG_DB


def test_s21_taken_at_4ghz():
    # the neighbours give 13.98 and 26.02 dB in high gain, -3.01 and 0 dB in low gain
    assert model_bench.read_s21(CASES / "model_bench_sp_hg.dat") == complex(-8, 6)
    assert model_bench.read_s21(CASES / "model_bench_sp_lg.dat") == complex(1.2, -1.6)


@pytest.mark.parametrize("model, transistors", [(18.3, 18.25), (18.2, 18.25), (-1.0, 1.0), (1.0, -1.0)])
def test_error_either_order(model, transistors):
    error = model_bench.error_db(model, transistors)
    assert error > 0
    assert error == pytest.approx(abs(model - transistors))
    assert error == model_bench.error_db(transistors, model)


# missing or garbled inputs

def test_missing_table(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.read_s21(tmp_path / "model_sp_hg.dat")


def test_empty_table(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(BenchError, match="empty"):
        model_bench.read_s21(tmp_path / "empty.dat")


@pytest.mark.parametrize("rows, header, reason", [
    ([["4e9", "1", "0"]], " frequency S_1_1 S_1_1", "header"),
    ([["4e9", "1"]], " frequency S_2_1", "header"),
    ([["4e9", "1", "O.5"]], " frequency S_2_1 S_2_1", "not a number"),
    ([["4e9", "1"]], " frequency S_2_1 S_2_1", "columns"),
    ([["4e9", "nan", "0"]], " frequency S_2_1 S_2_1", "NaN"),
    ([["3.9e9", "1", "0"], ["4.1e9", "1", "0"]], " frequency S_2_1 S_2_1", "no sample"),
    ([], " frequency S_2_1 S_2_1", "no rows"),
])
def test_garbled_table(tmp_path, rows, header, reason):
    path = table(tmp_path / "model_sp_hg.dat", rows, header)
    with pytest.raises(BenchError, match=reason):
        model_bench.read_s21(path)


def test_zero_s21():
    with pytest.raises(BenchError, match="no finite dB"):
        model_bench.db(0j)


@pytest.mark.parametrize("text, reason", [
    ("model_s21_hg_db = 20.03\n", "model_s21_lg_db 0 times"),
    ("", "model_s21_hg_db 0 times"),
    ("model_s21_hg_db = 2O.03\nmodel_s21_lg_db = 6.0\n", "not a number"),
    ("model_s21_hg_db = nan\nmodel_s21_lg_db = 6.0\n", "not finite"),
    ("model_s21_hg_db = 20.03\nmodel_s21_lg_db = -inf\n", "not finite"),
    ("model_s21_hg_db = 20.03\nmodel_s21_hg_db = 20.03\nmodel_s21_lg_db = 6.0\n", "2 times"),
])
def test_garbled_log(text, reason):
    with pytest.raises(BenchError, match=reason):
        model_bench.read_model_log(text)


def test_error_not_finite():
    with pytest.raises(BenchError, match="no finite error"):
        model_bench.error_db(float("nan"), 18.0)


# the deck and the command

def test_deck_takes_extracted_core():
    deck = model_bench.DECK.format(header="/run/header.spice", netlist="/run/cells.spice", root="/project")
    assert ".include /run/header.spice" in deck
    assert ".include /run/cells.spice" in deck
    assert "jonra_core.spice" not in deck
    assert "set num_threads=1" in deck


def test_missing_parameter_file(tmp_path):
    run = run_bench({"SIGNOFF_CORNER": "no_such_corner", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "no parameter file" in run.stderr
    assert run.stdout == ""


# the MOS card's parameter files

@pytest.fixture
def parameter_files(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    for name in ("jonra_params_tt.svh", "jonra_params_rf_tt.svh"):
        (tmp_path / "model" / name).write_text("")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    return tmp_path / "model"


@pytest.mark.parametrize("card, name", [("baseband", "jonra_params_tt.svh"), ("rf", "jonra_params_rf_tt.svh")])
def test_card_picks_its_file(parameter_files, card, name):
    assert model_bench.parameter_file("tt", card) == str(parameter_files / name)


def test_baseband_by_default(parameter_files):
    assert model_bench.parameter_file("tt") == str(parameter_files / "jonra_params_tt.svh")


def test_rf_file_missing(parameter_files):
    # the baseband file of the corner is there, the RF card's is not
    (parameter_files / "jonra_params_ss_hot.svh").write_text("")
    with pytest.raises(BenchError, match="no parameter file .*jonra_params_rf_ss_hot.svh for the rf card"):
        model_bench.parameter_file("ss_hot", "rf")


def test_unknown_card(parameter_files):
    with pytest.raises(BenchError, match="no MOS card 'hf'"):
        model_bench.parameter_file("tt", "hf")


def test_missing_rf_parameter_file_command(tmp_path):
    run = run_bench({"SIGNOFF_CORNER": "no_such_corner", "SIGNOFF_DIR": str(tmp_path)}, ["--card", "rf"])
    assert run.returncode != 0
    assert "jonra_params_rf_no_such_corner.svh for the rf card" in run.stderr
    assert run.stdout == ""


def test_unknown_card_command(tmp_path):
    run = run_bench({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path)}, ["--card", "hf"])
    assert run.returncode != 0
    assert "invalid choice: 'hf'" in run.stderr
    assert run.stdout == ""


def test_no_environment():
    run = run_bench({})
    assert run.returncode != 0
    assert "SIGNOFF_CORNER" in run.stderr


# supply current from the ngspice log

def test_supply_known_answer():
    text = "Circuit: x\nidd_ma = 1.139740e+01\nNote: y\nidd_lg_ma = 1.139810e+01\n"
    assert model_bench.read_supply(text) == [("idd_ma", 11.3974), ("idd_lg_ma", 11.3981)]


@pytest.mark.parametrize("text, reason", [
    ("idd_ma = 1.1e+01\n", "idd_lg_ma 0 times"),
    ("idd_ma = 1.1e+01\nidd_ma = 1.2e+01\nidd_lg_ma = 1.1e+01\n", "idd_ma 2 times"),
    ("idd_ma = 1.1e+O1\nidd_lg_ma = 1.1e+01\n", "not a number"),
    ("idd_ma = nan\nidd_lg_ma = 1.1e+01\n", "not finite"),
], ids=["missing", "twice", "garbled", "nan"])
def test_supply_garbled_log(text, reason):
    with pytest.raises(BenchError, match=reason):
        model_bench.read_supply(text)

