#!/usr/bin/env python3
"""Distribution of a sampled row over its seeds, at each corner, from a signoff run's values.csv.

    python3 tools/spread.py build/dnl200/spec/values.csv dnl
"""

import csv
import re
import sys
from collections import defaultdict

import numpy as np

WHERE = re.compile(r"^(\S+) sample (\d+)$")


def read(path, row):
    """{corner: values in sample order} for one row; any line of that row that does not read fails."""
    found = defaultdict(dict)
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != row:
                continue
            match = WHERE.match(line.get("where") or "")
            if not match:
                raise ValueError(f"{path}: row {row} has a place that does not read: {line.get('where')!r}")
            found[match[1]][int(match[2])] = float(line["value"])
    if not found:
        raise ValueError(f"{path} holds no samples of row {row}")
    return {corner: [values[key] for key in sorted(values)] for corner, values in found.items()}


def summary(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two or more finite values")
    return {"samples": int(values.size), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "median": float(np.percentile(values, 50)), "p90": float(np.percentile(values, 90)),
            "p99": float(np.percentile(values, 99)), "max": float(values.max()), "min": float(values.min())}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: spread.py VALUES_CSV ROW")
    path, row = sys.argv[1:]
    for corner, values in read(path, row).items():
        figures = summary(values)
        print(f"{row} {corner}: " + ", ".join(
            f"{name} {value:d}" if name == "samples" else f"{name} {value:.4f}" for name, value in figures.items()))
        # each block of 20 seeds, as one CI draw would see it
        blocks = [values[start:start + 20] for start in range(0, len(values) - 19, 20)]
        if blocks:
            print("  largest of each 20 seeds: " + " ".join(f"{max(block):.4f}" for block in blocks))
            print("  sigma of each 20 seeds: " + " ".join(f"{np.std(block, ddof=1):.4f}" for block in blocks))


if __name__ == "__main__":
    main()
