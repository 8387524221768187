# ==============================================================================
# test_coupler.py                    coupler netlist, S21 and command checks
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from myscoil import coupler

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "coupler.sp"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("* the coupler uses no kit model\n")
    return path


@pytest.fixture(scope="module")
def measured(header, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("coupler")
    two_port, k = coupler.measure(NETLIST, header, workdir)
    time, source, output = coupler.pulse_response(NETLIST, header, workdir)
    return two_port, k, time, source, output


def run_command(*options, env_extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "myscoil.coupler", *options],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# ==============================================================================
# Transient against inverse FFT
# ==============================================================================

def test_pulse_matches_inverse_fft_of_s21(measured):
    two_port, _, time, source, output = measured
    predicted_time, predicted = coupler.response_from_s21(two_port)

    window = predicted_time <= coupler.TSTOP
    simulated = np.interp(predicted_time[window], time, output)
    peak = np.max(np.abs(simulated))
    error = np.max(np.abs(predicted[window] - simulated))

    assert peak > 0.01
    assert error < 0.05 * peak


def test_source_is_the_planned_trapezoid(measured):
    _, _, time, source, _ = measured
    corners = coupler.source_corners()
    middle = (corners[2][0] + corners[3][0]) / 2
    assert np.interp(middle, time, source) == pytest.approx(coupler.SWING, rel=1e-3)
    assert np.interp(coupler.TSTOP, time, source) == pytest.approx(0.0, abs=1e-6)


def test_rising_current_into_tp_gives_positive_rp_rn(measured):
    _, k, time, _, output = measured
    rise = coupler.DELAY + coupler.EDGE
    fall = rise + coupler.WIDTH
    assert time[np.argmax(output)] < rise + 200e-12
    assert fall < time[np.argmin(output)] < fall + 200e-12
    assert k["k_ps"] > 0


# ==============================================================================
# Figures
# ==============================================================================

def test_s21_at_1ghz_in_range(measured):
    two_port = measured[0]
    assert -25.0 < coupler.s21_db(two_port) < -12.0


def test_coupling_of_the_model(measured):
    _, k, *_ = measured
    assert k["L"] == pytest.approx([2.39e-9] * 3, rel=0.03)
    assert k["k_ps"] == pytest.approx(0.25, rel=0.05)
    assert -0.02 < k["k_as"] < -0.004
    assert -0.02 < k["k_ap"] < -0.004
    assert k["reciprocity"] < 1e-3


def test_command_prints_both_figures(header, tmp_path, measured):
    result = run_command("--netlist", str(NETLIST), "--header", str(header),
                         "--workdir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"s21_db", "k_aggressor"}
    assert values["s21_db"] == pytest.approx(coupler.s21_db(measured[0]), abs=1e-3)
    assert values["k_aggressor"] == pytest.approx(measured[1]["k_as"], abs=1e-5)


def test_command_reads_signoff_variables(header, tmp_path):
    result = run_command(env_extra={"SIGNOFF_NETLIST": str(NETLIST),
                                    "SIGNOFF_HEADER": str(header),
                                    "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "s21_db" in figures(result.stdout)


# ==============================================================================
# Bad inputs
# ==============================================================================

def test_command_without_inputs_fails():
    result = run_command()
    assert result.returncode != 0
    assert "s21_db" not in result.stdout


def test_missing_netlist_fails(header, tmp_path):
    result = run_command("--netlist", str(tmp_path / "absent.sp"), "--header", str(header),
                         "--workdir", str(tmp_path))
    assert result.returncode != 0
    assert "s21_db" not in result.stdout


def test_missing_header_fails(tmp_path):
    result = run_command("--netlist", str(NETLIST), "--header", str(tmp_path / "absent.spice"),
                         "--workdir", str(tmp_path))
    assert result.returncode != 0


GARBLES = {
    "empty": lambda text: "",
    "truncated": lambda text: text[: len(text) // 2],
    "no_subckt": lambda text: text.replace(".subckt coupler", ".subckt other"),
    "bad_value": lambda text: text.replace("lp   p3  p4  2.3n", "lp   p3  p4  2.3q"),
    "lost_inductor": lambda text: text.replace("kps  lp  ls", "kps  lp  lq"),
    "short_element": lambda text: text.replace("rp1  tp  p1  1.89", "rp1  tp  p1"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_netlist_fails(garble, header, tmp_path):
    original = NETLIST.read_text()
    text = GARBLES[garble](original)
    assert text != original
    netlist = tmp_path / "coupler.sp"
    netlist.write_text(text)

    result = run_command("--netlist", str(netlist), "--header", str(header),
                         "--workdir", str(tmp_path / "work"))
    assert result.returncode != 0
    assert "s21_db" not in result.stdout
