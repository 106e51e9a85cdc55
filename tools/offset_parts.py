#!/usr/bin/env python3
"""usage: offset_parts.py RUN_FOLDER

Reads the offset bench's samples under a sign-off run folder and prints the mean and sigma of
each part, the root sum of the parts' sigmas, and the composed figure's mean and sigma, for the
offset in mV and for the gain error in percent.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PARTS = ["part_vi_intercept_mv", "part_comparator_mv", "part_divider_mv", "part_pedestal_mv",
         "part_pedestal_units_mv"]
COMPOSED = "offset_mv"
GAIN_PARTS = ["gain_part_resistors_pct", "gain_part_sig_mirror_pct", "gain_part_a2_offset_pct",
              "gain_part_ref_mirror_pct", "gain_part_array_pct"]
GAIN = "gain_error_pct"


def samples(folder):
    """Figures of every sample, from the command.log that each sample's run leaves."""
    logs = sorted(Path(folder).glob("**/offset/*_sample_*/command.log"))
    if len(logs) < 2:
        raise ValueError(f"{folder}: {len(logs)} offset samples found, two or more are needed")
    names = PARTS + [COMPOSED] + GAIN_PARTS + [GAIN]
    return [measure.read_figures(log.read_text(), names) for log in logs]


def summary(rows, parts=PARTS, composed=COMPOSED):
    """(name, mean, sigma) of every part and of the composed figure, and the parts' RSS sigma.

    Sigma is the sample standard deviation (n - 1).
    """
    table = []
    for name in parts + [composed]:
        values = np.array([row[name] for row in rows])
        table.append((name, float(values.mean()), float(values.std(ddof=1))))
    rss = float(np.sqrt(sum(sigma**2 for name, _, sigma in table if name != composed)))
    return table, rss


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        rows = samples(argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"offset_parts.py: {error}")
    print(f"offset and gain parts over {len(rows)} samples, each part drawn from its own seed")
    for parts, composed, unit in ((PARTS, COMPOSED, "mV"), (GAIN_PARTS, GAIN, "%")):
        table, rss = summary(rows, parts, composed)
        for name, mean, sigma in table:
            print(f"  {name:26s} mean {mean:+8.3f} {unit}  sigma {sigma:6.3f} {unit}")
        mean, sigma = table[-1][1:]
        print(f"  RSS of the parts' sigmas {rss:.3f} {unit} against the composed sigma {sigma:.3f} {unit}")
        print(f"  mean - 3 sigma {mean - 3 * sigma:+.3f} {unit}, mean + 3 sigma {mean + 3 * sigma:+.3f} {unit}")


if __name__ == "__main__":
    main(sys.argv)
