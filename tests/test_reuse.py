# ==============================================================================
# test_reuse.py                  decks and training shared within a sign-off run
# ==============================================================================

import dataclasses
import json
import os
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

from myscoil import lane, link, logic_bench, model, reuse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_folder(tmp_path, *parts):
    folder = tmp_path.joinpath("build", "signoff", "myscoil", *parts)
    folder.mkdir(parents=True)
    return folder


def corner_at(folder):
    return lane.Corner(header=folder / "header.spice", netlist=folder / "cells.spice",
                       workdir=folder, vdd=1.2)


# ---- where results are kept -------------------------------------------------------

def test_shared_folder_of_spec_and_fault_runs(tmp_path):
    shared = tmp_path / "build" / "signoff" / "myscoil" / "shared"
    assert reuse.shared_folder(run_folder(tmp_path, "spec", "lane", "tt")) == shared
    assert reuse.shared_folder(
        run_folder(tmp_path, "faults", "dac_sign_swapped", "run", "spec", "model", "ss")) == shared


def test_no_shared_folder_outside_build_signoff(tmp_path):
    assert reuse.shared_folder(tmp_path / "sim" / "tt") is None
    assert reuse.shared_folder(tmp_path / "signoff" / "myscoil" / "tt") is None


# ---- keys ---------------------------------------------------------------------------

def two_folders(tmp_path, first_netlist, second_netlist):
    folders = []
    for index, netlist in enumerate((first_netlist, second_netlist)):
        folder = run_folder(tmp_path, "spec", f"bench{index}", "tt")
        (folder / "cells.spice").write_text(netlist)
        folders.append(folder)
    return folders


def deck_in(folder):
    return f"title\n.include {folder / 'cells.spice'}\nr1 a 0 1k\n.end\n"


def test_key_reads_what_an_include_holds_not_its_path(tmp_path):
    first, second = two_folders(tmp_path, "* cells\nr9 x 0 1\n", "* cells\nr9 x 0 1\n")
    assert reuse.deck_key(deck_in(first), "noise", first) == \
        reuse.deck_key(deck_in(second), "noise", second)


def test_key_changes_with_an_included_file_and_with_the_name(tmp_path):
    first, second = two_folders(tmp_path, "* cells\nr9 x 0 1\n", "* cells\nr9 x 0 2\n")
    assert reuse.deck_key(deck_in(first), "noise", first) != \
        reuse.deck_key(deck_in(second), "noise", second)
    assert reuse.deck_key(deck_in(first), "noise", first) != \
        reuse.deck_key(deck_in(first), "rflop", first)


CELLS = """* The cells of bench {bench}
.subckt leaf a b
r1 a b {leaf}
.ends
.subckt top a b
x1 a m leaf
r2 m b 1k
.ends
.subckt other a b
r3 a b {other}
.ends
"""


def cells_deck(folder):
    return f"title\n.include {folder / 'cells.spice'}\nxtop in 0 top\nvin in 0 1\n.end\n"


def cells_keys(tmp_path, first, second):
    keys = []
    for index, values in enumerate((first, second)):
        folder = run_folder(tmp_path, "spec", f"bench{index}", "tt")
        (folder / "cells.spice").write_text(CELLS.format(**values))
        keys.append(reuse.deck_key(cells_deck(folder), "chain_dc", folder))
    return keys


def test_key_ignores_comments_and_cells_the_deck_does_not_reach(tmp_path):
    first, second = cells_keys(tmp_path, dict(bench="lane", leaf="1k", other="1k"),
                               dict(bench="model", leaf="1k", other="5k"))
    assert first == second


def test_key_follows_a_cell_reached_through_another(tmp_path):
    first, second = cells_keys(tmp_path, dict(bench="lane", leaf="1k", other="1k"),
                               dict(bench="lane", leaf="2k", other="1k"))
    assert first != second


def test_key_of_a_deck_with_a_missing_include_fails(tmp_path):
    folder = run_folder(tmp_path, "spec", "lane", "tt")
    with pytest.raises(FileNotFoundError):
        reuse.deck_key(deck_in(folder), "noise", folder)


# ---- ngspice decks ------------------------------------------------------------------

DIVIDER = """divider
.include {cells}
vin in 0 1.2
xdiv in out div
.control
set num_threads=1
op
let half = v(out)
echo "half_v = $&half"
wrdata {name}.txt v(out)
.endc
.end
"""


def divider_run(folder, top_ohms, name="divider"):
    (folder / "cells.spice").write_text(
        f".subckt div in out\nr1 in out {top_ohms}\nr2 out 0 1k\n.ends\n")
    deck = DIVIDER.format(cells=folder / "cells.spice", name=name)
    return lane.run_ngspice(deck, name, corner_at(folder))


