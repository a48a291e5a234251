"""Tests of scripts/mismatch.py on a values table in tests/cases."""

from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "mismatch_values.csv"

mismatch = load_script("mismatch")


def test_spread_known_answer():
    rows = mismatch.summary(mismatch.read_values(VALUES), ["tt", "ss_hot"], 3)
    (tt, vout_tt, low_tt, high_tt), (hot, vout_hot, low_hot, high_hot) = rows
    assert (tt, hot) == ("tt", "ss_hot")
    assert vout_tt["mean"] == pytest.approx(0.8970)
    assert vout_tt["sigma"] == pytest.approx(2e-3)
    assert vout_tt["nominal"] == pytest.approx(0.8962)
    assert (vout_tt["outside"], low_tt, high_tt) == (0, 17, 19)
    assert vout_hot["low"] == pytest.approx(0.8810) and vout_hot["low_sample"] == "70002"
    assert vout_hot["high"] == pytest.approx(0.8900)
    assert (vout_hot["outside"], low_hot, high_hot) == (1, 40, 44)


def test_lowest_in_either_order(tmp_path):
    lines = VALUES.read_text().splitlines()
    reordered = [lines[0], *reversed(lines[1:])]
    (tmp_path / "values.csv").write_text("\n".join(reordered) + "\n")
    rows = mismatch.summary(mismatch.read_values(tmp_path / "values.csv"), ["ss_hot"], 3)
    assert rows[0][1]["low_sample"] == "70002"


def test_document_holds_the_table():
    rows = mismatch.summary(mismatch.read_values(VALUES), ["tt", "ss_hot"], 3)
    text = mismatch.document(rows, 3, "Seed 7, run on commit abc")
    assert "ss_hot  0.8870" in text
    assert "0.8810 (sample 70002)" in text
    assert "1 of 3" in text


def test_missing_corner_fails():
    with pytest.raises(mismatch.MismatchError, match="no vout_1ma_mismatch samples at ff_cold"):
        mismatch.summary(mismatch.read_values(VALUES), ["ff_cold"], 3)


def test_wrong_sample_count_fails():
    with pytest.raises(mismatch.MismatchError, match="3 samples, expected 30"):
        mismatch.summary(mismatch.read_values(VALUES), ["tt"], 30)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.read_text().replace("0.8990", "0.89x"))
    with pytest.raises(mismatch.MismatchError, match="has no number"):
        mismatch.read_values(tmp_path / "values.csv")


def test_missing_file_and_wrong_table_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="can't read"):
        mismatch.read_values(tmp_path / "none.csv")
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(mismatch.MismatchError, match="header is not"):
        mismatch.read_values(tmp_path / "values.csv")


def test_main_fails_without_writing(tmp_path, capsys):
    doc = tmp_path / "mismatch.rst"
    assert mismatch.main([str(VALUES), "--corner", "ff_cold", "--samples", "3", "--seed", "7",
                          "--doc", str(doc)]) == 1
    assert not doc.exists()
    assert "mismatch.py" in capsys.readouterr().err
