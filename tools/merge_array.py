#!/usr/bin/env python3
"""dac_array with each bit's units merged into one device, for whole-converter runs without mismatch.

The converter's transient benches spend most of their time on the array's 575 unit transistors.
In the capacitance extraction every unit of one bit has the same nets and the same extracted
sizes, so in a run without mismatch one device with m = N carries exactly the current of N
units. With mismatch it does not: copies made with m share one draw, and the kit draws W and L
once a device. So the merge refuses a header that loads any mismatch section, and it refuses a
bit whose units differ in any net or size. It works only on the netlist that signoff hands a
command bench for one run; the array's own view, and every run with samples, keep every unit.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge_fingers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CELL = "dac_array"
UNITS = {"mref": 256, "ped": 64, **{f"b{bit}": 2**bit for bit in range(8)}}
FINGERED = ("vi_stage", "dac_steering")
MISMATCH = re.compile(r"(?im)^\s*\.lib\s+\S+\s+\S*mismatch\b")


def refuse_mismatch(header):
    """Raise when the corner header loads a mismatch section."""
    if MISMATCH.search(header):
        raise ValueError("the header loads a mismatch section, and merged units would share one draw")


def _array_span(lines):
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)^\s*\.subckt\s+{CELL}\b", line)]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} definitions of {CELL}, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"(?i)^\s*\.ends\b", lines[end]):
            return start, end
    raise ValueError(f"{CELL} has no .ends")


def merge_units(netlist):
    """The netlist with every group of units on one drain net written as one device with m.

    Returns the new text and the number of units in each group, keyed by drain net.
    """
    lines = netlist.splitlines()
    start, end = _array_span(lines)
    if any(line.startswith("+") for line in lines[start:end]):
        raise ValueError(f"continuation lines in {CELL} are not expected")

    groups = OrderedDict()
    others = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            others.append(line)
            continue
        if len(fields) < 6 or any(field.lower().startswith("m=") for field in fields):
            raise ValueError(f"unit line not understood: {line}")
        drain, rest = fields[1], fields[2:]
        if drain in groups and groups[drain]["rest"] != rest:
            raise ValueError(f"units on {drain} differ: {' '.join(groups[drain]['rest'])} against {' '.join(rest)}")
        groups.setdefault(drain, {"name": fields[0], "rest": rest, "count": 0})["count"] += 1
    if not groups:
        raise ValueError(f"{CELL} holds no units")

    merged = [f"{group['name']} {drain} {' '.join(group['rest'])} m={group['count']}"
              for drain, group in groups.items()]
    text = "\n".join(lines[:start + 1] + merged + others + lines[end:]) + "\n"
    return text, {drain: group["count"] for drain, group in groups.items()}


def merged_for_run(header, netlist):
    """Merged netlist text for a run whose header is given, and a line that says what was merged.

    Refuses a mismatch run, and an array whose groups are not the schematic's. The fingers of
    vi_stage and dac_steering are gathered into their schematic devices as well
    (tools/merge_fingers.py), which keeps every current but not every junction capacitance (that
    module says why).
    """
    refuse_mismatch(header)
    text, counts = merge_units(netlist)
    if counts != UNITS:
        raise ValueError(f"the array's groups are {counts}, not the schematic's {UNITS}")
    said = "merged array: " + ", ".join(f"{net} {count}" for net, count in counts.items()) + " units"
    for cell in FINGERED:
        if re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text):
            schematic = (ROOT / f"build/netlist/{cell}.spice").read_text()
            text, fingers = merge_fingers.gather(text, schematic, cell)
            said += f"; {cell} gathered: {sum(fingers.values())} fingers into {len(fingers)} devices"
    return text, said
