# Draws the datasheet's curves from a finished sign-off run (make plots RUN=<clone>/build/signoff),
# with the INL from make transitions and the DNL spread from make dnl200 where those runs are given.
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import dnl  # noqa: E402
import measure  # noqa: E402
import sine  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = Path(__file__).resolve().parent


def figures(path):
    return dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", Path(path).read_text()))


def small(width=5.0, height=3.2, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(width, height), dpi=110, sharex=True)
    return figure, axes


# TRANSFER AND ERROR OF THE 16 LEVELS
def levels16(run):
    figure, (upper, lower) = small(height=4.2, rows=2)
    for corner in CORNERS:
        found = figures(run / "pegsar/spec/levels16" / corner / "command.log")
        codes = sorted(int(name[6:]) for name in found if re.fullmatch(r"level_\d+", name))
        volts = [measure.designed_centre_v(code) for code in codes]
        read = [found[f"level_{code}"] for code in codes]
        upper.plot(volts, read, "o-", markersize=3, label=corner)
        lower.plot(volts, np.array(read) - np.array(codes), "o-", markersize=3, label=corner)
    upper.set_ylabel("code")
    upper.legend(fontsize=7)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("designed centre of the level's code (V)")
    lower.set_ylim(-1.5, 1.5)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_levels16.png")


# DNL AND INL FROM THE EXTRACTED ARRAY'S BIT CURRENTS
def linearity(run):
    figure, (upper, lower) = small(height=4.2, rows=2)
    currents = dnl.read_currents(run / "dac_array/spec/dnl/tt_sample_1/bits.dat")
    bits = [currents[f"b{bit}"] for bit in range(8)]
    levels = dnl.code_currents(bits)
    step = (levels[-1] - levels[0]) / 255
    inl = (levels - levels[0]) / step - np.arange(256)
    upper.step(np.arange(1, 256), dnl.dnl(bits), where="mid", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(256), inl, linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_dnl_inl.png")


# SPECTRUM OF THE SINE ON THE MODEL
def spectrum(run):
    figure, axes = small()
    codes = np.loadtxt(run / "pegsar/spec/sine/tt/sine/codes.txt")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    full_scale = power[sine.CYCLES]
    frequency = np.arange(len(power)) * 200e3 / len(codes)
    axes.plot(frequency[1:] / 1e3, 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB against the signal")
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_sine_spectrum.png")


# INL AT THE CONVERTER'S OWN TRANSITIONS, TRANSISTORS AND MODEL
def transition_inl(folder):
    found = figures(folder / "spec/transitions/tt/command.log")
    codes = sorted(int(name.split("_")[1]) for name in found if re.fullmatch(r"transition_\d+_v", name))
    figure, axes = small()
    for prefix, label, style in (("", "transistors", "o-"), ("model_", "model", "s--")):
        volts = np.array([found[f"{prefix}transition_{code}_v"] for code in codes])
        step = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
        inl = (volts - volts[0]) / step - (np.array(codes) - codes[0])
        axes.plot(codes, inl, style, markersize=3, label=label)
    axes.set_xlabel("code")
    axes.set_ylabel("INL at the transition (LSB)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_transitions_inl.png")


# DNL OVER 200 SEEDS
def dnl_spread(folder):
    import spread

    by_corner = spread.read(folder / "spec/values.csv", "dnl")
    figure, axes = small()
    bins = np.linspace(0, max(max(values) for values in by_corner.values()) * 1.05, 30)
    for corner in CORNERS:
        axes.hist(by_corner[corner], bins=bins, histtype="step", label=corner)
    axes.set_xlabel("worst DNL of a seed (LSB)")
    axes.set_ylabel("seeds")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_dnl200.png")


if __name__ == "__main__":
    run = Path(sys.argv[1])
    levels16(run)
    linearity(run)
    spectrum(run)
    if len(sys.argv) > 2 and sys.argv[2]:
        transition_inl(Path(sys.argv[2]))
    if len(sys.argv) > 3 and sys.argv[3]:
        dnl_spread(Path(sys.argv[3]))
