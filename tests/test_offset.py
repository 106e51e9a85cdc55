import pytest

from tools import offset

ZERO = {"vi_intercept_mv": 0.0, "comparator_mv": 0.0, "divider_mv": 0.0, "pedestal_mv": 0.0,
        "pedestal_units_mv": 0.0}


@pytest.mark.parametrize("name, sign", [("vi_intercept_mv", 1), ("comparator_mv", 1), ("divider_mv", -1),
                                        ("pedestal_mv", -1), ("pedestal_units_mv", 1)])
def test_each_part_enters_with_its_own_sign(name, sign):
    assert offset.combine(ZERO | {name: 2.5}) == pytest.approx(sign * 2.5)


def test_unequal_parts_add_in_either_order():
    first = ZERO | {"vi_intercept_mv": 1.0, "comparator_mv": -3.0}
    second = ZERO | {"vi_intercept_mv": -3.0, "comparator_mv": 1.0}
    assert offset.combine(first) == offset.combine(second) == pytest.approx(-2.0)


def test_missing_part_fails():
    with pytest.raises(KeyError):
        offset.combine({"vi_intercept_mv": 1.0})


def test_pedestal_is_extrapolated_to_zero_input():
    text = ("level 0.25 V tau 2.8e-09 s pedestal 4.0e-04 V\n"
            "level 7.500000e-01 V tau 2.8e-09 s pedestal 3.0e-04 V\n"
            "level 1.25 V tau 2.8e-09 s pedestal 2.0e-04 V\n")
    # 0.4 mV at 0.25 V falling 0.2 mV a volt gives 0.45 mV at zero
    assert offset.pedestal_intercept_mv(text) == pytest.approx(0.45)


def test_pedestal_without_both_ends_fails():
    with pytest.raises(ValueError):
        offset.pedestal_intercept_mv("level 0.25 V tau 2.8e-09 s pedestal 4.0e-04 V\n")
    with pytest.raises(ValueError):
        offset.pedestal_intercept_mv("garbled\n")


def test_relative_includes_become_whole_paths():
    text = offset.with_cells("title\n.include netlist/top.spice\nx1 a b c\n.end\n", "/h.spice", "/n.spice", 35)
    lines = text.split("\n")
    assert lines[0] == "title"
    assert lines[1] == ".option seed=35"
    assert lines[2:4] == [".include /h.spice", ".include /n.spice"]
    assert lines[4] == f".include {offset.ROOT}/netlist/top.spice"


def test_part_seeds_differ_across_parts_and_samples():
    seeds = [offset.part_seed(sample, part) for sample in range(1, 401) for part in offset.PARTS]
    assert len(set(seeds)) == len(seeds)
    assert offset.part_seed(2, "vi") != offset.part_seed(1, "vi")


def test_unknown_part_fails():
    with pytest.raises(ValueError):
        offset.part_seed(1, "mirror")
