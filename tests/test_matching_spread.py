import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import matching_spread  # noqa: E402


def sample(folder, corner, number, text):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_samples_come_back_by_corner_in_seed_order(tmp_path):
    sample(tmp_path, "tt", 10, "trip_mv = 3\n")
    sample(tmp_path, "tt", 2, "trip_mv = 1\n")
    sample(tmp_path, "ss_cold", 1, "other = 7\ntrip_mv = -2\n")
    (tmp_path / "not_a_sample").mkdir()
    assert matching_spread.read_samples(tmp_path, "trip_mv") == {"tt": [1.0, 3.0], "ss_cold": [-2.0]}


def test_a_sample_without_its_figure_fails(tmp_path):
    sample(tmp_path, "tt", 1, "trip_mv = 1\n")
    sample(tmp_path, "tt", 2, "trip_mv failed\n")
    with pytest.raises(ValueError):
        matching_spread.read_samples(tmp_path, "trip_mv")


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(ValueError):
        matching_spread.read_samples(tmp_path, "trip_mv")


def test_sigma_and_blocks_of_twenty_of_a_known_set():
    # 40 seeds: the first 20 alternate +-1, the last 20 alternate +-3
    values = [(-1) ** k for k in range(20)] + [3 * (-1) ** k for k in range(20)]
    sigma, blocks = matching_spread.spread(values)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert blocks == pytest.approx([np.sqrt(20 / 19), 3 * np.sqrt(20 / 19)])
    # the order of the seeds decides the blocks, not the overall sigma
    sigma_reversed, blocks_reversed = matching_spread.spread(values[::-1])
    assert sigma_reversed == pytest.approx(sigma)
    assert blocks_reversed == pytest.approx(blocks[::-1])


def test_a_partial_block_is_left_out_and_a_bad_value_fails():
    assert matching_spread.spread([0.0, 1.0, 2.0])[1] == []
    with pytest.raises(ValueError):
        matching_spread.spread([1.0])
    with pytest.raises(ValueError):
        matching_spread.spread([1.0, float("nan")])


def test_the_leaves_sigma_rows_are_found():
    rows = matching_spread.sigma_rows("vi_stage")
    assert [(bench, figure) for _, bench, figure, _, _ in rows] == [("mirror_intercept", "mirror_intercept_mv")]
    with pytest.raises(FileNotFoundError):
        matching_spread.sigma_rows("no_such_leaf")
