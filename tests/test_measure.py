import numpy as np
import pytest

from tools import measure


def test_code_centre_is_half_a_code_above_the_transition():
    assert measure.code_centre_v(0) == pytest.approx(0.25 + 0.5 / 256)
    assert measure.code_centre_v(255) == pytest.approx(1.25 - 0.5 / 256)


def test_designed_centre_follows_the_resistor_ratio():
    assert measure.designed_centre_v(0) == pytest.approx(64.5 * 38.42 / 38.23 / 256)
    assert measure.designed_centre_v(191) == pytest.approx(255.5 * 38.42 / 38.23 / 256)
    assert measure.designed_centre_v(191) > measure.code_centre_v(191)


def test_designed_transfer_reads_as_its_designed_gain():
    codes = np.arange(0, 256, 17)
    levels = [measure.designed_centre_v(code) for code in codes]
    assert measure.gain_error_pct(levels, codes) == pytest.approx(100 * (38.23 / 38.42 - 1), rel=1e-9)
    assert measure.fit_error_lsb(levels, codes) == pytest.approx(0.0, abs=1e-9)


def test_ideal_transfer_has_no_gain_or_fit_error():
    codes = np.array([3, 17, 34, 51, 252])
    levels = [measure.code_centre_v(code) for code in codes]
    assert measure.gain_error_pct(levels, codes) == pytest.approx(0.0, abs=1e-9)
    assert measure.fit_error_lsb(levels, codes) == pytest.approx(0.0, abs=1e-9)
    assert measure.max_error_lsb(codes, codes) == 0.0


def test_gain_error_keeps_its_sign_and_size():
    codes = np.arange(0, 256, 17)
    levels = [measure.code_centre_v(code) for code in codes]
    assert measure.gain_error_pct(levels, codes * 1.02) == pytest.approx(2.0, rel=1e-6)
    assert measure.gain_error_pct(levels, codes * 0.99) == pytest.approx(-1.0, rel=1e-6)


def test_fit_error_finds_one_bent_code_in_either_place():
    codes = np.arange(0, 256, 17).astype(float)
    levels = [measure.code_centre_v(code) for code in codes]
    for place, other in ((3, 11), (11, 3)):
        bent = codes.copy()
        bent[place] += 2.0
        bent[other] += 0.5
        error = measure.fit_error_lsb(levels, bent)
        assert 1.5 < error < 2.0


def test_max_error_takes_the_worst_of_unequal_errors_in_both_orders():
    expected = [10, 20, 30]
    assert measure.max_error_lsb(expected, [11, 17, 30]) == 3.0
    assert measure.max_error_lsb(expected, [7, 21, 30]) == 3.0


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        measure.fit_error_lsb([0.3, 0.4], [1.0])
    with pytest.raises(ValueError):
        measure.max_error_lsb([1.0, 2.0], [1.0, float("nan")])


def test_read_figures_takes_each_name_once():
    text = "code0 = 1.7e+01\ncode1               =  3.4e+01\ncode10 = 9\n"
    assert measure.read_figures(text, ["code0", "code1"]) == {"code0": 17.0, "code1": 34.0}


def test_read_figures_fails_on_missing_twice_or_garbled():
    with pytest.raises(ValueError):
        measure.read_figures("code0 = 1\n", ["code1"])
    with pytest.raises(ValueError):
        measure.read_figures("code0 = 1\ncode0 = 2\n", ["code0"])
    with pytest.raises(ValueError):
        measure.read_figures("code0 = failed\n", ["code0"])


def test_transition_is_found_midway_and_keeps_its_sign():
    offsets = [-0.5, -0.25, 0.0, 0.25, 0.5]
    assert measure.transition_lsb(offsets, [127, 127, 128, 128, 128], 128) == pytest.approx(-0.125)
    assert measure.transition_lsb(offsets, [127, 127, 127, 127, 128], 128) == pytest.approx(0.375)


def test_transition_outside_or_not_monotonic_fails():
    offsets = [-0.5, -0.25, 0.0]
    with pytest.raises(ValueError):
        measure.transition_lsb(offsets, [128, 128, 128], 128)
    with pytest.raises(ValueError):
        measure.transition_lsb(offsets, [127, 127, 127], 128)
    with pytest.raises(ValueError):
        measure.transition_lsb([-0.5, -0.25, 0.0, 0.25], [127, 128, 127, 128], 128)
    with pytest.raises(ValueError):
        measure.transition_lsb([0.0, -0.25], [127, 128], 128)
