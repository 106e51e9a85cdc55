#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, from fresh block runs in the calling bench.

Each bench that runs the model calls block_parameters() in its own folder: the DAC's unit, bit
weights and pedestal from the dnl deck on the array's extraction, the V-to-I's slope and
intercept from vi_sweep at 11 points, the comparator's trip point from cmp_trip's real-network
search in six steps (0.16 mV, a twenty-fifth of an LSB at sum), and the noise of the whole summing node
from sum_noise (.noise, an estimate). kT/C of the 1 pF hold capacitor follows the corner's temperature. Nothing is
cached between benches.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dnl  # noqa: E402
import measure  # noqa: E402
import merge_array  # noqa: E402
from offset import with_cells  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*error|aborted|timestep too small|failed!")
BOLTZMANN = 1.380649e-23
HOLD_F = 1e-12
SUM_OHM = 20e3  # small-signal resistance of sum, the sum_load's two 40 kOhm bodies


def run(name, text, header, netlist, work):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(with_cells(text, header, netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or FAILED.search(output):
        raise RuntimeError(f"the {name} run failed; see {folder}/run.log")
    return folder, output


def block_parameters(header, netlist, work, temp_c):
    bench = lambda name: (ROOT / "benches" / name).read_text()
    parameters = {}

    # These runs have no mismatch, so they take the array merged and vi_stage's fingers gathered
    # (tools/merge_array.py), which refuses a mismatch header.
    merged, _ = merge_array.merged_for_run(Path(header).read_text(), Path(netlist).read_text())
    netlist = Path(work) / "netlist_merged_blocks.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(merged)

    # DAC
    folder, _ = run("dnl", bench("dnl.sp"), header, netlist, work)
    currents = dnl.read_currents(folder / "bits.dat")
    unit = currents["ref"] / 256
    parameters["unit"] = unit
    parameters["pedestal"] = currents["ped"] / unit
    for bit in range(8):
        parameters[f"w{bit}"] = currents[f"b{bit}"] / unit

    # V-TO-I
    sweep = bench("vi_sweep.sp")
    if "let points = 101\n" not in sweep:
        raise ValueError("vi_sweep.sp has no 'let points = 101' line to narrow to the line's 11 points")
    _, text = run("vi_sweep", sweep.replace("let points = 101\n", "let points = 11\n"), header, netlist, work)
    figures = measure.read_figures(text, ["vi_slope_a_per_v", "vi_intercept_a"])
    parameters["vi_slope"] = figures["vi_slope_a_per_v"]
    parameters["vi_intercept"] = figures["vi_intercept_a"]

    # COMPARATOR
    trip = bench("cmp_trip.sp")
    if "let searches = 2\n" not in trip:
        raise ValueError("cmp_trip.sp has no 'let searches = 2' line to narrow to the real-network search")
    if "let steps = 10\n" not in trip:
        raise ValueError("cmp_trip.sp has no 'let steps = 10' line to shorten the search")
    trip = trip.replace("let searches = 2\n", "let searches = 1\n").replace("let steps = 10\n", "let steps = 6\n")
    # The search starts where this corner's V-to-I and DAC balance at code 128, not at the
    # designed 0.7538 V, so that its first trial's input moves little from the operating point.
    if trip.count("0.7538") != 4:
        raise ValueError("cmp_trip.sp no longer holds its starting input 0.7538 V four times")
    balance = (unit * (parameters["pedestal"] + parameters["w7"]) - parameters["vi_intercept"]) / parameters["vi_slope"]
    trip = trip.replace("0.7538", f"{balance:.6f}")
    _, text = run("cmp_trip", trip, header, netlist, work)
    parameters["trip"] = 1e-3 * measure.read_figures(text, ["trip_real_mv"])["trip_real_mv"]
    # The noise is referred to the converter's input and the model adds it at sum.
    _, text = run("sum_noise", bench("sum_noise.sp"), header, netlist, work)
    input_noise = 1e-6 * measure.read_figures(text, ["sum_noise_uv"])["sum_noise_uv"]
    parameters["noise"] = input_noise * parameters["vi_slope"] * SUM_OHM
    parameters["r_sum"] = SUM_OHM

    # HOLD CAPACITOR
    parameters["ktc"] = math.sqrt(BOLTZMANN * (temp_c + 273.15) / HOLD_F)

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
    return parameters


def plusargs(parameters, seed):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()] + [f"+seed={seed}"]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: run as a signoff command bench")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_TEMP"]))
