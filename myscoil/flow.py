# ==============================================================================
# flow.py                      stock OpenROAD flow on both logic halves
# ==============================================================================

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"

HALVES = {"tx": "myscoil_tx", "rx": "myscoil_rx"}
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# ---- report parsers ----------------------------------------------------------

def parse_corner_slacks(text: str) -> dict[tuple[str, str], float]:
    """Worst slack in ns for each (corner, check) of 6_corners.rpt."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split()[:3] != ["corner", "check", "slack_ns"]:
        raise ValueError("corner report has no header line")
    slacks = {}
    for line in lines[1:]:
        found = re.fullmatch(rf"(\w+)\s+(setup|hold)\s+({NUMBER})\s+\S+", line.strip())
        if not found:
            raise ValueError(f"unparsed corner report line {line!r}")
        key = (found.group(1), found.group(2))
        if key[0] not in CORNERS:
            raise ValueError(f"corner report names an unknown corner {key[0]!r}")
        if key in slacks:
            raise ValueError(f"corner report gives {key[1]} at {key[0]} twice")
        slacks[key] = float(found.group(3))
    missing = [key for key in expected_keys() if key not in slacks]
    if missing:
        raise ValueError(f"corner report lacks {', '.join(f'{c} {k}' for c, k in missing)}")
    return slacks


def expected_keys() -> list[tuple[str, str]]:
    return [(corner, check) for corner in CORNERS for check in CHECKS]


def count(name: str, found: str) -> int:
    if not re.fullmatch(r"\d+", found):
        raise ValueError(f"{name} count is not a count: {found!r}")
    return int(found)


def parse_route_log(text: str) -> tuple[int, int]:
    """Routing DRC and antenna net violations left by the last detailed routing pass."""
    end = text.rfind("Complete detail routing.")
    if end < 0:
        raise ValueError("route log does not reach the end of detailed routing")
    counts = re.findall(r"Number of violations = (\S+)", text[:end])
    if not counts:
        raise ValueError("route log gives no routing violation count")
    antenna = re.findall(r"Found (\S+) net violations", text[end:])
    if not antenna:
        raise ValueError("route log gives no antenna check after routing")
    return count("routing violation", counts[-1].rstrip(".")), count("antenna", antenna[-1])


def parse_route_passes(text: str) -> int:
    """Detailed routing passes in the route step, each started and completed."""
    started = text.count("Start detail routing.")
    completed = text.count("Complete detail routing.")
    if completed == 0:
        raise ValueError("route log does not reach the end of detailed routing")
    if started != completed:
        raise ValueError(f"route log starts {started} detailed routing passes "
                         f"and completes {completed}")
    return completed


def parse_diodes(text: str, repair_required: bool) -> int:
    """Antenna diodes that the repairs in one step's log inserted."""
    checks = re.findall(r"Found (\S+) antenna violations", text)
    if repair_required and not checks:
        raise ValueError("log holds no antenna repair")
    for found in checks:
        count("antenna violation", found.rstrip("."))
    return sum(count("diode", found)
               for found in re.findall(r"Inserted (\S+) diodes", text))


def parse_step_time(text: str) -> tuple[float, float]:
    """Wall and CPU seconds of one flow step, from its log's time line."""
    found = re.findall(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one time line in the step log, found {len(found)}")
    elapsed, user, system = found[0]
    if not re.fullmatch(r"(\d+:)?\d+:\d+(\.\d+)?", elapsed):
        raise ValueError(f"unparsed elapsed time {elapsed!r}")
    if not (re.fullmatch(NUMBER, user) and re.fullmatch(NUMBER, system)):
        raise ValueError(f"unparsed CPU time {user!r} {system!r}")
    wall = 0.0
    for part in elapsed.split(":"):
        wall = 60 * wall + float(part)
    return wall, float(user) + float(system)


def read_metrics(text: str, keys: dict[str, str]) -> dict[str, float]:
    """Named figures from a flow metrics file (JSON); a missing key raises."""
    metrics = json.loads(text)
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"metrics lack a number for {key}")
        figures[name] = float(value)
    return figures


def worst(values) -> float:
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return min(values)


# ---- one half ------------------------------------------------------------------

def half_folders(work_home: Path, design: str) -> dict[str, Path]:
    return {kind: work_home / kind / PLATFORM / design / VARIANT
            for kind in ("logs", "reports", "results")}


