#!/usr/bin/env python3
"""usage: cpu_total.py TIMES_FILE"""

import re
import sys


def minutes(text):
    """Sum of every user and system time in `times` output (such as 1m2.500s), in minutes."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise ValueError(f"expected the two lines of `times`, got {len(lines)}")
    total = 0.0
    for line in lines:
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"not a line of `times`: {line!r}")
        for field in fields:
            match = re.fullmatch(r"(\d+)m(\d+(?:[.,]\d+)?)s", field)
            if not match:
                raise ValueError(f"not a time of `times`: {field!r}")
            total += int(match[1]) + float(match[2].replace(",", ".")) / 60
    return total


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    with open(sys.argv[1]) as handle:
        print(f"{minutes(handle.read()):.1f}")
