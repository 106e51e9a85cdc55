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
    text = ("1k: level 0.25 V tau 2.8e-09 s pedestal 4.0e-04 V\n"
            "1k: level 7.500000e-01 V tau 2.8e-09 s pedestal 3.0e-04 V\n"
            "1k: level 1.25 V tau 2.8e-09 s pedestal 2.0e-04 V\n")
    # 0.4 mV at 0.25 V falling 0.2 mV a volt gives 0.45 mV at zero
    assert offset.pedestal_intercept_mv(text) == pytest.approx(0.45)


def test_pedestal_without_both_ends_fails():
    with pytest.raises(ValueError):
        offset.pedestal_intercept_mv("1k: level 0.25 V tau 2.8e-09 s pedestal 4.0e-04 V\n")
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


BITS = [195.3125e-9 * 2**bit for bit in range(8)]
CURRENTS = {"ref": 50e-6, "ped": 12.5e-6} | {f"b{bit}": current for bit, current in enumerate(BITS)}


def test_gain_is_the_slope_over_the_average_step():
    # 50 uA full scale over 256 units: 1/20k A/V is exactly 256 codes a volt
    assert offset.gain_error_pct(1 / 20e3, BITS) == pytest.approx(0.0, abs=1e-9)
    assert offset.gain_error_pct(1.01 / 20e3, BITS) == pytest.approx(1.0)
    # a step twice as large halves the gain
    assert offset.gain_error_pct(1 / 20e3, [2 * bit for bit in BITS]) == pytest.approx(-50.0)


def test_gain_parts_have_their_signs():
    nominal = offset.gain_parts(20e3, 20e3 * 38.23 / 38.42, 0.0, 0.0, 0.0, CURRENTS)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in nominal.values())
    # R2 high raises the gain, a high reference or a strong reference mirror lowers it
    moved = offset.gain_parts(20e3, 1.002 * 20e3 * 38.23 / 38.42, 0.3, 1.0, 0.2, CURRENTS)
    assert moved["resistors_pct"] == pytest.approx(0.2)
    assert moved["sig_mirror_pct"] == pytest.approx(0.3)
    assert moved["a2_offset_pct"] == pytest.approx(-0.1)
    assert moved["ref_mirror_pct"] == pytest.approx(-0.2)
    big_bits = CURRENTS | {f"b{bit}": 1.01 * current for bit, current in enumerate(BITS)}
    assert offset.gain_parts(20e3, 20e3 * 38.23 / 38.42, 0, 0, 0, big_bits)["array_pct"] == pytest.approx(-1.0)


def test_model_takes_the_composed_offset_into_its_intercept():
    parts = ZERO | {"vi_intercept_mv": 2.0, "divider_mv": 0.5, "pedestal_mv": 0.25, "comparator_mv": 1.0}
    figures = {"vi_slope_us": 50.0, "sum_noise_uv": 150.0}
    parameters = offset.model_parameters(figures, parts, CURRENTS, 27.0)
    # the line crosses zero current at 2.0 - 0.5 - 0.25 mV
    assert -parameters["vi_intercept"] / parameters["vi_slope"] == pytest.approx(1.25e-3)
    assert parameters["trip"] == pytest.approx(1e-3)
    assert parameters["pedestal"] == pytest.approx(64.0)
    assert parameters["w7"] == pytest.approx(128.0)


def test_model_takes_the_input_noise_to_sum_through_the_slope():
    parameters = offset.model_parameters({"vi_slope_us": 45.0, "sum_noise_uv": 150.0}, ZERO, CURRENTS, 27.0)
    # 150 uV at the input, 45 uS into 20 kOhm
    assert parameters["noise"] == pytest.approx(135e-6)


def test_model_refuses_a_value_that_is_not_a_number():
    with pytest.raises(ValueError):
        offset.model_parameters({"vi_slope_us": float("nan"), "sum_noise_uv": 150.0}, ZERO, CURRENTS, 27.0)


def test_gmin_stepping_option_follows_the_title():
    deck = offset.straight_to_gmin_stepping("title line\nr1 a 0 1k\n.end\n")
    assert deck.split("\n")[:3] == ["title line", ".option noopiter", "r1 a 0 1k"]
