import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_bench_passes(tmp_path):
    image = tmp_path / "sar_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/sar_ctrl_tb.sv"),
                    str(ROOT / "rtl/sar_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    failures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert failures == ["0"], done.stdout
    assert re.search(r"(?m)^conversions = 2\d$", done.stdout), done.stdout
