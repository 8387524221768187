# ==============================================================================
# test_imports.py                   one-way imports through the package
# ==============================================================================

from pathlib import Path

import pytest

from myscoil import imports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

def test_package_has_no_import_cycle():
    graph = imports.import_graph(ROOT / "myscoil")
    assert "myscoil.lane" in graph and "myscoil.plan" in graph
    assert imports.cycles(graph) == []


def test_data_flows_from_the_plan_to_the_lane():
    graph = imports.import_graph(ROOT / "myscoil")
    assert graph["myscoil.plan"] == []
    assert not any("myscoil.lane" in targets for targets in graph.values())
    for low in ("myscoil.plan", "myscoil.spice", "myscoil.netlist", "myscoil.link",
                "myscoil.blocks"):
        assert "myscoil.model" not in graph[low]
    for user in ("myscoil.blocks", "myscoil.link", "myscoil.model", "myscoil.lane"):
        assert "myscoil.plan" in graph[user]


# ------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------

def test_clean_case_gives_its_known_graph():
    graph = imports.import_graph(CASES / "import_clean")
    assert graph == {"import_clean.low": [],
                     "import_clean.middle": ["import_clean.low"],
                     "import_clean.top": ["import_clean.low", "import_clean.middle"]}
    assert imports.cycles(graph) == []


def test_cycle_through_a_function_and_a_relative_import_is_reported():
    graph = imports.import_graph(CASES / "import_cycle")
    assert graph["import_cycle.beta"] == ["import_cycle.gamma"]
    assert imports.cycles(graph) == [["import_cycle.alpha", "import_cycle.beta",
                                      "import_cycle.gamma"]]


def test_two_separate_cycles_are_both_reported():
    graph = {"a": ["b"], "b": ["a"], "c": ["d"], "d": ["e"], "e": ["c"], "f": ["a"]}
    assert imports.cycles(graph) == [["a", "b"], ["c", "d", "e"]]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_file_fails(tmp_path):
    (tmp_path / "broken.py").write_text("def first(:\n    return 1\n")
    with pytest.raises(SyntaxError):
        imports.import_graph(tmp_path)


def test_import_by_computed_name_fails(tmp_path):
    (tmp_path / "loader.py").write_text("import importlib\n\n"
                                        "def load(name):\n"
                                        "    return importlib.import_module(name)\n")
    with pytest.raises(ValueError, match="computed name"):
        imports.import_graph(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        imports.import_graph(tmp_path / "absent")
    with pytest.raises(ValueError):
        imports.import_graph(tmp_path)


def test_relative_import_above_the_package_fails(tmp_path):
    (tmp_path / "outside.py").write_text("from .. import elsewhere\n")
    with pytest.raises(ValueError, match="above the package"):
        imports.import_graph(tmp_path)
