#!/usr/bin/env python3
"""Runs a whole-converter deck on the netlist that signoff hands it, with the array's units merged.

    python3 tools/merged_deck.py benches/convert.sp

Run by signoff as a command bench. The deck's includes are read from the project, the corner's
header and the merged netlist (tools/merge_array.py) go after its title line, and ngspice's output
is printed as it comes, so the deck's own measures and echoes are the figures. The merge refuses a
header with a mismatch section, so these benches never run with samples.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge_array  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*error|aborted|timestep too small|failed!")
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")


def inlined(text, depth=0):
    """The deck with every project include typed in, and $ROOT made the project's path."""
    if depth > 8:
        raise ValueError("includes nest more than eight deep")

    def expand(match):
        path = match[1]
        if path.startswith("/") or path.startswith("$"):
            return match[0]
        return inlined((ROOT / path).read_text(), depth + 1)

    return INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def deck(text, header_path, netlist_path):
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{inlined(body)}"


def main(deck_path):
    header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    merged, said = merge_array.merged_for_run(Path(header).read_text(), Path(netlist).read_text())
    work = Path(work)
    (work / "netlist_merged.spice").write_text(merged)
    (work / "merged.sp").write_text(deck((ROOT / deck_path).read_text(), header, work / "netlist_merged.spice"))

    done = subprocess.run(["ngspice", "-b", "merged.sp"], cwd=work, capture_output=True, text=True)
    (work / "merged.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed on {deck_path}; see {work}/merged.log")
    print(said)
    sys.stdout.write(done.stdout)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
