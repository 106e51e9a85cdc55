#!/usr/bin/env python3
"""transitions bench: the whole converter on fine staircases across the transitions of 11 codes.

Run by signoff as a command bench, outside CI (make transitions). Each staircase spans one LSB
about the transition that the real-number model predicts with its parameters from block runs at
the same corner: 1/16 LSB steps at the transitions into 1 and 128, which set the converter's own
offset and gain, and 1/8 LSB steps at nine codes across the range for the INL. It prints each
transition against the truncating transfer and against the model, and the offset and gain that
the transitions into 1 and 128 give.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import levels16  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402

FINE_CODES = (1, 128)
WIDE_CODES = (32, 63, 64, 96, 127, 160, 192, 224, 255)
FINE_STEPS = [step / 16 - 0.5 for step in range(17)]
WIDE_STEPS = [step / 8 - 0.5 for step in range(9)]
LSB_V = 1.0 / measure.CODES_PER_VOLT
GROUPS = 4


def model_transition_v(parameters, code):
    """Input at which the model's comparator turns from code - 1 to code, trip point included."""
    units = parameters["pedestal"] + sum(parameters[f"w{bit}"] for bit in range(8) if code >> bit & 1)
    current = units * parameters["unit"] + parameters["trip"] / parameters["r_sum"]
    return (current - parameters["vi_intercept"]) / parameters["vi_slope"]


def ideal_transition_v(code):
    """The truncating transfer: code k from 0.25 V + k LSB."""
    return measure.BOTTOM_V + code * LSB_V


def designed_transition_v(code):
    """The designed transfer, with R2 drawn short, pivoted about zero current."""
    return (measure.PEDESTAL_UNITS + code) * measure.R1_OVER_R2 / measure.CODES_PER_VOLT


def offset_and_gain(low_code, low_v, high_code, high_v):
    """Input offset (V) and gain error (fraction) against the designed transfer from two transitions.

    The gain pivots the transfer about zero current, as the pedestal does: T(k) = (1 + g) D(k) + offset.
    """
    low_designed, high_designed = designed_transition_v(low_code), designed_transition_v(high_code)
    scale = (high_v - low_v) / (high_designed - low_designed)
    return low_v - scale * low_designed, scale - 1.0


def main():
    header, netlist, work, temp_c = model_params.environment()
    parameters = model_params.block_parameters(header, netlist, Path(work) / "model", temp_c)
    plan = [(code, FINE_STEPS) for code in FINE_CODES] + [(code, WIDE_STEPS) for code in WIDE_CODES]
    inputs = [model_transition_v(parameters, code) + step * LSB_V for code, steps in plan for step in steps]
    read = levels16.convert(inputs, GROUPS)

    found = {}
    start = 0
    for code, steps in plan:
        codes = read[start:start + len(steps)]
        start += len(steps)
        for step, value in zip(steps, codes):
            print(f"  {step:+.4f} LSB from the model's transition into {code} reads {value:g}")
        from_model = measure.transition_lsb(steps, codes, code)
        found[code] = model_transition_v(parameters, code) + from_model * LSB_V
        print(f"transition_{code}_v = {found[code]:.6f}")
        print(f"transition_{code}_lsb = {(found[code] - ideal_transition_v(code)) / LSB_V:.4f}")
        print(f"transition_{code}_from_model_lsb = {from_model:.4f}")
        print(f"model_transition_{code}_v = {model_transition_v(parameters, code):.6f}")

    offset_v, gain = offset_and_gain(1, found[1], 128, found[128])
    model_offset_v, model_gain = offset_and_gain(1, model_transition_v(parameters, 1),
                                                 128, model_transition_v(parameters, 128))
    print(f"converter_offset_mv = {1e3 * offset_v:.4f}")
    print(f"converter_gain_pct = {100 * gain:.4f}")
    print(f"model_offset_mv = {1e3 * model_offset_v:.4f}")
    print(f"model_gain_pct = {100 * model_gain:.4f}")


if __name__ == "__main__":
    main()
