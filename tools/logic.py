#!/usr/bin/env python3
"""logic bench: the model's self-checking testbench and its reset test in Icarus Verilog.

Run by signoff as a command bench that no corner bears on, or by hand from any folder. Compiles
each testbench with rtl/pegsar_model.sv and rtl/sar_ctrl.sv into $SIGNOFF_DIR (build/logic
without it), runs it with vvp and prints its last figure. A testbench that does not compile,
crashes or ends without its figure stops the bench with no figure printed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/pegsar_model.sv", "rtl/sar_ctrl.sv"]
TESTBENCHES = {"pegsar_tb": "failures", "pegsar_reset_tb": "unknown_outputs"}
TIMEOUT_S = 600


def run(name, figure, work):
    image = work / f"{name}.vvp"
    sources = [str(ROOT / f"tb/{name}.sv")] + [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} does not compile; see {work}/{name}.compile.log")

    done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    output = done.stdout + done.stderr
    (work / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise RuntimeError(f"{name} exited with {done.returncode}; see {work}/{name}.log")

    # The figure must be the testbench's last line before $finish, and printed once.
    lines = [line for line in done.stdout.splitlines() if line.strip() and "$finish" not in line]
    found = re.findall(rf"(?m)^{figure} = (\d+)$", done.stdout)
    if len(found) != 1 or not lines or not re.fullmatch(rf"{figure} = \d+", lines[-1]):
        raise RuntimeError(f"{name} did not end with one '{figure} = N' line; see {work}/{name}.log")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = {figure: run(name, figure, work) for name, figure in TESTBENCHES.items()}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
