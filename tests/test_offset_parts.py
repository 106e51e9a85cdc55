import numpy as np
import pytest

from tools import offset_parts


def write_samples(folder, rows):
    for index, row in enumerate(rows, 1):
        run = folder / "spec" / "offset" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))


def row(vi, comparator, offset, resistors=0.0, array=0.0, gain=-0.5):
    return {"part_vi_intercept_mv": vi, "part_comparator_mv": comparator, "part_divider_mv": 0.0,
            "part_pedestal_mv": 0.0, "part_pedestal_units_mv": 0.0, "offset_mv": offset,
            "gain_part_resistors_pct": resistors, "gain_part_sig_mirror_pct": 0.0,
            "gain_part_a2_offset_pct": 0.0, "gain_part_ref_mirror_pct": 0.0, "gain_part_array_pct": array,
            "gain_error_pct": gain}


def test_parts_and_their_rss(tmp_path):
    write_samples(tmp_path, [row(1.0, -2.0, -1.0), row(3.0, 2.0, 5.0), row(2.0, 0.0, 2.0)])
    table, rss = offset_parts.summary(offset_parts.samples(tmp_path))
    figures = {name: (mean, sigma) for name, mean, sigma in table}
    assert figures["part_vi_intercept_mv"] == pytest.approx((2.0, 1.0))
    assert figures["part_comparator_mv"] == pytest.approx((0.0, 2.0))
    assert figures["offset_mv"] == pytest.approx((2.0, 3.0))
    assert rss == pytest.approx(np.sqrt(5.0))


def test_one_sample_fails(tmp_path):
    write_samples(tmp_path, [row(1.0, 1.0, 2.0)])
    with pytest.raises(ValueError):
        offset_parts.samples(tmp_path)


def test_missing_part_fails(tmp_path):
    rows = [row(1.0, 1.0, 2.0), row(2.0, 1.0, 3.0)]
    del rows[1]["part_divider_mv"]
    write_samples(tmp_path, rows)
    with pytest.raises(ValueError):
        offset_parts.samples(tmp_path)


def test_gain_parts_and_their_rss(tmp_path):
    write_samples(tmp_path, [row(0, 0, 0, resistors=0.1, array=-0.2, gain=-0.6),
                             row(0, 0, 0, resistors=0.3, array=0.2, gain=0.0),
                             row(0, 0, 0, resistors=0.2, array=0.0, gain=-0.3)])
    rows = offset_parts.samples(tmp_path)
    table, rss = offset_parts.summary(rows, offset_parts.GAIN_PARTS, offset_parts.GAIN)
    figures = {name: (mean, sigma) for name, mean, sigma in table}
    assert figures["gain_part_resistors_pct"] == pytest.approx((0.2, 0.1))
    assert figures["gain_part_array_pct"] == pytest.approx((0.0, 0.2))
    assert figures["gain_error_pct"] == pytest.approx((-0.3, 0.3))
    assert rss == pytest.approx(np.sqrt(0.05))


def test_missing_gain_part_fails(tmp_path):
    rows = [row(1.0, 1.0, 2.0), row(2.0, 1.0, 3.0)]
    del rows[0]["gain_part_array_pct"]
    write_samples(tmp_path, rows)
    with pytest.raises(ValueError):
        offset_parts.samples(tmp_path)
