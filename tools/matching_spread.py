#!/usr/bin/env python3
"""Each drawn leaf's matching row over many seeds, from the run folders of signoff sim.

    python3 tools/matching_spread.py build/matching200 vi_resistors sum_load vi_opamp vi_stage comparator

For each leaf, the rows of signoff/LEAF.toml that hold a sigma over samples are read back from
every sample's run.log under DIR/LEAF/spec/BENCH/CORNER_sample_N/. It prints the sigma over all
seeds beside the limit, and the sigma of each block of 20 seeds, which is what one CI draw sees.
A sample whose figure does not read fails the whole report.
"""

import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = re.compile(r"^(\S+)_sample_(\d+)$")


def sigma_rows(leaf):
    """(row name, bench, figure, limit, unit) of the leaf's rows that hold a sigma over samples."""
    config = tomllib.loads((ROOT / "signoff" / f"{leaf}.toml").read_text())
    rows = []
    for spec in config.get("spec", []):
        if spec.get("statistic") == "sigma" and "figure" in spec:
            bench, figure = spec["figure"].split(".", 1)
            rows.append((spec["name"], bench, figure, spec.get("max"), spec.get("unit", "")))
    if not rows:
        raise ValueError(f"signoff/{leaf}.toml holds no sigma row")
    return rows


def read_samples(folder, figure):
    """{corner: values in sample order} from every sample folder of one bench."""
    found = defaultdict(dict)
    for sample in sorted(folder.iterdir()):
        match = SAMPLE.match(sample.name)
        if not match:
            continue
        text = (sample / "run.log").read_text()
        found[match[1]][int(match[2])] = measure.read_figures(text, [figure])[figure]
    if not found:
        raise ValueError(f"{folder} holds no samples")
    return {corner: [values[key] for key in sorted(values)] for corner, values in found.items()}


def spread(values):
    """Sigma over all seeds, and the sigma of each whole block of 20 seeds in seed order."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a sigma needs two or more finite values")
    blocks = [values[start:start + 20] for start in range(0, values.size - 19, 20)]
    return float(np.std(values, ddof=1)), [float(np.std(block, ddof=1)) for block in blocks]


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: matching_spread.py DIR LEAF [LEAF ...]")
    top = Path(sys.argv[1])
    for leaf in sys.argv[2:]:
        for name, bench, figure, limit, unit in sigma_rows(leaf):
            for corner, values in sorted(read_samples(top / leaf / "spec" / bench, figure).items()):
                sigma, block_sigmas = spread(values)
                print(f"{leaf} {name} {corner}: {len(values)} seeds, mean {np.mean(values):+.4f} {unit}, "
                      f"sigma {sigma:.4f} {unit} (limit {limit})")
                if block_sigmas:
                    print(f"  sigma of each 20 seeds, {min(block_sigmas):.4f} to {max(block_sigmas):.4f}: "
                          + " ".join(f"{value:.4f}" for value in block_sigmas))


if __name__ == "__main__":
    main()
