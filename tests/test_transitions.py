import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import transitions  # noqa: E402

NOMINAL = {"pedestal": 64.0, "unit": 1.0 / 20e3 / 256, "trip": 0.0, "r_sum": 20e3,
           "vi_intercept": 0.0, "vi_slope": 1.0 / 20e3}
NOMINAL |= {f"w{bit}": 2.0**bit for bit in range(8)}


def test_an_ideal_model_turns_on_the_truncating_transfer():
    assert transitions.model_transition_v(NOMINAL, 1) == pytest.approx(0.25 + 1 / 256)
    assert transitions.model_transition_v(NOMINAL, 128) == pytest.approx(0.75)


def test_a_positive_trip_point_moves_every_transition_up():
    tripped = NOMINAL | {"trip": 1e-3}
    assert transitions.model_transition_v(tripped, 64) - transitions.model_transition_v(NOMINAL, 64) == pytest.approx(1e-3)


def test_offset_and_gain_come_back_from_two_transitions():
    low, high = (transitions.designed_transition_v(code) * 1.004 - 0.7e-3 for code in (1, 128))
    offset, gain = transitions.offset_and_gain(1, low, 128, high)
    assert offset == pytest.approx(-0.7e-3)
    assert gain == pytest.approx(0.004)
    # the codes given the other way round give the same line
    assert transitions.offset_and_gain(128, high, 1, low) == pytest.approx((offset, gain))


def test_a_heavier_bit_moves_only_its_own_codes():
    heavy = NOMINAL | {"w7": 128.5}
    assert transitions.model_transition_v(heavy, 127) == pytest.approx(transitions.model_transition_v(NOMINAL, 127))
    assert transitions.model_transition_v(heavy, 128) > transitions.model_transition_v(NOMINAL, 128)
