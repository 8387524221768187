# ==============================================================================
# test_parallel.py                 merged fingers of an extracted netlist
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"
sys.path.insert(0, str(ROOT / "layout"))
import parallel  # noqa: E402


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


# ---- grouping ------------------------------------------------------------------

def test_equal_fingers_become_one_multiplied_instance():
    text, before, after = parallel.merge((CASES / "fingers.spice").read_text())
    lines = instances(text)
    assert (before, after) == (8, 4)
    assert lines["X0"].split()[1:5] == ["out", "inp", "tail", "vss"]
    assert lines["X0"].endswith("m=3")
    assert lines["X4"].endswith("m=2")


def test_unequal_areas_and_lengths_stay_apart():
    lines = instances(parallel.merge((CASES / "fingers.spice").read_text())[0])
    assert "m=" not in lines["X3"] and "ad=0.38p" in lines["X3"] and "as=0.53p" in lines["X3"]
    assert "m=" not in lines["X6"] and "l=0.26u" in lines["X6"]


def test_swapped_source_and_drain_give_the_same_key():
    parameters = {"w": "2u", "l": "0.13u", "ad": "0.5p", "pd": "3u", "as": "0.4p", "ps": "2u"}
    mirrored = {"w": "2u", "l": "0.13u", "ad": "0.4p", "pd": "2u", "as": "0.5p", "ps": "3u"}
    one = parallel.canonical("tail", "inp", "out", "vss", "sg13_lv_nmos", parameters)
    other = parallel.canonical("out", "inp", "tail", "vss", "sg13_lv_nmos", mirrored)
    assert one == other
    wrong = parallel.canonical("out", "inp", "tail", "vss", "sg13_lv_nmos", parameters)
    assert wrong != one


def test_device_on_one_net_is_dropped_and_the_rest_is_kept():
    text = parallel.merge((CASES / "fingers.spice").read_text())[0]
    assert "X7" not in instances(text)
    for line in ("X8 inp out cap_cmim l=10u w=10u", "Cw0 out vss 1.5e-15", "Cw1 inp tail 2e-16",
                 ".subckt pair inp out tail vdd vss", ".ends pair"):
        assert line in text.splitlines()


# ---- inputs that must fail ---------------------------------------------------------

@pytest.mark.parametrize("case, message", [("multiplied.spice", "already multiplied"),
                                           ("garbled.spice", "unreadable parameter"),
                                           ("continued.spice", "continuation line")])
def test_unreadable_netlist_raises(case, message):
    with pytest.raises(parallel.NetlistError, match=message):
        parallel.merge((CASES / case).read_text())


def test_netlist_without_subcircuit_or_devices_raises():
    with pytest.raises(parallel.NetlistError, match="no .subckt"):
        parallel.merge("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(parallel.NetlistError, match="no MOS"):
        parallel.merge(".subckt empty a\nC0 a 0 1f\n.ends empty\n")


def test_missing_file_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "parallel.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


# ---- the kit's model gives the same currents ---------------------------------------

def supply_currents(netlist, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    models = kit / "models"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        "merged fingers against Magic's fingers",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        netlist,
        "vdd vdd 0 1.2", "vin inp 0 0.7", "vtail tail 0 0.1", "vss vss 0 0",
        "xdut inp out tail vdd vss pair",
        ".control", "set num_threads=1", "op",
        "let supply = -i(vdd)", "let sink = -i(vtail)", "let level = v(out)",
        "print supply sink level", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M))
    return [float(found[name]) for name in ("supply", "sink", "level")]


def test_merged_netlist_draws_the_same_currents(tmp_path):
    original = (CASES / "fingers.spice").read_text()
    merged = parallel.merge(original)[0]
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    fingers = supply_currents(original, tmp_path / "a")
    multiplied = supply_currents(merged, tmp_path / "b")
    assert fingers[0] > 1e-6
    assert multiplied == pytest.approx(fingers, rel=1e-6, abs=1e-12)
