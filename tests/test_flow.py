# ==============================================================================
# test_flow.py                     flow report parsers and the RTL file list
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from myscoil import flow
from myscoil.logic_bench import rtl_sources

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner report
# ------------------------------------------------------------------------------

def test_corner_report_known_answer():
    slacks = flow.parse_corner_slacks(case("corners_tx.rpt"))
    assert slacks == {("slow", "setup"): 1.0241, ("slow", "hold"): 0.1618,
                      ("fast", "setup"): 2.2234, ("fast", "hold"): 0.0309}


def test_corner_report_keeps_negative_slack():
    slacks = flow.parse_corner_slacks(case("corners_negative.rpt"))
    assert slacks[("slow", "setup")] == -0.2130
    assert slacks[("fast", "hold")] == -0.0045


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_no_fast.rpt"])
def test_corner_report_garbled_or_short_fails(name):
    with pytest.raises(ValueError):
        flow.parse_corner_slacks(case(name))


def test_corner_report_without_header_fails():
    body = "\n".join(case("corners_tx.rpt").splitlines()[1:])
    with pytest.raises(ValueError, match="header"):
        flow.parse_corner_slacks(body)


def test_corner_report_repeated_line_fails():
    text = case("corners_tx.rpt")
    with pytest.raises(ValueError, match="twice"):
        flow.parse_corner_slacks(text + text.splitlines()[1] + "\n")


# ------------------------------------------------------------------------------
# Route log, step times and metrics
# ------------------------------------------------------------------------------

def test_route_log_takes_last_counts():
    assert flow.parse_route_log(case("route_clean.log")) == (0, 0)
    assert flow.parse_route_log(case("route_dirty.log")) == (7, 2)


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_route_log_unfinished_or_garbled_fails(name):
    with pytest.raises(ValueError):
        flow.parse_route_log(case(name))


def test_route_log_without_antenna_check_fails():
    text = case("route_clean.log")
    with pytest.raises(ValueError, match="antenna"):
        flow.parse_route_log(text.replace("net violations", "nets checked"))


def test_route_log_counts_the_last_pass():
    assert flow.parse_route_log(case("route_two_passes.log")) == (1, 0)


def test_route_passes_known_answer():
    assert flow.parse_route_passes(case("route_clean.log")) == 1
    assert flow.parse_route_passes(case("route_two_passes.log")) == 2


def test_route_pass_cut_short_fails():
    text = case("route_two_passes.log")
    last = text.rfind("[INFO DRT-0198] Complete detail routing.")
    with pytest.raises(ValueError, match="starts 2 detailed routing passes and completes 1"):
        flow.parse_route_passes(text[:last])


@pytest.mark.parametrize("name", ["route_unfinished.log", "step_cut.log"])
def test_route_passes_without_a_finished_pass_fail(name):
    with pytest.raises(ValueError, match="end of detailed routing"):
        flow.parse_route_passes(case(name))


def test_diodes_known_answer():
    assert flow.parse_diodes(case("grt_repair.log"), repair_required=True) == 11
    assert flow.parse_diodes(case("route_two_passes.log"), repair_required=False) == 4
    assert flow.parse_diodes(case("route_clean.log"), repair_required=True) == 0


def test_diodes_garbled_count_fails():
    text = case("grt_repair.log").replace("Inserted 9 diodes", "Inserted nine diodes")
    with pytest.raises(ValueError, match="diode count"):
        flow.parse_diodes(text, repair_required=True)
    text = case("grt_repair.log").replace("Found 6 antenna", "Found six antenna")
    with pytest.raises(ValueError, match="antenna violation count"):
        flow.parse_diodes(text, repair_required=True)


def test_diodes_without_repair_fail_where_required():
    text = case("step_synth.log")
    assert flow.parse_diodes(text, repair_required=False) == 0
    with pytest.raises(ValueError, match="no antenna repair"):
        flow.parse_diodes(text, repair_required=True)


def test_step_time_minutes_and_hours():
    assert flow.parse_step_time(case("step_synth.log")) == pytest.approx((90.79, 92.05))
    wall, cpu = flow.parse_step_time(case("route_dirty.log"))
    assert wall == pytest.approx(3731.5)
    assert cpu == pytest.approx(7204.0)


