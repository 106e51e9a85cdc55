#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

NAMES = ["ref", "ped"] + [f"b{bit}" for bit in range(8)]


def read_currents(path):
    """Reference, pedestal and bit currents in amperes, from the lines 'name value' that the dnl deck writes."""
    currents = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in currents:
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
        value = float(words[1])
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{path}:{number}: {words[0]} must be a positive current, got {words[1]}")
        currents[words[0]] = value
    missing = [name for name in NAMES if name not in currents]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return currents


def code_currents(bits):
    """DAC current of every code 0 to 255, pedestal left out."""
    codes = np.arange(256)
    return sum(((codes >> bit) & 1) * current for bit, current in enumerate(bits))


def dnl(bits):
    """DNL of the 255 transitions, in LSB of the run's own average step."""
    levels = code_currents(bits)
    step = (levels[-1] - levels[0]) / 255
    return np.diff(levels) / step - 1


def worst_dnl(bits):
    return float(np.max(np.abs(dnl(bits))))


def unit_sigma(bits, pedestal):
    """Rough unit sigma/I from the spread of each group about its share of the average step."""
    step = sum(bits) / 255
    groups = [(current, 2**bit) for bit, current in enumerate(bits)] + [(pedestal, 64)]
    errors = [(current / (units * step) - 1) * np.sqrt(units) for current, units in groups]
    return float(np.sqrt(np.mean(np.square(errors))))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dnl.py: SIGNOFF_DIR is not set")
    currents = read_currents(Path(folder) / "bits.dat")
    bits = [currents[f"b{bit}"] for bit in range(8)]
    step = sum(bits) / 255
    print(f"dnl_lsb = {worst_dnl(bits):.4f}")
    print(f"pedestal_lsb = {currents['ped'] / step:.4f}")
    print(f"step_error_pct = {100 * (step * 256 / currents['ref'] - 1):.4f}")
    print(f"unit_sigma_pct = {100 * unit_sigma(bits, currents['ped']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"dnl.py: {error}")
