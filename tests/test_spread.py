import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import spread  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + text)
    return path


def test_samples_are_grouped_by_corner_in_seed_order(tmp_path):
    path = write(tmp_path, "dnl,tt sample 2,0.3,LSB,layout\ndnl,tt sample 1,0.1,LSB,layout\n"
                           "dnl,ff_hot sample 1,0.2,LSB,layout\nother,tt sample 1,9,LSB,layout\n")
    assert spread.read(path, "dnl") == {"tt": [0.1, 0.3], "ff_hot": [0.2]}


def test_summary_of_a_known_set():
    figures = spread.summary([0.1, 0.3, 0.2, 0.4])
    assert figures["mean"] == pytest.approx(0.25)
    assert figures["sigma"] == pytest.approx(0.129099, rel=1e-5)
    assert figures["max"] == pytest.approx(0.4)
    assert figures["min"] == pytest.approx(0.1)
    assert spread.summary([0.4, 0.1])["max"] == spread.summary([0.1, 0.4])["max"]


def test_a_garbled_place_fails(tmp_path):
    with pytest.raises(ValueError):
        spread.read(write(tmp_path, "dnl,tt,0.1,LSB,layout\n"), "dnl")


def test_a_missing_row_fails(tmp_path):
    with pytest.raises(ValueError):
        spread.read(write(tmp_path, "other,tt sample 1,0.1,LSB,layout\n"), "dnl")


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        spread.summary([0.1, float("nan")])