def test_step_log_without_time_line_fails():
    with pytest.raises(ValueError, match="time line"):
        flow.parse_step_time(case("step_cut.log"))


def test_metrics_known_answer_and_missing_key():
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__core__area"}
    assert flow.read_metrics(case("report_tx.json"), keys) == {"cells": 3355, "area_um2": 117247}
    with pytest.raises(ValueError, match="finish__design__die__area"):
        flow.read_metrics(case("report_tx.json"), {"die": "finish__design__die__area"})


# ------------------------------------------------------------------------------
# One half and both halves
# ------------------------------------------------------------------------------

def make_half(work_home: Path, design: str, corners: str = "corners_tx.rpt",
              route: str = "route_clean.log", metrics: str = "report_tx.json") -> None:
    folders = flow.half_folders(work_home, design)
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(CASES / corners, folders["reports"] / "6_corners.rpt")
    shutil.copyfile(CASES / metrics, folders["logs"] / "6_report.json")
    shutil.copyfile(CASES / route, folders["logs"] / "5_2_route.log")
    shutil.copyfile(CASES / "grt_repair.log", folders["logs"] / "5_1_grt.log")
    shutil.copyfile(CASES / "step_synth.log", folders["logs"] / "1_2_yosys.log")


def test_half_known_answer(tmp_path):
    make_half(tmp_path, "myscoil_tx")
    figures = flow.half_figures(tmp_path, "myscoil_tx")
    assert figures["setup_slow_ns"] == 1.0241
    assert figures["hold_fast_ns"] == 0.0309
    assert (figures["cells"], figures["drc"], figures["antenna"]) == (3355, 0, 0)
    assert figures["area_um2"] == 117247
    assert (figures["route_passes"], figures["diodes"]) == (1, 11)
    assert figures["cpu_s"] == pytest.approx(91.21 + 0.84 + 38.67 + 1.73 + 850.02 + 1.76)
    assert figures["wall_s"] == pytest.approx(90.79 + 22.53 + 914.32)


def test_half_counts_both_passes_and_every_diode(tmp_path):
    make_half(tmp_path, "myscoil_tx", route="route_two_passes.log")
    figures = flow.half_figures(tmp_path, "myscoil_tx")
    assert (figures["drc"], figures["route_passes"], figures["diodes"]) == (1, 2, 15)


def test_half_corner_report_must_match_flow_metrics(tmp_path):
    make_half(tmp_path, "myscoil_tx", corners="corners_negative.rpt")
    with pytest.raises(ValueError, match="finish metrics"):
        flow.half_figures(tmp_path, "myscoil_tx")


def test_half_missing_report_fails(tmp_path):
    make_half(tmp_path, "myscoil_tx")
    (flow.half_folders(tmp_path, "myscoil_tx")["logs"] / "5_2_route.log").unlink()
    with pytest.raises(FileNotFoundError, match="5_2_route.log"):
        flow.half_figures(tmp_path, "myscoil_tx")


def test_half_missing_global_route_log_fails(tmp_path):
    make_half(tmp_path, "myscoil_tx")
    (flow.half_folders(tmp_path, "myscoil_tx")["logs"] / "5_1_grt.log").unlink()
    with pytest.raises(FileNotFoundError, match="5_1_grt.log"):
        flow.half_figures(tmp_path, "myscoil_tx")


def test_half_copies_parsed_reports(tmp_path):
    make_half(tmp_path / "work", "myscoil_tx")
    flow.half_figures(tmp_path / "work", "myscoil_tx", keep=tmp_path / "kept")
    kept = sorted(path.name for path in (tmp_path / "kept" / "myscoil_tx").iterdir())
    assert kept == ["1_2_yosys.log", "5_1_grt.log", "5_2_route.log", "6_corners.rpt",
                    "6_report.json"]


def half(setup_slow, hold_slow, setup_fast, hold_fast, drc=0, antenna=0):
    return {"setup_slow_ns": setup_slow, "hold_slow_ns": hold_slow,
            "setup_fast_ns": setup_fast, "hold_fast_ns": hold_fast,
            "drc": drc, "antenna": antenna, "cells": 1}


