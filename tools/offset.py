#!/usr/bin/env python3
"""offset bench: input-referred offset at one mismatch seed, composed from block benches.

Run by signoff as a command bench once for each seed. Every part runs through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST with a seed of its own, derived from the sample's seed and the part, so the
parts are independent draws of their own blocks. The parts add with the signs below.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*error|aborted|timestep too small|failed!")
LSB_MV = 1000.0 / 256
PARTS = ("vi", "comparator", "divider", "th", "pedestal_units")
SEEDS_A_SAMPLE = 16

DIVIDER_DECK = """divider: summing node against its twin with no current
va avdd 0 {vdd}
xload sum ref_div avdd 0 sum_load
.control
op
let divider_mv = 1e3 * (v(sum) - v(ref_div))
echo "divider_mv = $&divider_mv"
.endc
.end
"""


def part_seed(sample_seed, name):
    """Seed of one part at one sample: no two parts or samples share a stream."""
    return SEEDS_A_SAMPLE * sample_seed + PARTS.index(name) + 1


def with_cells(text, header, netlist, seed=None):
    """The deck with its own seed if given, the models and the cells after its title line, and whole include paths.

    ngspice keeps the first seed option that it reads, so the part's seed goes ahead of the header's.
    """
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", body)
    seed_line = "" if seed is None else f".option seed={seed}\n"
    return f"{title}\n{seed_line}.include {header}\n.include {netlist}\n{body}"


def run(name, text, header, netlist, work):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    seed = part_seed(int(os.environ["SIGNOFF_SEED"]), name)
    (folder / "run.sp").write_text(with_cells(text, header, netlist, seed))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or FAILED.search(output):
        raise RuntimeError(f"the {name} run failed; see {folder}/run.log")
    return output


def pedestal_intercept_mv(text):
    """T/H pedestal extrapolated to zero input from the runs at 0.25 and 1.25 V."""
    levels = dict((float(level), float(pedestal)) for level, pedestal in
                  re.findall(r"(?m)^level (\S+) V tau \S+ s pedestal (\S+) V", text))
    if 0.25 not in levels or 1.25 not in levels:
        raise ValueError("the th run printed no pedestal at 0.25 V and 1.25 V")
    slope = levels[1.25] - levels[0.25]
    return 1e3 * (levels[0.25] - 0.25 * slope)


def combine(parts):
    """Input-referred offset in mV from the signed parts, each in mV at its own node."""
    return (parts["vi_intercept_mv"] + parts["comparator_mv"] - parts["divider_mv"]
            - parts["pedestal_mv"] + parts["pedestal_units_mv"])


def main():
    header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    bench = lambda name: (ROOT / "benches" / name).read_text()

    parts = {}
    text = run("vi", bench("vi_offset.sp"), header, netlist, work)
    parts["vi_intercept_mv"] = measure.read_figures(text, ["vi_intercept_mv"])["vi_intercept_mv"]
    trip = bench("cmp_trip.sp")
    if "let searches = 2\n" not in trip:
        raise ValueError("cmp_trip.sp has no 'let searches = 2' line to narrow to the real-network search")
    text = run("comparator", trip.replace("let searches = 2\n", "let searches = 1\n"), header, netlist, work)
    parts["comparator_mv"] = measure.read_figures(text, ["trip_real_mv"])["trip_real_mv"]
    text = run("divider", DIVIDER_DECK, header, netlist, work)
    parts["divider_mv"] = measure.read_figures(text, ["divider_mv"])["divider_mv"]
    parts["pedestal_mv"] = pedestal_intercept_mv(run("th", bench("th.sp"), header, netlist, work))
    text = run("pedestal_units", bench("dnl.sp"), header, netlist, work)
    parts["pedestal_units_mv"] = LSB_MV * measure.read_figures(text, ["pedestal_error_lsb"])["pedestal_error_lsb"]

    for name, value in parts.items():
        print(f"part_{name} = {value:.4f}")
    print(f"offset_mv = {combine(parts):.4f}")


if __name__ == "__main__":
    main()
