# ==============================================================================
# test_sar.py                            trim SAR sweep in Icarus
# ==============================================================================

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"

# 1028 offsets from -190 to +190 mV, each with clean and with corrupted reads
SWEEP_COUNT = 2056


def figure(text: str, name: str) -> int:
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def test_sar_codes_and_overrange_flag_over_the_sweep():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool {tool}"
    sources = [RTL / "myscoil_sync2.sv", RTL / "myscoil_sar.sv", RTL / "tb" / "sar_tb.sv"]
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "sar_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "sar_tb", "-o", str(image),
                                *map(str, sources)], capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "sar_test done" in run.stdout.splitlines()
    assert figure(run.stdout, "checked") == SWEEP_COUNT
    assert figure(run.stdout, "failures") == 0, run.stdout