@pytest.mark.parametrize("order", [("tx", "rx"), ("rx", "tx")])
def test_link_picks_worst_half_and_check(order):
    halves = {"tx": half(1.2, 0.30, 2.0, 0.08, drc=2),
              "rx": half(0.4, 0.05, 1.1, 0.02, antenna=3)}
    figures = flow.link_figures({tag: halves[tag] for tag in order})
    assert figures["slack_slow_ns"] == 0.05
    assert figures["slack_fast_ns"] == 0.02
    assert figures["violations"] == 5
    assert figures["tx_drc"] == 2 and figures["rx_antenna"] == 3


def test_link_keeps_negative_slack():
    figures = flow.link_figures({"tx": half(-0.3, 0.1, 0.5, 0.1),
                                 "rx": half(0.2, 0.1, 0.4, -0.01)})
    assert figures["slack_slow_ns"] == -0.3
    assert figures["slack_fast_ns"] == -0.01


def test_report_prints_figures_of_both_halves(tmp_path, capsys):
    for design in flow.HALVES.values():
        make_half(tmp_path, design, metrics="report_small.json")
    assert flow.report(tmp_path) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "slack_slow_ns = 0.1618" in printed
    assert "slack_fast_ns = 0.0309" in printed
    assert "violations = 0" in printed
    assert "rx_cells = 3355" in printed
    assert "tx_route_passes = 1" in printed
    assert "rx_diodes = 11" in printed


def test_report_prints_areas_and_passes_without_judging_them(tmp_path, capsys):
    # report_tx.json's 117,247 um^2 is over the TX row's 106,262, and the RX
    # half routes twice; the rows of the configuration judge both.
    make_half(tmp_path, "myscoil_tx")
    make_half(tmp_path, "myscoil_rx", metrics="report_small.json", route="route_two_passes.log")
    assert flow.report(tmp_path) == 0
    captured = capsys.readouterr()
    printed = captured.out.splitlines()
    assert "tx_area_um2 = 117247.0" in printed
    assert "tx_route_passes = 1" in printed
    assert "rx_route_passes = 2" in printed
    assert captured.err == ""


def test_report_names_each_half_figure_once(tmp_path, capsys):
    for design in flow.HALVES.values():
        make_half(tmp_path, design, metrics="report_small.json")
    assert flow.report(tmp_path) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert len(names) == len(set(names))
    for tag in flow.HALVES:
        for name in ("area_um2", "route_passes", "cells", "utilisation", "cpu_s"):
            assert f"{tag}_{name}" in names


def test_report_fails_on_a_missing_half(tmp_path, capsys):
    make_half(tmp_path, "myscoil_tx")
    assert flow.report(tmp_path) == 1
    assert "myscoil_rx" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# RTL file list
# ------------------------------------------------------------------------------

def copy_rtl(tmp_path: Path) -> Path:
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def test_sources_in_list_order_with_bench_top():
    sources = rtl_sources()
    assert sources[0].name == "myscoil_pkg.sv"
    assert sources[-1] == ROOT / "rtl" / "tb" / "logic_top.sv"
    assert all(path.is_file() for path in sources)
    assert not any(path.stem.endswith("_tb") for path in sources)


def test_sources_unlisted_design_file_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "myscoil_extra.sv").write_text("module myscoil_extra; endmodule\n")
    with pytest.raises(ValueError, match="myscoil_extra.sv"):
        rtl_sources(rtl)


def test_sources_listed_file_missing_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "prbs9.sv").unlink()
    with pytest.raises(FileNotFoundError, match="prbs9.sv"):
        rtl_sources(rtl)


def run_script_check(rtl: Path) -> subprocess.CompletedProcess:
    # A FLOW_HOME that does not exist keeps the flow from starting if the
    # list check lets a bad list through.
    environment = dict(os.environ, RTL_DIR=str(rtl), FLOW_HOME=str(rtl / "no_flow"),
                       WORK_HOME=str(rtl.parent / "work"))
    return subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_flow_script_refuses_unlisted_design_file(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "myscoil_extra.sv").write_text("module myscoil_extra; endmodule\n")
    result = run_script_check(rtl)
    assert result.returncode != 0
    assert "myscoil_extra.sv is missing from" in result.stderr


def test_flow_script_refuses_missing_listed_file(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "prbs9.sv").unlink()
    result = run_script_check(rtl)
    assert result.returncode != 0
    assert "names prbs9.sv, which does not exist" in result.stderr
