# ==============================================================================
# test_reset.py                          unknown outputs of both dies after reset
# ==============================================================================

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from myscoil.logic_bench import rtl_sources

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = RTL / "tb"
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def design_sources() -> list[Path]:
    """The design files of rtl/sources.f in its order, as the logic bench and the flow read them."""
    return [path for path in rtl_sources() if path.parent == RTL]


def reset_sources() -> list[Path]:
    return design_sources() + [BENCH / "reset_count_pkg.sv", BENCH / "reset_tb.sv"]


def parse_reset_output(text: str) -> tuple[int, list[str]]:
    """The count and the per-output lines of one reset test run."""
    if "reset_test done" not in text.splitlines():
        raise ValueError("the reset test did not finish")
    found = re.findall(r"^reset_unknowns = (.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one 'reset_unknowns = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"reset_unknowns is not a count: {found[0]!r}")
    outputs = [line for line in text.splitlines() if line.startswith("unknown ")]
    for line in outputs:
        if not re.fullmatch(r"unknown \S.* \d+", line):
            raise ValueError(f"unparsed line {line!r}")
    return int(found[0]), outputs


def run_reset_test(sources, workdir: Path, top: str = "reset_tb",
                   iverilog: str = "iverilog", vvp: str = "vvp") -> tuple[int, list[str]]:
    """Compile and run a reset bench in Icarus; raises on any failure."""
    for tool in (iverilog, vvp):
        if shutil.which(tool) is None:
            raise FileNotFoundError(f"missing tool {tool}")
    for path in sources:
        if not Path(path).is_file():
            raise FileNotFoundError(f"missing source {path}")

    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    build = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image),
                            *[str(path) for path in sources]],
                           capture_output=True, text=True, timeout=600)
    if build.returncode != 0:
        raise RuntimeError(f"reset bench did not compile:\n{build.stderr}")

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"reset bench failed (exit {run.returncode}):\n"
                           f"{run.stdout}\n{run.stderr}")
    return parse_reset_output(run.stdout)


def main() -> int:
    try:
        count, outputs = run_reset_test(reset_sources(), ROOT / "build" / "reset")
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 2
    for line in outputs:
        print(line)
    print(f"reset_unknowns = {count}")
    return 0 if count == 0 else 1


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_both_dies_leave_reset_known():
    with tempfile.TemporaryDirectory() as folder:
        count, outputs = run_reset_test(reset_sources(), Path(folder))
    assert (count, outputs) == (0, [])


def test_planted_unknown_bits_are_counted_once():
    sources = [BENCH / "reset_count_pkg.sv", CASES / "reset_planted_tb.sv"]
    with tempfile.TemporaryDirectory() as folder:
        count, outputs = run_reset_test(sources, Path(folder))
    assert count == 9
    assert outputs == ["unknown fixed_x 2", "unknown fixed_z 2",
                       "unknown never_loaded 4", "unknown late_x 1"]


def test_compile_error_raises():
    sources = [BENCH / "reset_count_pkg.sv", CASES / "reset_broken_tb.sv"]
    with tempfile.TemporaryDirectory() as folder, pytest.raises(RuntimeError):
        run_reset_test(sources, Path(folder))


def test_unfinished_run_raises():
    sources = [BENCH / "reset_count_pkg.sv", CASES / "reset_fatal_tb.sv"]
    with tempfile.TemporaryDirectory() as folder, pytest.raises((RuntimeError, ValueError)):
        run_reset_test(sources, Path(folder))


def test_missing_tool_and_file_raise():
    with tempfile.TemporaryDirectory() as folder:
        with pytest.raises(FileNotFoundError):
            run_reset_test(reset_sources(), Path(folder), iverilog="iverilog-missing")
        with pytest.raises(FileNotFoundError):
            run_reset_test([CASES / "reset_missing_tb.sv"], Path(folder))


def test_garbled_output_raises():
    done = "reset_test done"
    for text in ("", "reset_unknowns = 3\n",
                 f"reset_unknowns = 3\nreset_unknowns = 3\n{done}\n",
                 f"reset_unknowns = three\n{done}\n",
                 f"unknown rx.data_o many\nreset_unknowns = 3\n{done}\n"):
        with pytest.raises(ValueError):
            parse_reset_output(text)
    assert parse_reset_output(f"unknown rx.code_o 6\nreset_unknowns = 6\n{done}\n") == \
        (6, ["unknown rx.code_o 6"])


if __name__ == "__main__":
    sys.exit(main())
