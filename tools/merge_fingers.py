#!/usr/bin/env python3
"""An extraction's fingers named after the schematic's devices, or gathered back into them.

    python3 tools/merge_fingers.py EXTRACTED SCHEMATIC OUTPUT


Magic writes every finger of a multi-finger MOS as a device of its own, with source and drain
swapped on every other finger, and the common-centroid halves of one schematic device as more
devices still: 147 devices for vi_stage's six. The command names each finger after its schematic
device (XMA, XMA_2, XMA_3 and so on, as drawn), so that a bench probes the first finger under the
schematic's own name, whichever netlist it runs on, and drops
the shorted dummies (all four terminals on one net), as LVS does. Each finger keeps its own
mismatch draw, as the silicon does: the kit draws W and L once a device, so one device of 16
fingers would carry 16 fingers' worth of length error in one draw.

In runs without mismatch, gather() writes each schematic device as one line again, with the
fingers' widths and junction areas summed and ng the finger count, which is far cheaper. The
currents are the same, but the junction capacitance is not exactly so: Magic gives some fingers
no junction area, and the kit computes its own area for a finger, or a gathered device, that has
none. Every capacitance and other device line is kept either way.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"value {text!r} not understood")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parse(line):
    """(name, nets, model, parameters) of a MOS line."""
    fields = line.split()
    parameters = dict(field.split("=", 1) for field in fields[6:])
    return fields[0], fields[1:5], fields[5], parameters


def key(nets, model, length):
    """A device's terminals with source and drain in either order, model and length."""
    drain, gate, source, bulk = nets
    return frozenset((drain, source)), gate, bulk, model, number(length)


def schematic_devices(text):
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, nets, model, parameters = parse(line)
            devices.append((name, nets, model, parameters))
    return devices


def sorted_fingers(extracted, schematic):
    """(lines that are no finger, [(schematic device, [(finger line, drain, parameters)])])."""
    groups = defaultdict(list)
    kept = []
    for line in extracted.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, nets, model, parameters = parse(line)
            if len(set(nets)) == 1:
                continue
            groups[key(nets, model, parameters["l"])].append((line, nets[0], parameters))
        else:
            kept.append(line)

    devices = []
    for name, nets, model, parameters in schematic_devices(schematic):
        fingers = groups.pop(key(nets, model, parameters["l"]), None)
        if not fingers:
            raise ValueError(f"no fingers of {name} ({' '.join(nets)}, {model}) in the extraction")
        width = sum(number(finger[2]["w"]) for finger in fingers)
        if abs(width - number(parameters["w"])) > 1e-3 * number(parameters["w"]):
            raise ValueError(f"{name}: fingers add up to w={width:.4g}, not the schematic's {parameters['w']}")
        devices.append(((name, nets, model, parameters), fingers))
    if groups:
        left = ", ".join(f"{sorted(nets)} {gate}" for nets, gate, *_ in groups)
        raise ValueError(f"extracted devices with no schematic device: {left}")
    return kept, devices


def with_devices(kept, lines):
    ends = [index for index, line in enumerate(kept) if re.match(r"(?i)^\s*\.ends\b", line)]
    if len(ends) != 1:
        raise ValueError(f"the extraction holds {len(ends)} .ends lines, not one")
    return "\n".join(kept[:ends[0]] + lines + kept[ends[0]:]) + "\n"


def name_fingers(extracted, schematic):
    """The extraction with each finger named after its schematic device, and the finger counts."""
    kept, devices = sorted_fingers(extracted, schematic)
    lines, counts = [], {}
    for (name, *_), fingers in devices:
        for number_, (line, _, _) in enumerate(fingers, 1):
            finger = name if number_ == 1 else f"{name}_{number_}"
            lines.append(f"{finger} {line.split(None, 1)[1]}")
        counts[name] = len(fingers)
    return with_devices(kept, lines), counts


def merge(extracted, schematic):
    """The netlist with each schematic device one line again, and the number of its fingers."""
    kept, devices = sorted_fingers(extracted, schematic)
    merged, counts = [], {}
    for (name, nets, model, parameters), fingers in devices:
        total = dict.fromkeys(SUMMED, 0.0)
        for _, drain, finger in fingers:
            # a finger drawn the other way round brings its source's junction to the drain
            swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if drain != nets[0] else {}
            for field in SUMMED:
                total[swap.get(field, field)] += number(finger.get(field, "0"))
        sizes = " ".join(f"{field}={total[field]:.6g}" for field in SUMMED)
        merged.append(f"{name} {' '.join(nets)} {model} {sizes} l={parameters['l']} ng={len(fingers)}")
        counts[name] = len(fingers)
    return with_devices(kept, merged), counts


def gather(netlist, schematic, cell):
    """A whole netlist with the fingers of one cell's subcircuit gathered (runs without mismatch)."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{cell}\b", line)]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[index])), None)
    if end is None:
        raise ValueError(f"{cell} has no .ends")
    body, counts = merge("\n".join(lines[start:end + 1]), schematic)
    return "\n".join(lines[:start]) + "\n" + body + "\n".join(lines[end + 1:]) + "\n", counts


def main(source, schematic, target):
    text, counts = name_fingers(Path(source).read_text(), Path(schematic).read_text())
    note = f"* Generated by tools/merge_fingers.py from {source}: fingers named after the schematic's devices\n"
    Path(target).write_text(note + text)
    print(f"{target}: " + ", ".join(f"{name} {count} fingers" for name, count in counts.items()))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
