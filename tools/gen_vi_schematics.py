#!/usr/bin/env python3
"""Types out the bias and V-to-I leaves as xschem schematics from device lists."""

from pathlib import Path


SYM = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
    "iso": "sg13g2_pr/isolbox.sym",
}
PINS = {
    "nmos": {"d": (20, -30), "s": (20, 30), "g": (-20, 0), "b": (20, 0)},
    "pmos": {"d": (20, 30), "s": (20, -30), "g": (-20, 0), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "iso": {"iso": (0, -60), "nwell": (0, 0), "sub": (0, 60)},
}


def props(kind, name, p):
    if kind == "nmos":
        return (f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m=1 "
                "model=sg13_hv_nmos spiceprefix=X")
    if kind == "pmos":
        return (f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m=1 "
                "model=sg13_hv_pmos spiceprefix=X")
    if kind == "rppd":
        return (f"name={name} w={p['w']} l={p['l']} model=rppd body={p.get('body', 'vss')} "
                "spiceprefix=X b=0 m=1")
    if kind == "cap":
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"
    if kind == "iso":
        return f"name={name} model=isolbox l={p['l']} w={p['w']} spiceprefix=X"
    raise ValueError(kind)


def write(path, ports, devices, columns=5):
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Written by tools/gen_vi_schematics.py from its device lists} 300 -200 0 0 0.3 0.3 {}"]
    label = 0
    for index, (kind, name, nets, p, note) in enumerate(devices):
        x = 300 + (index % columns) * 320
        y = (index // columns) * 240
        out.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{props(kind, name, p)}}}")
        for pin, (dx, dy) in PINS[kind].items():
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={nets[pin]}}}")
    for index, (direction, net) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[direction]
        out.append(f"C {{{sym}}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


root = str(Path(__file__).resolve().parent.parent / "xschem") + "/"


# vi_resistors
r_devices = []
for k in range(4):
    r_devices.append(("rppd", f"R1{'abcd'[k]}", {"p": ["sig", "r1a", "r1b", "r1c"][k], "m": ["r1a", "r1b", "r1c", "vss"][k]},
                      {"w": "2e-6", "l": "38.42e-6"}, "R1 segment, 5k" if k == 0 else "R1 segment"))
for k in range(4):
    r_devices.append(("rppd", f"R2{'abcd'[k]}", {"p": ["ref", "r2a", "r2b", "r2c"][k], "m": ["r2a", "r2b", "r2c", "vss"][k]},
                      {"w": "2e-6", "l": "38.23e-6"}, "R2 segment, 0.5% shorter" if k == 0 else "R2 segment"))
write(root + "vi_resistors.sch", [("io", "sig"), ("io", "ref"), ("io", "vss")], r_devices, columns=4)

# bias
b = [
    ("pmos", "MP1", {"d": "vbn", "g": "vbp", "s": "avdd", "b": "avdd"}, {"w": "6u", "l": "2u"}, "reference PMOS copy"),
    ("pmos", "MP2", {"d": "vbp", "g": "vbp", "s": "avdd", "b": "avdd"}, {"w": "6u", "l": "2u"}, "vbp reference diode"),
    ("nmos", "MN1", {"d": "vbn", "g": "vbn", "s": "vss", "b": "vss"}, {"w": "2u", "l": "2u"}, "vbn reference diode"),
    ("nmos", "MN2", {"d": "vbp", "g": "vbn", "s": "deg", "b": "vss"}, {"w": "8u", "l": "2u", "ng": 4}, "K = 4, same 2u fingers"),
    ("rppd", "RS", {"p": "deg", "m": "vss"}, {"w": "1e-6", "l": "66e-6"}, "sets Ib, 8 uA at ss_cold"),
    ("pmos", "MC1", {"d": "vcasp", "g": "vcasp", "s": "avdd", "b": "avdd"}, {"w": "1.5u", "l": "2u"}, "vcasp, Vsg with margin"),
    ("nmos", "MC2", {"d": "vcasp", "g": "vbn", "s": "vss", "b": "vss"}, {"w": "2u", "l": "2u"}, "Ib copy"),
    ("nmos", "MS1", {"d": "vbp", "g": "st", "s": "vbn", "b": "vss"}, {"w": "2u", "l": "1u"}, "start-up kick"),
    ("pmos", "MS2", {"d": "su", "g": "su", "s": "avdd", "b": "avdd"}, {"w": "0.5u", "l": "120u"}, "weak pull-up, L 120u"),
    ("pmos", "MS3", {"d": "st", "g": "st", "s": "su", "b": "avdd"}, {"w": "0.5u", "l": "120u"}, "weak pull-up, L 120u"),
    ("nmos", "MS4", {"d": "st", "g": "vbn", "s": "vss", "b": "vss"}, {"w": "2u", "l": "2u"}, "holds st low when running"),
]
write(root + "bias.sch", [("io", "avdd"), ("io", "vss"), ("out", "vbp"), ("out", "vbn"), ("out", "vcasp")], b)

# vi_opamp
o = [
    ("pmos", "MT", {"d": "tail", "g": "vbp", "s": "avdd", "b": "avdd"}, {"w": "12u", "l": "2u", "ng": 2}, "tail, 2 Ib"),
    ("pmos", "M1", {"d": "o1", "g": "inp", "s": "tail", "b": "tail"}, {"w": "48u", "l": "2u", "ng": 8}, "96 um2 for offset"),
    ("pmos", "M2", {"d": "o2", "g": "inn", "s": "tail", "b": "tail"}, {"w": "48u", "l": "2u", "ng": 8}, "96 um2 for offset"),
    ("nmos", "M3", {"d": "o2", "g": "o2", "s": "vss", "b": "vss"}, {"w": "32u", "l": "5u", "ng": 4}, "wide load, 0.2 V input"),
    ("nmos", "M4", {"d": "o1", "g": "o2", "s": "vss", "b": "vss"}, {"w": "32u", "l": "5u", "ng": 4}, "wide load, 0.2 V input"),
    ("nmos", "M5", {"d": "out", "g": "o1", "s": "vss", "b": "vss"}, {"w": "32u", "l": "5u", "ng": 4}, "load density, no offset"),
    ("pmos", "M6", {"d": "out", "g": "vbp", "s": "avdd", "b": "avdd"}, {"w": "6u", "l": "2u"}, "second stage, Ib"),
    ("rppd", "RZ", {"p": "o1", "m": "cz"}, {"w": "1e-6", "l": "48e-6"}, "zero nulling, 12k"),
    ("cap", "CC", {"p": "cz", "m": "out"}, {"w": "44.7e-6", "l": "44.7e-6"}, "Miller cap, 3 pF"),
]
write(root + "vi_opamp.sch", [("in", "inp"), ("in", "inn"), ("out", "out"), ("io", "avdd"), ("io", "vss"), ("in", "vbp")], o)

# vi_stage
s = [
    ("nmos", "MF", {"d": "fd", "g": "gate", "s": "src", "b": "src"}, {"w": "50u", "l": "1u", "ng": 10}, "follower, Vov under 0.15 V"),
    ("iso", "DW", {"iso": "src", "nwell": "avdd", "sub": "vss"}, {"w": "12u", "l": "20u"}, "isolated p-well, body on src"),
    ("pmos", "MA", {"d": "ma", "g": "fd", "s": "avdd", "b": "avdd"}, {"w": "48u", "l": "4u", "ng": 4}, "192 um2 for dVt"),
    ("pmos", "MAC", {"d": "fd", "g": "vcasp", "s": "ma", "b": "avdd"}, {"w": "40u", "l": "1u", "ng": 4}, "wide cascode, low Vov"),
    ("pmos", "MB", {"d": "mb", "g": "fd", "s": "avdd", "b": "avdd"}, {"w": "48u", "l": "4u", "ng": 4}, "192 um2 for dVt"),
    ("pmos", "MBC", {"d": "iout", "g": "vcasp", "s": "mb", "b": "avdd"}, {"w": "40u", "l": "1u", "ng": 4}, "wide cascode, low Vov"),
]
write(root + "vi_stage.sch", [("in", "gate"), ("io", "src"), ("out", "iout"), ("io", "avdd"), ("io", "vss"), ("in", "vcasp")], s)
