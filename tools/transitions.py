#!/usr/bin/env python3
"""transitions bench: the whole converter on quarter-LSB staircases across two transitions.

Run by signoff as a command bench. It finds where the transitions into codes 1 and 128 lie
against the truncating transfer, and shows the codes a quarter LSB either side of each.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import levels16  # noqa: E402
import measure  # noqa: E402

CODES = (1, 128)
OFFSETS_LSB = [0.25 * step for step in range(12)]


def main():
    inputs = [measure.BOTTOM_V + (code + offset) / measure.CODES_PER_VOLT for code in CODES for offset in OFFSETS_LSB]
    # three decks side by side, each with its own warm-up: a recorded run outside CI
    read = levels16.convert(inputs, 3)
    for index, code in enumerate(CODES):
        codes = read[index * len(OFFSETS_LSB):(index + 1) * len(OFFSETS_LSB)]
        for step, (offset, value) in enumerate(zip(OFFSETS_LSB, codes)):
            print(f"step_{code}_{step} = {value:g}")
            print(f"  input {offset:+.2f} LSB from the transition into {code} reads {value:g}")
        print(f"transition_{code}_lsb = {measure.transition_lsb(OFFSETS_LSB, codes, code):.3f}")


if __name__ == "__main__":
    main()
