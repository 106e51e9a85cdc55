#!/usr/bin/env python3
"""usage: offset_parts.py RUN_FOLDER

Reads the offset bench's samples under a sign-off run folder and prints the mean and sigma of
each part, the root sum of the parts' sigmas, and the composed offset's mean and sigma.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PARTS = ["part_vi_intercept_mv", "part_comparator_mv", "part_divider_mv", "part_pedestal_mv",
         "part_pedestal_units_mv"]
COMPOSED = "offset_mv"


def samples(folder):
    """Figures of every sample, from the command.log that each sample's run leaves."""
    logs = sorted(Path(folder).glob("**/offset/*_sample_*/command.log"))
    if len(logs) < 2:
        raise ValueError(f"{folder}: {len(logs)} offset samples found, two or more are needed")
    return [measure.read_figures(log.read_text(), PARTS + [COMPOSED]) for log in logs]


def summary(rows):
    """(name, mean, sigma) of every part and of the composed offset, and the parts' RSS sigma.

    Sigma is the sample standard deviation (n - 1).
    """
    table = []
    for name in PARTS + [COMPOSED]:
        values = np.array([row[name] for row in rows])
        table.append((name, float(values.mean()), float(values.std(ddof=1))))
    rss = float(np.sqrt(sum(sigma**2 for name, _, sigma in table if name != COMPOSED)))
    return table, rss


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        rows = samples(argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"offset_parts.py: {error}")
    table, rss = summary(rows)
    print(f"offset parts over {len(rows)} samples, each part drawn from its own seed")
    for name, mean, sigma in table:
        print(f"  {name:24s} mean {mean:+8.3f} mV  sigma {sigma:6.3f} mV")
    composed = table[-1]
    print(f"  RSS of the parts' sigmas {rss:.3f} mV against the composed sigma {composed[2]:.3f} mV")
    print(f"  mean - 3 sigma {composed[1] - 3 * composed[2]:+.3f} mV, mean + 3 sigma {composed[1] + 3 * composed[2]:+.3f} mV")


if __name__ == "__main__":
    main(sys.argv)
