#!/usr/bin/env python3
"""sine bench: a 0.98 kHz full-scale sine at 200 kS/s on the real-number model.

Run by signoff as a command bench at each corner. The model's parameters come from block runs
made here (tools/model_params.py). 49 cycles in 10000 samples keep the record coherent, so the
spectrum needs no window. With --gain-sweep it also converts the sine with the V-to-I slope moved
from -2 to +2 % (make gain_sweep, outside CI).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 10000
CYCLES = 49
CENTRE_V = 0.75
AMPLITUDE_V = 0.5
SEED = 1
SOURCES = ["rtl/sar_ctrl.sv", "rtl/pegsar_model.sv", "tb/pegsar_model_tb.sv"]


def sine_levels():
    return CENTRE_V + AMPLITUDE_V * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)


def compile_model(work):
    binary = Path(work) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def convert(binary, levels, parameters, folder, seed=SEED):
    """Codes of the model for the levels, and the number of levels outside its range."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "inputs.txt", levels, fmt="%.9f")
    command = ["vvp", "-n", str(binary), f"+inputs={folder / 'inputs.txt'}", f"+codes={folder / 'codes.txt'}"]
    done = subprocess.run(command + model_params.plusargs(parameters, seed), capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    if done.returncode != 0 or lines.get("conversions") != str(len(levels)) or "clipped" not in lines:
        raise RuntimeError(f"the model run failed; see {folder / 'model.log'}")
    codes = np.loadtxt(folder / "codes.txt", dtype=int, ndmin=1)
    if len(codes) != len(levels):
        raise RuntimeError(f"{folder / 'codes.txt'} holds {len(codes)} codes, not {len(levels)}")
    return codes, int(lines["clipped"])


def sndr_db(codes, cycles=CYCLES):
    """Signal against everything else but DC, from a coherent record."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    return 10 * np.log10(signal / rest)


def main():
    header, netlist, work, temp_c = model_params.environment()
    parameters = model_params.block_parameters(header, netlist, work, temp_c)
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")

    binary = compile_model(work)
    codes, clipped = convert(binary, sine_levels(), parameters, Path(work) / "sine")
    print(f"sndr_db = {sndr_db(codes):.3f}")
    print(f"clipped_samples = {clipped}")

    if "--gain-sweep" in sys.argv[1:]:
        for gain_pct in np.arange(-2.0, 2.01, 0.5):
            moved = dict(parameters, vi_slope=parameters["vi_slope"] * (1 + gain_pct / 100))
            codes, clipped = convert(binary, sine_levels(), moved, Path(work) / f"gain_{gain_pct:+.1f}")
            print(f"gain {gain_pct:+.1f} %: sndr_db {sndr_db(codes):.3f}, clipped_samples {clipped}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"sine.py: {error}")
