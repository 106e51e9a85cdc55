#!/usr/bin/env python3
import sys
from pathlib import Path

ROWS, COLUMNS = 5, 115
WIDTH, LENGTH = "2u", "50u"
PITCH_X, PITCH_Y = 160, 200

# unit pairs per drain net; b0 is the single unit at the centre
PAIRS = {"mref": 128, "ped": 32, "b7": 64, "b6": 32, "b5": 16, "b4": 8, "b3": 4, "b2": 2, "b1": 1}


def assign():
    """Drain net of every core site, common-centroid by point reflection about the centre."""
    centre = (ROWS // 2, COLUMNS // 2)
    half = [(row, column) for row in range(ROWS) for column in range(COLUMNS)][: ROWS * COLUMNS // 2]
    total = sum(PAIRS.values())
    assert total == len(half) and ROWS % 2 == 1 and COLUMNS % 2 == 1

    # deal each net its share of pairs evenly along the half array
    dealt = dict.fromkeys(PAIRS, 0)
    nets = {centre: "b0"}
    for index, (row, column) in enumerate(half):
        net = max(PAIRS, key=lambda name: PAIRS[name] * (index + 1) / total - dealt[name])
        dealt[net] += 1
        nets[(row, column)] = net
        nets[(ROWS - 1 - row, COLUMNS - 1 - column)] = net
    return nets


def device(name, x, y, d, g, s, m=1):
    return [
        f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={name} l={LENGTH} w={WIDTH} ng=1 m={m} model=sg13_hv_nmos spiceprefix=X}}",
        f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{name}d lab={d}}}",
        f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{name}g lab={g}}}",
        f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{name}s lab={s}}}",
        f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{name}b lab=vss}}",
    ]


def schematic():
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by tools/gen_dac_array.py} 0 -500 0 0 0.4 0.4 {}",
             f"T {{unit W {WIDTH} L {LENGTH}: sigma(I)/I about 0.45 %, overdrive about 0.25 V}} 0 -440 0 0 0.3 0.3 {{}}",
             "T {dummy ring of single units as drawn: gate, drain and source on vss} 0 -400 0 0 0.3 0.3 {}"]

    # PORTS
    ports = ["mref", "ped", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "vss"]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -600 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    # UNIT GRID
    for (row, column), net in sorted(assign().items()):
        lines += device(f"U{row}_{column}", (column + 1) * PITCH_X, (row + 1) * PITCH_Y, net, "mref", "vss")

    # DUMMY RING
    lines += device("DT", 0, 0, "vss", "vss", "vss", m=COLUMNS + 2)
    lines += device("DB", 0, (ROWS + 1) * PITCH_Y, "vss", "vss", "vss", m=COLUMNS + 2)
    lines += device("DL", -PITCH_X, PITCH_Y, "vss", "vss", "vss", m=ROWS)
    lines += device("DR", (COLUMNS + 2) * PITCH_X, PITCH_Y, "vss", "vss", "vss", m=ROWS)
    return "\n".join(lines) + "\n"


def sites():
    """One line 'row column net' for each core site, for the layout script."""
    return "".join(f"{row} {column} {net}\n" for (row, column), net in sorted(assign().items()))


if __name__ == "__main__":
    if sys.argv[1:] == ["--sites"]:
        sys.stdout.write(sites())
        sys.exit()
    target = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "xschem" / "dac_array.sch")
    target.write_text(schematic())
