#!/usr/bin/env python3
"""offset bench: input-referred offset and gain at one mismatch seed, composed from block benches.

Run by signoff as a command bench once for each seed. Every part runs through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST with a seed of its own, derived from the sample's seed and the part, so the
parts are independent draws of their own blocks. The parts add with the signs below.

The gain comes from the same runs: the signal V-to-I's slope (A1, R1, the signal mirror) over the
DAC's average step (A2, R2, the reference mirror, the master and the array). Its parts are printed
as well. The real-number model then converts the 0.98 kHz sine with this sample's own offset,
gain, bit weights and trip point, at full scale and at -1 dBFS.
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

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*error|aborted|timestep too small|failed!")
LSB_MV = 1000.0 / 256
PARTS = ("vi", "comparator", "divider", "th", "pedestal_units", "noise")
R1_OVER_R2 = 38.42 / 38.23  # drawn bodies
CODES = 256
BOLTZMANN = 1.380649e-23
HOLD_F = 1e-12
SUM_OHM = 20e3
MINUS_1_DBFS = 10 ** (-1 / 20)
SEEDS_A_SAMPLE = 16

DIVIDER_DECK = """divider: summing node against its twin with no current
va avdd 0 {vdd}
xload sum ref_div avdd 0 sum_load
.control
op
let divider_mv = 1e3 * (v(sum) - v(ref_div))
echo "divider_mv = $&divider_mv"
.endc
.end
"""


def part_seed(sample_seed, name):
    """Seed of one part at one sample: no two parts or samples share a stream."""
    return SEEDS_A_SAMPLE * sample_seed + PARTS.index(name) + 1


def with_cells(text, header, netlist, seed=None):
    """The deck with its own seed if given, the models and the cells after its title line, and whole include paths.

    ngspice keeps the first seed option that it reads, so the part's seed goes ahead of the header's.
    """
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", body)
    seed_line = "" if seed is None else f".option seed={seed}\n"
    return f"{title}\n{seed_line}.include {header}\n.include {netlist}\n{body}"


def run(name, text, header, netlist, work):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    seed = part_seed(int(os.environ["SIGNOFF_SEED"]), name)
    (folder / "run.sp").write_text(with_cells(text, header, netlist, seed))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or FAILED.search(output):
        raise RuntimeError(f"the {name} run failed; see {folder}/run.log")
    return output


def straight_to_gmin_stepping(deck):
    """The deck with noopiter after its title line, so that its operating points skip Newton.

    The vi, th and noise parts' operating points at tt fall back on gmin stepping from their own
    starts, and skipping the failed first attempt saved 6 to 8 s a deck with the same figures.
    """
    title, rest = deck.split("\n", 1)
    return f"{title}\n.option noopiter\n{rest}"


def pedestal_intercept_mv(text):
    """T/H pedestal extrapolated to zero input from th's 1 kOhm runs at 0.25 and 1.25 V."""
    levels = dict((float(level), float(pedestal)) for level, pedestal in
                  re.findall(r"(?m)^1k: level (\S+) V tau \S+ s pedestal (\S+) V", text))
    if 0.25 not in levels or 1.25 not in levels:
        raise ValueError("the th run printed no pedestal at 0.25 V and 1.25 V")
    slope = levels[1.25] - levels[0.25]
    return 1e3 * (levels[0.25] - 0.25 * slope)


def combine(parts):
    """Input-referred offset in mV from the signed parts, each in mV at its own node."""
    return (parts["vi_intercept_mv"] + parts["comparator_mv"] - parts["divider_mv"]
            - parts["pedestal_mv"] + parts["pedestal_units_mv"])


def gain_error_pct(slope_a_per_v, bit_currents):
    """Slope of the transfer against the ideal 256 codes a volt, in percent.

    One code is the DAC's average step, the sum of the eight bit currents over 255.
    """
    step = sum(bit_currents) / (CODES - 1)
    return 100.0 * (slope_a_per_v / (CODES * step) - 1.0)


def gain_parts(r1_ohm, r2_ohm, sig_mirror_slope_pct, a2_offset_mv, ref_mirror_pct, currents):
    """Each part's share of the gain error, in percent, with the sign that it enters with."""
    step = sum(currents[f"b{bit}"] for bit in range(8)) / (CODES - 1)
    return {
        "resistors_pct": 100.0 * (r2_ohm / r1_ohm * R1_OVER_R2 - 1.0),
        "sig_mirror_pct": sig_mirror_slope_pct,
        "a2_offset_pct": -0.1 * a2_offset_mv,
        "ref_mirror_pct": -ref_mirror_pct,
        "array_pct": -100.0 * (step / (currents["ref"] / CODES) - 1.0),
    }


def model_parameters(figures, parts, currents, temp_c):
    """The model's parameters at this sample, so that it carries the composed offset and gain.

    The divider and the T/H pedestal have no place of their own in the model, so they go into
    the V-to-I's intercept with the signs that they have in the offset.
    """
    unit = currents["ref"] / CODES
    slope = 1e-6 * figures["vi_slope_us"]
    zero_current_v = 1e-3 * (parts["vi_intercept_mv"] - parts["divider_mv"] - parts["pedestal_mv"])
    parameters = {"vi_slope": slope, "vi_intercept": -slope * zero_current_v, "unit": unit,
                  "pedestal": currents["ped"] / unit}
    parameters |= {f"w{bit}": currents[f"b{bit}"] / unit for bit in range(8)}
    parameters |= {"r_sum": SUM_OHM, "trip": 1e-3 * parts["comparator_mv"], "noise": 1e-6 * figures["sum_noise_uv"] * slope * SUM_OHM,
                   "ktc": math.sqrt(BOLTZMANN * (temp_c + 273.15) / HOLD_F)}
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
    return parameters


