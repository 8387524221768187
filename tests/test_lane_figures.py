# ==============================================================================
# test_lane_figures.py              lane figures on waveforms with known answers
# ==============================================================================

import numpy as np
import pytest

from myscoil import lane

VDD = 1.2
NS = 1e-9
STEP = 5e-12
STOP = 200 * NS
LATENCY = 16


def square(time, period, first_rise, edge=20e-12):
    """A clock of the given period as a trapezoid, low before its first rise."""
    phase = np.mod(time - first_rise, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    level = np.where(phase < period / 2, rising, 1 - falling)
    return VDD * np.where(time < first_rise, 0.0, level)


def steps(time, change_times, values, edge=20e-12):
    """A waveform that ramps to values[k] starting at change_times[k]."""
    wave = np.full_like(time, VDD * values[0], dtype=float)
    for moment, before, after in zip(change_times, values[:-1], values[1:]):
        ramp = np.clip((time - moment) / edge, 0, 1)
        wave += VDD * (after - before) * ramp
    return wave


def table_for(sent, flip_bit=None, data_shift=0.0):
    time = np.arange(0, STOP, STEP)
    table = {"time": time}

    # words: ck250_rx rises at 1 + 4k ns, word k changes 0.5 ns after it
    word_count = int(STOP / (4 * NS))
    table["v(ck250_rx)"] = square(time, 4 * NS, 1 * NS)
    received = np.zeros((word_count, 8), dtype=int)
    for word in range(word_count):
        for bit in range(8):
            index = 8 * word + bit - LATENCY
            received[word, bit] = sent[index] if 0 <= index < len(sent) else 0
    if flip_bit is not None:
        received[flip_bit // 8, flip_bit % 8] ^= 1
    changes = 1.5 * NS + 4 * NS * np.arange(word_count - 1)
    for bit in range(8):
        table[f"v(q{bit})"] = steps(time, changes, received[:, bit])

    # data at the flops changes every 0.5 ns from 0.25 ns; clocks rise mid-eye
    transitions = 0.25 * NS + 0.5 * NS * np.arange(int(STOP / (0.5 * NS)) - 1) + data_shift
    toggles = np.arange(len(transitions) + 1) % 2
    table["v(xlane.dq)"] = steps(time, transitions, toggles)
    table["v(xlane.dqb)"] = steps(time, transitions, 1 - toggles)
    table["v(xlane.ck)"] = square(time, 1 * NS, 0.5 * NS)
    table["v(xlane.ckb)"] = square(time, 1 * NS, 1.0 * NS)

    # supplies as delivered by ngspice sources (negative when delivering)
    for name, amps in (("txd", 1e-3), ("rxd", 2e-3), ("txc", 1.6e-3), ("rxc", 1.6e-3)):
        table[f"i(v{name})"] = np.full_like(time, -amps)
    return table


@pytest.fixture
def sent():
    generator = np.random.default_rng(7)
    return generator.integers(0, 2, 8 * 60)


def test_clean_lane_has_no_error_and_known_figures(sent):
    figures = lane.lane_figures(table_for(sent), sent, 50e-12, 30e-12, VDD)
    assert figures["errors"] == 0
    assert figures["bits"] >= 8 * 20
    # the first word read is the one after the first ck250_rx edge past start-up
    first_edge = int(np.floor((lane.SETTLE - 1 * NS) / (4 * NS))) + 1
    assert figures["stream_offset"] == 8 * (first_edge + 1) - LATENCY
    assert figures["odd_first"] == 0 and figures["rotation"] == 0
    # ramps of 20 ps cross mid-supply 10 ps after they start
    assert figures["setup_margin_ps"] == pytest.approx(250 - 50, abs=2)
    assert figures["hold_margin_ps"] == pytest.approx(250 - 30, abs=2)
    # 3.6 mW of data lane and 3.84 mW / 16 of clock path over 0.5 ns a bit
    assert figures["energy_pj"] == pytest.approx(1.8 + 0.12, rel=1e-3)


def test_one_wrong_bit_is_counted(sent):
    figures = lane.lane_figures(table_for(sent, flip_bit=8 * 30 + 3), sent, 50e-12, 30e-12, VDD)
    assert figures["errors"] == 1


def test_late_data_moves_margin_from_setup_to_hold(sent):
    early = lane.lane_figures(table_for(sent, data_shift=-60e-12), sent, 50e-12, 30e-12, VDD)
    late = lane.lane_figures(table_for(sent, data_shift=+60e-12), sent, 50e-12, 30e-12, VDD)
    assert early["setup_margin_ps"] == pytest.approx(260, abs=2)
    assert early["hold_margin_ps"] == pytest.approx(160, abs=2)
    assert late["setup_margin_ps"] == pytest.approx(140, abs=2)
    assert late["hold_margin_ps"] == pytest.approx(280, abs=2)


def test_missing_waveform_fails(sent):
    table = table_for(sent)
    del table["v(q5)"]
    with pytest.raises(KeyError):
        lane.lane_figures(table, sent, 50e-12, 30e-12, VDD)


def test_dead_word_clock_fails(sent):
    table = table_for(sent)
    table["v(ck250_rx)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        lane.lane_figures(table, sent, 50e-12, 30e-12, VDD)


def test_lane_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        lane.corner_from_environment()


def test_odd_stream_first_is_found(sent):
    table = table_for(sent)
    for even, odd in ((0, 1), (2, 3), (4, 5), (6, 7)):
        table[f"v(q{even})"], table[f"v(q{odd})"] = table[f"v(q{odd})"], table[f"v(q{even})"]
    figures = lane.lane_figures(table, sent, 50e-12, 30e-12, VDD)
    assert figures["errors"] == 0
    assert figures["odd_first"] == 1