def test_identical_deck_is_run_once_and_its_outputs_copied(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    first = run_folder(tmp_path, "spec", "model", "tt")
    second = run_folder(tmp_path, "spec", "lane", "tt")
    text, cpu = divider_run(first, "1k")
    assert lane.figures(text)["half_v"] == pytest.approx(0.6)
    assert cpu > 0
    again, cpu_again = divider_run(second, "1k")
    assert cpu_again == 0.0
    assert lane.figures(again)["half_v"] == pytest.approx(0.6)
    assert (second / "divider.txt").read_text() == (first / "divider.txt").read_text()
    assert str(first) in capsys.readouterr().out


def test_changed_netlist_runs_again(tmp_path):
    first = run_folder(tmp_path, "spec", "model", "tt")
    second = run_folder(tmp_path, "spec", "lane", "tt")
    divider_run(first, "1k")
    text, cpu = divider_run(second, "3k")
    assert cpu > 0
    assert lane.figures(text)["half_v"] == pytest.approx(0.3)


def test_outside_build_signoff_every_deck_runs(tmp_path):
    folder = tmp_path / "sim"
    folder.mkdir()
    divider_run(folder, "1k")
    _, cpu = divider_run(folder, "1k")
    assert cpu > 0


def test_failed_deck_is_not_kept(tmp_path):
    first = run_folder(tmp_path, "spec", "model", "tt")
    (first / "cells.spice").write_text("* no subcircuits\n")
    deck = DIVIDER.format(cells=first / "cells.spice", name="divider")
    with pytest.raises(RuntimeError):
        lane.run_ngspice(deck, "divider", corner_at(first))
    shared = tmp_path / "build" / "signoff" / "myscoil" / "shared"
    assert not any(shared.glob("*/record.json"))
    assert not any(shared.glob("*.claim"))


# ---- runs side by side ----------------------------------------------------------------

def test_a_claim_waits_for_the_run_that_makes_the_key(tmp_path, monkeypatch):
    monkeypatch.setattr(reuse, "POLL_S", 0.05)
    folder = tmp_path / "shared"
    assert reuse.claim(folder, "k1") is None
    maker = threading.Timer(0.3, lambda: (reuse.store(folder, "k1", [], {"folder": "a"}),
                                          reuse.release(folder, "k1")))
    maker.start()
    assert reuse.claim(folder, "k1") == {"folder": "a"}
    maker.join()


def test_a_claim_whose_process_ended_is_taken_over(tmp_path):
    folder = tmp_path / "shared"
    folder.mkdir()
    dead = subprocess.Popen(["true"])
    dead.wait()
    (folder / "k2.claim").write_text(str(dead.pid))
    assert reuse.claim(folder, "k2") is None
    assert (folder / "k2.claim").read_text() == str(os.getpid())
    reuse.release(folder, "k2")
    assert not (folder / "k2.claim").exists()


# ---- training -------------------------------------------------------------------------

def tt_parameters():
    values = json.loads((CASES / "link_parameters_tt.json").read_text())["parameters"]
    return link.Parameters.from_dict(values)


def fake_training(calls):
    def train(side):
        calls.append(side.offsets_mv.copy())
        return logic_bench.TrainResult(train_us=33.0 + len(calls), codes=tuple(range(17)),
                                       overrange=(False,) * 17, run_lanes=16, failed_checks=(),
                                       simulation_cpu_s=40.0)
    return train


def test_training_on_the_same_side_runs_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(logic_bench, "train", fake_training(calls))
    parameters = tt_parameters()
    offsets = [4.0] * 17
    first = model.train(parameters, offsets, run_folder(tmp_path, "spec", "lane", "tt"))
    second = model.train(parameters, offsets, run_folder(tmp_path, "spec", "model", "tt"))
    assert len(calls) == 1
    assert first == second == (34.0, tuple(range(17)))


def test_training_with_other_offsets_or_parameters_runs_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(logic_bench, "train", fake_training(calls))
    parameters = tt_parameters()
    model.train(parameters, [4.0] * 17, run_folder(tmp_path, "spec", "lane", "tt"))
    model.train(parameters, [4.0] * 16 + [-4.0], run_folder(tmp_path, "spec", "model", "tt"))
    model.train(dataclasses.replace(parameters, dac_step_mv=parameters.dac_step_mv * 2),
                [4.0] * 17, run_folder(tmp_path, "spec", "lane_half", "tt"))
    assert len(calls) == 3