def half_figures(work_home: Path, design: str, keep: Path | None = None) -> dict:
    """Figures of one routed half from the flow's own reports and logs."""
    folders = half_folders(work_home, design)
    parsed = []

    def read(kind: str, name: str) -> str:
        path = folders[kind] / name
        if not path.is_file():
            raise FileNotFoundError(f"missing flow report {path}")
        parsed.append(path)
        return path.read_text(errors="replace")

    slacks = parse_corner_slacks(read("reports", "6_corners.rpt"))
    figures = {f"{check}_{corner}_ns": slacks[(corner, check)]
               for corner, check in expected_keys()}
    figures.update(read_metrics(read("logs", "6_report.json"), {
        "cells": "finish__design__instance__count__stdcell",
        "area_um2": "finish__design__core__area",
        "utilisation": "finish__design__instance__utilization",
        "setup_ns": "finish__timing__setup__ws",
        "hold_ns": "finish__timing__hold__ws",
    }))

    # The split by corner must agree with the flow's own worst slack.
    for check in CHECKS:
        split = worst(slacks[(corner, check)] for corner in CORNERS)
        overall = figures.pop(f"{check}_ns")
        if abs(split - overall) > 0.001:
            raise ValueError(f"{design}: worst {check} slack {split:.4f} ns by corner, "
                             f"{overall:.4f} ns in the finish metrics")

    route = read("logs", "5_2_route.log")
    figures["drc"], figures["antenna"] = parse_route_log(route)
    figures["route_passes"] = parse_route_passes(route)
    figures["diodes"] = (parse_diodes(read("logs", "5_1_grt.log"), repair_required=True)
                         + parse_diodes(route, repair_required=False))

    logs = sorted(folders["logs"].glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"no flow logs in {folders['logs']}")
    times = [parse_step_time(read("logs", path.name)) for path in logs]
    figures["wall_s"] = sum(wall for wall, _ in times)
    figures["cpu_s"] = sum(cpu for _, cpu in times)

    if keep is not None:
        for path in parsed:
            target = keep / design / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    return figures


def link_figures(halves: dict[str, dict]) -> dict[str, float]:
    """The three judged figures over both halves, then each half's own."""
    figures = {}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = worst(half[f"{check}_{corner}_ns"]
                                              for half in halves.values() for check in CHECKS)
    figures["violations"] = sum(half["drc"] + half["antenna"] for half in halves.values())
    for tag, half in halves.items():
        for name, value in half.items():
            figures[f"{tag}_{name}"] = value
    return figures


def format_figure(name: str, value: float) -> str:
    if name.endswith(("cells", "drc", "antenna", "violations", "passes", "diodes")):
        return str(int(value))
    if name.endswith("_ns"):
        return f"{value:.4f}"
    if name.endswith("utilisation"):
        return f"{value:.3f}"
    return f"{value:.1f}"


# ---- command -------------------------------------------------------------------

def run_flow(work_home: Path) -> None:
    """Both halves through flow/run.sh; a stopped run takes its whole group."""
    environment = dict(os.environ, WORK_HOME=str(work_home))
    process = subprocess.Popen(["bash", str(RUN_SCRIPT)], cwd=ROOT, env=environment,
                               start_new_session=True)
    try:
        status = process.wait()
    except BaseException:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise
    if status != 0:
        raise RuntimeError(f"flow/run.sh failed (exit {status}), see {work_home}")


def stop(signal_number, frame):
    raise SystemExit(128 + signal_number)


def report(work_home: Path, keep: Path | None = None) -> int:
    """Print the figures of the flow run in work_home.

    Returns 1 if a report is missing or unread. The figures are judged by
    the rows of the configuration, never here.
    """
    try:
        halves = {tag: half_figures(work_home, design, keep) for tag, design in HALVES.items()}
        figures = link_figures(halves)
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(name, value)}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on both logic halves.")
    parser.add_argument("--keep", action="store_true",
                        help="keep the work folder that this run makes")
    args = parser.parse_args(argv)

    # Every run starts in a fresh folder, because the flow's make would take
    # any step that an earlier run left there as done. A time-out still
    # removes the folder.
    signal.signal(signal.SIGTERM, stop)
    work_home = Path(tempfile.mkdtemp(prefix="myscoil-flow-"))
    keep = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else None
    try:
        try:
            run_flow(work_home)
        except (OSError, RuntimeError) as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        return report(work_home, keep)
    finally:
        if not args.keep:
            shutil.rmtree(work_home, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