def model_sine(parameters, work):
    """SNDR of the model's sine at full scale and at -1 dBFS."""
    import sine

    binary = sine.compile_model(work)
    result = {}
    for name, scale in (("sndr_fs_db", 1.0), ("sndr_1dbfs_db", MINUS_1_DBFS)):
        levels = sine.CENTRE_V + scale * (sine.sine_levels() - sine.CENTRE_V)
        codes, clipped = sine.convert(binary, levels, parameters, Path(work) / name)
        result[name] = sine.sndr_db(codes)
        result[name.replace("sndr", "clipped").replace("_db", "")] = clipped
    return result


def main():
    header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    bench = lambda name: (ROOT / "benches" / name).read_text()

    parts = {}
    vi_text = run("vi", straight_to_gmin_stepping(bench("vi_offset.sp")), header, netlist, work)
    parts["vi_intercept_mv"] = measure.read_figures(vi_text, ["vi_intercept_mv"])["vi_intercept_mv"]
    trip = bench("cmp_trip.sp")
    if "let searches = 2\n" not in trip:
        raise ValueError("cmp_trip.sp has no 'let searches = 2' line to narrow to the real-network search")
    # The search bisects sum - ref_div over 5 mV either side of zero, five sigma of the part.
    # Six halvings leave 0.16 mV, a sixth of the part's sigma, at 6 of the 10 trials' cost: the
    # midpoint is then within 0.08 mV, 0.045 mV rms, which adds 0.1% to the part's sigma.
    if "let steps = 10\nlet span = 5m\n" not in trip:
        raise ValueError("cmp_trip.sp has no 'let steps = 10' and 'let span = 5m' lines to narrow the search")
    trip = trip.replace("let steps = 10\nlet span = 5m\n", "let steps = 6\nlet span = 5m\n")
    text = run("comparator", trip.replace("let searches = 2\n", "let searches = 1\n"), header, netlist, work)
    parts["comparator_mv"] = measure.read_figures(text, ["trip_real_mv"])["trip_real_mv"]
    text = run("divider", DIVIDER_DECK, header, netlist, work)
    parts["divider_mv"] = measure.read_figures(text, ["divider_mv"])["divider_mv"]
    # The offset takes only the pedestal from the 1 kOhm source that the converter's benches
    # drive, so th runs its first run alone, with a 5 ns step limit: the hold edge sets its own
    # steps, and at tt the pedestal moved by 2.4 uV at 0.25 V and none at 1.25 V against 1 ns,
    # at half the run's time. th's own time constant keeps the finer steps.
    th = bench("th.sp")
    for line in ("while run < 2\n", "    tran 0.2n 7.1u 0 0.5n\n"):
        if th.count(line) != 1:
            raise ValueError(f"th.sp has no single {line.strip()!r} line to narrow to the 1 kOhm run")
    th = th.replace("while run < 2\n", "while run < 1\n")
    th = th.replace("    tran 0.2n 7.1u 0 0.5n\n", "    tran 0.2n 7.1u 0 5n\n")
    parts["pedestal_mv"] = pedestal_intercept_mv(run("th", straight_to_gmin_stepping(th), header, netlist, work))
    text = run("pedestal_units", bench("dnl.sp"), header, netlist, work)
    array = measure.read_figures(text, ["pedestal_error_lsb", "r2_ohm", "a2_offset_mv", "ref_mirror_pct"])
    parts["pedestal_units_mv"] = LSB_MV * array["pedestal_error_lsb"]
    currents = dnl.read_currents(Path(work) / "pedestal_units" / "bits.dat")

    for name, value in parts.items():
        print(f"part_{name} = {value:.4f}")
    print(f"offset_mv = {combine(parts):.4f}")

    # GAIN
    vi = measure.read_figures(vi_text, ["vi_slope_us", "sig_mirror_slope_pct", "r1_ohm"])
    shares = gain_parts(vi["r1_ohm"], array["r2_ohm"], vi["sig_mirror_slope_pct"], array["a2_offset_mv"],
                        array["ref_mirror_pct"], currents)
    for name, value in shares.items():
        print(f"gain_part_{name} = {value:.4f}")
    bits = [currents[f"b{bit}"] for bit in range(8)]
    print(f"gain_error_pct = {gain_error_pct(1e-6 * vi['vi_slope_us'], bits):.4f}")

    # SINE ON THE MODEL WITH THIS SAMPLE'S OFFSET AND GAIN
    noise_deck = straight_to_gmin_stepping(bench("sum_noise.sp"))
    noise = measure.read_figures(run("noise", noise_deck, header, netlist, work), ["sum_noise_uv"])
    parameters = model_parameters(vi | noise, parts, currents, float(os.environ["SIGNOFF_TEMP"]))
    for name, value in model_sine(parameters, work).items():
        print(f"{name} = {value:.3f}" if "sndr" in name else f"{name} = {value:d}")


if __name__ == "__main__":
    main()
