# ==============================================================================
# test_rx_link.py                        both dies' logic through an ideal channel
# ==============================================================================

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def figure(text: str, name: str) -> int:
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


@pytest.fixture(scope="module")
def image():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool {tool}"
    files = sorted(RTL.glob("*.sv"))
    sources = [path for path in files if path.stem.endswith("_pkg")]
    sources += [path for path in files
                if not path.stem.endswith("_pkg") and not path.stem.endswith("_tb")]
    sources.append(RTL / "tb" / "rx_link_tb.sv")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "rx_link_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "rx_link_tb", "-o", str(path),
                                *map(str, sources)], capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
        yield path


def run(image: Path, *arguments) -> str:
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                          text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rx_link_test done" in done.stdout.splitlines(), done.stdout
    return done.stdout


def test_training_idle_orders_and_lost_clock(image):
    text = run(image)
    assert figure(text, "failures") == 0, text
    # four stretches of RUN, each checked for 300 words or more
    assert figure(text, "checked") >= 1200, text


def test_forwarded_clock_that_never_comes(image):
    text = run(image, "+dead")
    assert figure(text, "failures") == 0, text
    assert figure(text, "checked") == 0, text
