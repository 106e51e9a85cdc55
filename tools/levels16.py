#!/usr/bin/env python3
"""levels16 bench: the whole converter at 16 DC levels, each its own conversion.

Run by signoff as a command bench. Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR,
writes one deck for all 16 levels after a single warm-up conversion (the 85 us whole-converter
deck), and prints the figures. The levels sit at the code centres that the real-number model
predicts with its parameters from block runs at the same corner (tools/model_params.py), and the
model converts the same levels for the comparison. The placement is checked first on the model
with an ideal DAC. A number of groups as
argument splits the levels into decks run side by side, each with its own warm-up, for a shorter
wait at more CPU time.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import merge_array  # noqa: E402
import model_params  # noqa: E402
import sine  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# every bit kept and rejected with differing low bits; the ends moved inside the range
CODES = [3] + [17 * k for k in range(1, 15)] + [252]
GROUPS = 1
FAILED = re.compile(r"(?im)^\s*error|aborted|timestep too small|failed!")
CLOCK_NS = 500.0


def deck(inputs_v, header, netlist, clock_ns=CLOCK_NS):
    """A whole-converter deck that converts a warm-up and then each input once."""
    levels = [inputs_v[0]] + list(inputs_v)
    points = [f"0 {levels[0]:.6f}"]
    for number in range(2, len(levels)):
        at = f"{{{10 * number - 4}*tclk}}"
        points.append(f"{at} {levels[number - 1]:.6f} {{{10 * number - 4}*tclk+10n}} {levels[number]:.6f}")
    reads = [f".meas tran code{index} find v(code) at={{{12 + 10 * (index + 1)}*tclk}}" for index in range(len(inputs_v))]
    controller = (ROOT / "benches/common/controller.spice").read_text()
    controller = controller.replace("$ROOT/build/rtl/sar_ctrl.vvp", "./sar_ctrl.vvp")
    return "\n".join([
        "pegsar levels16 group",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/netlist/pegsar_analog.spice",
        controller,
        f".include {ROOT}/benches/common/converter.spice",
        f".param tclk={clock_ns}n",
        "vin_src vin_s 0 pwl(" + " ".join(points) + ")",
        ".save v(code) v(vin) v(cmp)",
        f".tran 10n {{{12.5 + 10 * len(inputs_v)}*tclk}} uic",
        *reads,
        ".end",
        "",
    ])


def run_group(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "sar_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sar_ctrl.vvp")
    (folder / "group.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "group.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "group.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}; see group.log")
    return done.stdout


def convert(inputs_v, groups=GROUPS):
    """Codes of the whole converter for every input, in groups run side by side.

    The decks take the array with each bit's units merged (tools/merge_array.py), which refuses a
    header with mismatch.
    """
    header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    merged, said = merge_array.merged_for_run(Path(header).read_text(), Path(netlist).read_text())
    print(said)
    netlist = Path(work) / "netlist_merged.spice"
    netlist.write_text(merged)
    parts = [inputs_v[start::groups] for start in range(groups)]
    with ThreadPoolExecutor(groups) as pool:
        logs = list(pool.map(lambda pair: run_group(Path(work) / f"group{pair[0]}", deck(pair[1], header, netlist)),
                             enumerate(parts)))
    codes = {}
    for part, log in zip(parts, logs):
        found = measure.read_figures(log, [f"code{index}" for index in range(len(part))])
        codes |= {level: found[f"code{index}"] for index, level in enumerate(part)}
    return [codes[level] for level in inputs_v]


def predicted_centre_v(parameters, code):
    """Input at the middle of a code as the model's equations put it, trip point included."""
    weights = [parameters[f"w{bit}"] for bit in range(8)]

    def dac_units(value):
        return sum(weights[bit] for bit in range(8) if value >> bit & 1) if value < 256 else sum(weights) + weights[0]

    units = parameters["pedestal"] + (dac_units(code) + dac_units(code + 1)) / 2
    current = units * parameters["unit"] + parameters["trip"] / parameters["r_sum"]
    return (current - parameters["vi_intercept"]) / parameters["vi_slope"]


def main():
    # one group, the default, is the 85 us single deck
    groups = int(sys.argv[1]) if len(sys.argv) > 1 else GROUPS
    header, netlist, work, temp_c = model_params.environment()
    folder = Path(work) / "model"
    parameters = model_params.block_parameters(header, netlist, folder, temp_c)
    binary = sine.compile_model(folder)

    # PLACEMENT CHECKED ON THE MODEL WITH AN IDEAL DAC
    ideal = dict(parameters, pedestal=64.0, **{f"w{bit}": 2.0**bit for bit in range(8)})
    ideal_levels = [predicted_centre_v(ideal, code) for code in CODES]
    ideal_codes, _ = sine.convert(binary, ideal_levels, ideal, folder / "ideal")
    print(f"model_ideal_fit_error_lsb = {measure.fit_error_lsb(ideal_levels, ideal_codes):.4f}")

    # TRANSISTORS AT THE CODE CENTRES THAT THE MODEL PREDICTS
    levels = [predicted_centre_v(parameters, code) for code in CODES]
    shift_mv = max(abs(level - measure.designed_centre_v(code)) for level, code in zip(levels, CODES))
    print(f"placement_shift_mv = {1e3 * shift_mv:.4f}")
    read = convert(levels, groups)
    for code, value in zip(CODES, read):
        print(f"level_{code} = {value:g}")
    print(f"fit_error_lsb = {measure.fit_error_lsb(levels, read):.4f}")
    print(f"gain_error_pct = {measure.gain_error_pct(levels, read):.4f}")
    print(f"max_error_lsb = {measure.max_error_lsb(CODES, read):.4f}")

    # MODEL AT THE SAME LEVELS
    model_codes, _ = sine.convert(binary, levels, parameters, folder / "levels")
    for code, value in zip(CODES, model_codes):
        print(f"model_level_{code} = {value:d}")
    print(f"model_error_lsb = {max(abs(int(model) - int(value)) for model, value in zip(model_codes, read)):d}")


if __name__ == "__main__":
    main()
