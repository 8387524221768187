# ==============================================================================
# test_bench_decks.py         offset and skew deck measures on known answers
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ---- deck assembly and run ----------------------------------------------------

def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc") + len("\n.endc")
    return text[start + 1:end]


def run_deck(tmp_path, title, circuit, control):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n{circuit}\n{control}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout


# ==============================================================================
# Offset
# ==============================================================================

def offset_run(tmp_path, vflip_mv, drift_mv, tup_mv=20.0, tdown_mv=10.0, trip_v=0.0, control=None,
               step_mv=3.0):
    parameters = (f".param step={step_mv}m vzero=0.5m vflip={vflip_mv}m drift={drift_mv}m "
                  f"trip={trip_v} tup={tup_mv}m tdown={tdown_mv}m")
    circuit = parameters + "\n" + (CASES / "offset_chain.sp").read_text()
    control = control or control_block("offset.sp")
    return run_deck(tmp_path, "offset deck on a stand-in chain", circuit, control)


# ---- trim and offset figures --------------------------------------------------

def test_offset_raw_and_residual_known(tmp_path):
    # vflip 11 mV: the SAR keeps code 3 (9.5 mV), so the residual is 1.5 mV
    status, figures, log = offset_run(tmp_path, 11, 0)
    assert status == 0, log
    assert figures["code"] == 3
    assert figures["raw_mv"] == pytest.approx(10.5, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(1.5, abs=0.03)
    assert figures["step_mv"] == pytest.approx(3.0, abs=0.01)


def test_offset_negative_side(tmp_path):
    # vflip -11 mV: the SAR stays on the side of its first read at code -3
    # (-8.5 mV), so raw is 11.5 mV and the residual 2.5 mV
    status, figures, log = offset_run(tmp_path, -11, 0)
    assert status == 0, log
    assert figures["code"] == -3
    assert figures["raw_mv"] == pytest.approx(11.5, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(2.5, abs=0.03)


def test_offset_raw_near_zero_with_mismatched_replica(tmp_path):
    # vflip 1.2 mV lies between code 0 (0.5 mV) and code 1 (3.5 mV), and the
    # trip replica 50 mV low puts an interpolation on rs outside that
    # bracket, where it would be held at code 0 and read 0
    status, figures, log = offset_run(tmp_path, 1.2, 0, trip_v=-0.05)
    assert status == 0, log
    assert figures["code"] == 0
    assert figures["raw_mv"] == pytest.approx(0.7, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(0.7, abs=0.03)


def test_offset_raw_negative_with_mismatched_replica(tmp_path):
    # vflip -6.2 mV, held code -2 (-5.5 mV), replica 80 mV high
    status, figures, log = offset_run(tmp_path, -6.2, 0, trip_v=0.08)
    assert status == 0, log
    assert figures["code"] == -2
    assert figures["raw_mv"] == pytest.approx(6.7, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(0.7, abs=0.03)


def test_offset_worst_temperature_hot(tmp_path):
    # +20 uV/C: the flip point is 12.96 mV at 125 C and 9.66 mV at -40 C
    status, figures, log = offset_run(tmp_path, 11, 0.02)
    assert status == 0, log
    assert figures["residual_mv"] == pytest.approx(3.46, abs=0.03)


def test_offset_worst_temperature_cold(tmp_path):
    # -20 uV/C: 12.34 mV at -40 C against 9.04 mV at 125 C
    status, figures, log = offset_run(tmp_path, 11, -0.02)
    assert status == 0, log
    assert figures["residual_mv"] == pytest.approx(2.84, abs=0.03)


def test_offset_above_the_five_bit_range(tmp_path):
    # 1.5 mV steps: vflip 60 mV keeps code 39 (59 mV), past the old limit of 31
    status, figures, log = offset_run(tmp_path, 60, 0, step_mv=1.5)
    assert status == 0, log
    assert figures["code"] == 39
    assert figures["raw_mv"] == pytest.approx(59.5, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(1.0, abs=0.03)
    assert figures["step_mv"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("drift", [0.02, -0.03])
def test_offset_drift_at_code_zero(tmp_path, drift):
    # the flip point at code 0 moves by 165 degrees of drift from -40 to 125 C
    status, figures, log = offset_run(tmp_path, 11, drift)
    assert status == 0, log
    assert figures["drift_mv"] == pytest.approx(165 * drift, abs=0.05)


def test_offset_reads_and_sweeps(tmp_path):
    # seven SAR reads; the raw search needs the 32 uA window and two narrowing
    # sweeps, each residual search one window and one narrowing sweep, and
    # code 0 at -40 and 125 C what the raw search needs
    status, figures, log = offset_run(tmp_path, 11, 0)
    assert status == 0, log
    assert figures["reads"] == 7
    assert figures["sweeps"] == 18


def test_offset_beyond_range_fails(tmp_path):
    # 63 steps of 1.5 mV reach 95 mV, so a flip point at 120 mV is never
    # bracketed by the SAR, while the injection still finds the raw offset
    status, figures, log = offset_run(tmp_path, 120, 0, step_mv=1.5)
    assert status != 0
    assert figures["raw_mv"] == pytest.approx(119.5, abs=0.03)
    assert "residual_mv" not in figures
    assert "outside the trim range" in log


def test_offset_beyond_injection_fails(tmp_path):
    status, figures, log = offset_run(tmp_path, 200, 0)
    assert status != 0
    assert "raw_mv" not in figures
    assert "no flip point within 128 uA" in log


def test_offset_out_of_trim_range_when_hot_fails(tmp_path):
    # code 59 holds 89 mV at 27 C, and +0.1 mV/C moves the flip point to
    # 99.8 mV at 125 C, past code 63 (95 mV)
    status, figures, log = offset_run(tmp_path, 90, 0.1, step_mv=1.5)
    assert status != 0
    assert "residual_mv" not in figures
    assert "outside the trim range at 125 C" in log


# ---- flip thresholds ----------------------------------------------------------

def assert_flips(figures, up_mv, down_mv):
    # bisection in steps of 0.075 V at the generator below 0.6 V, 3.2 mV at
    # sp - sn
    assert up_mv <= figures["flip_up_mv"] <= up_mv + 3.3
    assert down_mv <= figures["flip_down_mv"] <= down_mv + 3.3
    assert figures["flip_resolution_mv"] == pytest.approx(3.23, abs=0.02)


@pytest.mark.parametrize("up_mv, down_mv", [(20, 10), (10, 20)])
def test_offset_flip_thresholds(tmp_path, up_mv, down_mv):
    status, figures, log = offset_run(tmp_path, 11, 0, tup_mv=up_mv, tdown_mv=down_mv)
    assert status == 0, log
    assert_flips(figures, up_mv, down_mv)


@pytest.mark.parametrize("up_mv, down_mv", [(60, 10), (10, 60)])
def test_offset_flip_threshold_above_a_third(tmp_path, up_mv, down_mv):
    # above 0.6 V the bisection steps are 0.15 V, 6.45 mV at sp - sn
    status, figures, log = offset_run(tmp_path, 11, 0, tup_mv=up_mv, tdown_mv=down_mv)
    assert status == 0, log
    assert up_mv <= figures["flip_up_mv"] <= up_mv + 6.5
    assert down_mv <= figures["flip_down_mv"] <= down_mv + 6.5
    assert figures["flip_resolution_mv"] == pytest.approx(6.45, abs=0.03)


def test_offset_flip_threshold_near_the_largest_step(tmp_path):
    # 75 mV: only trial 1's step of 1.8 V (77.4 mV) flips the latch
    status, figures, log = offset_run(tmp_path, 11, 0, tup_mv=75)
    assert status == 0, log
    assert figures["flip_up_mv"] == pytest.approx(77.4, abs=0.1)


@pytest.mark.parametrize("up_mv, down_mv, direction", [(90, 10, "up"), (10, 90, "down")])
def test_offset_never_flips_one_way(tmp_path, up_mv, down_mv, direction):
    # 90 mV is above the largest trial step (77.4 mV) and below the forcing
    # steps (103 mV); trial 5 tries 1.8 V that way and takes the other
    # direction's bisection one step further, to 0.2625 V (11.29 mV)
    status, figures, log = offset_run(tmp_path, 11, 0, tup_mv=up_mv, tdown_mv=down_mv)
    assert status == 0, log
    other = "down" if direction == "up" else "up"
    assert f"flip_{direction}_mv" not in figures
    assert figures[f"flip_{other}_mv"] == pytest.approx(11.29, abs=0.05)
    assert figures["flip_resolution_mv"] == pytest.approx(1.61, abs=0.02)
    word = "rising" if direction == "up" else "falling"
    assert f"no {word} pulse up to 1.8 V" in log


def test_offset_forcing_failure_prints_no_flip_figure(tmp_path):
    # 110 mV is above the forcing steps of 2.4 V (103 mV)
    status, figures, log = offset_run(tmp_path, 11, 0, tup_mv=110)
    assert status == 0, log
    assert "residual_mv" in figures
    assert "flip_up_mv" not in figures
    assert "flip_down_mv" not in figures
    assert "the forcing pulses did not set the latch" in log


def test_offset_short_last_step_is_settled_before_the_next_trial(tmp_path):
    # a transient cut off at 12.8 ns ends on a step of 500 ps at most, which
    # would reach the next trial's operating point, so a flat transient must
    # follow it, and the figures stay those of the clean run above; both
    # directions flip by trial 4, so trial 5 is not run
    control = control_block("offset.sp")
    assert "tran 50p 1u 0 1u" in control
    control = control.replace("tran 50p 1u 0 1u", "tran 50p 12.8n 0 500p")
    status, figures, log = offset_run(tmp_path, 11, 0, tup_mv=10, tdown_mv=20, control=control)
    assert status == 0, log
    assert log.count("so the generator is held flat") == 4
    assert_flips(figures, 10, 20)


def test_offset_short_flat_transients_fail(tmp_path):
    control = control_block("offset.sp")
    assert "tran 1n $&stop 0 1u" in control
    control = control.replace("tran 50p 1u 0 1u", "tran 50p 12.8n 0 500p")
    control = control.replace("tran 1n $&stop 0 1u", "tran 1n 12.8n 0 500p")
    status, figures, log = offset_run(tmp_path, 11, 0, control=control)
    assert status != 0
    assert "flip_up_mv" not in figures
    assert "no flat transient ended on a step of 10 ns or more" in log


# ==============================================================================
# Skew
# ==============================================================================

def skew_bits():
    text = control_block("skew.sp")
    start = text.index("compose bits values")
    lines = [text[start:].splitlines()[0]]
    for line in text[start:].splitlines()[1:]:
        if not line.startswith("+"):
            break
        lines.append(line)
    values = " ".join(lines).replace("compose bits values", "").replace("+", " ")
    return [int(value) for value in values.split()]


def skew_run(tmp_path, latency_ps, even_ps, odd_ps, stuck=False):
    bits = skew_bits()
    points = [f"0 {1.2 * bits[0]}"]
    if not stuck:
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                edge = index * 500 + latency_ps
                points.append(f"{edge}p {1.2 * bits[index - 1]} {edge + 40}p {1.2 * bits[index]}")
    ck_delay = 260 + latency_ps + even_ps - 250
    ckb_delay = 760 + latency_ps + odd_ps - 250
    sources = (f"vdq dq 0 pwl({' '.join(points)})\n"
               f"vck ck 0 pulse(0 1.2 {ck_delay}p 20p 20p 480p 1n)\n"
               f"vckb ckb 0 pulse(0 1.2 {ckb_delay}p 20p 20p 480p 1n)\n")
    circuit = (CASES / "skew_lanes.sp").read_text() + sources
    status, figures, log = run_deck(tmp_path, "skew deck on stand-in lanes", circuit, control_block("skew.sp"))
    expected = []
    for index in range(19, 48):
        if bits[index] != bits[index - 1]:
            expected.append(even_ps if index % 2 == 0 else odd_ps)
    return status, figures, log, sum(expected) / len(expected)


def test_skew_known_delays(tmp_path):
    status, figures, log, mean = skew_run(tmp_path, 600, 270, 220)
    assert status == 0, log
    assert figures["latency_ps"] == pytest.approx(600, abs=1)
    assert figures["clock_data_even_ps"] == pytest.approx(270, abs=1)
    assert figures["clock_data_odd_ps"] == pytest.approx(220, abs=1)
    assert figures["clock_data_ps"] == pytest.approx(mean, abs=1)
    assert figures["clock_data_spread_ps"] == pytest.approx(50, abs=1)


def test_skew_phases_swapped(tmp_path):
    status, figures, log, mean = skew_run(tmp_path, 850, 215, 290)
    assert status == 0, log
    assert figures["clock_data_even_ps"] == pytest.approx(215, abs=1)
    assert figures["clock_data_odd_ps"] == pytest.approx(290, abs=1)
    assert figures["clock_data_ps"] == pytest.approx(mean, abs=1)


def test_skew_stuck_data_fails(tmp_path):
    status, figures, log, _ = skew_run(tmp_path, 600, 250, 250, stuck=True)
    assert status != 0
    assert "clock_data_ps" not in figures
