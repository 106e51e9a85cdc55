import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import dnl  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "dnl.py"
IDEAL = [2.0**bit for bit in range(8)]


def write(folder, bits, pedestal=64.0, reference=256.0, extra=""):
    lines = [f"ref {reference}", f"ped {pedestal}"] + [f"b{bit} {value}" for bit, value in enumerate(bits)]
    (folder / "bits.dat").write_text("\n".join(lines) + "\n" + extra)


def test_ideal_dac_has_no_dnl():
    assert dnl.worst_dnl(IDEAL) == pytest.approx(0, abs=1e-12)
    assert dnl.unit_sigma(IDEAL, 64.0) == pytest.approx(0, abs=1e-12)


def test_msb_one_unit_high():
    # 127 -> 128 steps by 2 units against an average step of 256/255
    bits = IDEAL[:7] + [129.0]
    values = dnl.dnl(bits)
    assert values[127] == pytest.approx(2 * 255 / 256 - 1, rel=1e-9)
    assert dnl.worst_dnl(bits) == pytest.approx(0.9921875, rel=1e-9)


def test_msb_one_unit_low_gives_negative_dnl():
    bits = IDEAL[:7] + [127.0]
    assert dnl.dnl(bits)[127] == pytest.approx(-1.0, abs=1e-9)


def test_worst_in_both_orders():
    # the larger error sits once at the MSB transition and once at a low one
    high = [1, 2.3, 4, 8, 16, 32, 64, 128.8]
    low = [1, 2.8, 4, 8, 16, 32, 64, 128.3]
    assert dnl.worst_dnl(high) == pytest.approx(1.5 * 255 / 256.1 - 1, rel=1e-9)
    assert int(np.argmax(np.abs(dnl.dnl(high)))) == 127
    assert dnl.worst_dnl(low) == pytest.approx(1 - 0.2 * 255 / 256.1, rel=1e-9)
    assert dnl.dnl(low)[3] == pytest.approx(0.2 * 255 / 256.1 - 1, rel=1e-9)


def test_main_prints_figures(tmp_path):
    bits = IDEAL[:7] + [129.0]
    write(tmp_path, bits, reference=256 * 256 / 255)
    done = subprocess.run([sys.executable, SCRIPT], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.9922, abs=1e-4)
    assert float(figures["pedestal_lsb"]) == pytest.approx(64 * 255 / 256, abs=1e-4)
    assert float(figures["step_error_pct"]) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("extra, bits", [
    ("", IDEAL[:7]),
    ("b3 8\n", IDEAL),
    ("b8 3\n", IDEAL),
    ("b1\n", IDEAL),
    ("", IDEAL[:7] + ["nan"]),
    ("", IDEAL[:7] + ["-128"]),
    ("", IDEAL[:7] + ["12x"]),
])
def test_garbled_file_fails(tmp_path, extra, bits):
    write(tmp_path, bits, extra=extra)
    with pytest.raises(ValueError):
        dnl.read_currents(tmp_path / "bits.dat")
    done = subprocess.run([sys.executable, SCRIPT], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "dnl_lsb" not in done.stdout


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        dnl.read_currents(tmp_path / "bits.dat")
    done = subprocess.run([sys.executable, SCRIPT], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "dnl_lsb" not in done.stdout
