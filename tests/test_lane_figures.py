# ==============================================================================
# test_lane_figures.py              lane figures on waveforms with known answers
# ==============================================================================

import math
import types
from pathlib import Path

import numpy as np
import pytest

from myscoil import lane, netlist, plan, spice, stimulus

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
NS = 1e-9
STEP = 5e-12
WORD_RISE = 1.3 * NS           # ck250_rx phase within its period
SETUP = 50e-12
HOLD = 30e-12


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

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


def first_index(edge_time):
    return int(round((edge_time - plan.SEND_START) / plan.UI - plan.LATENCY_UI))


def table_for(stream, shift=0, flip_bit=None, data_shift=0.0, ckb_shift=0.0):
    """Words read from stream at the stated latency plus shift bits."""
    stop = plan.run_stop()
    time = np.arange(0, stop, STEP)
    table = {"time": time}
    table["v(rel)"] = steps(time, [plan.REL_FALL], [1, 0])

    # words: ck250_rx rises at WORD_RISE + 4k ns, each word changes 0.5 ns after it
    table["v(ck250_rx)"] = square(time, 4 * NS, WORD_RISE)
    rises = WORD_RISE + 4 * NS * np.arange(int(stop / (4 * NS)))
    received = np.zeros((rises.size, 8), dtype=int)
    for word, rise in enumerate(rises):
        start = first_index(rise) + shift
        if start >= 0:
            received[word] = stream[start:start + 8]
    if flip_bit is not None:
        word = int(np.searchsorted(rises, plan.COMPARE_FROM)) + flip_bit // 8
        received[word, flip_bit % 8] ^= 1
    loaded = np.vstack([np.zeros((1, 8), dtype=int), received])
    for bit in range(8):
        table[f"v(q{bit})"] = steps(time, rises + 0.5 * NS, loaded[:, bit])

    # data at the flops changes every 0.5 ns from 0.25 ns; clocks rise mid-eye
    transitions = 0.25 * NS + 0.5 * NS * np.arange(int(stop / (0.5 * NS)) - 1) + data_shift
    toggles = np.arange(len(transitions) + 1) % 2
    table["v(xlane.dq)"] = steps(time, transitions, toggles)
    table["v(xlane.dqb)"] = steps(time, transitions, 1 - toggles)
    table["v(xlane.ck)"] = square(time, 1 * NS, 0.49 * NS) * (time > plan.CLKEN_RISE)
    table["v(xlane.ckb)"] = square(time, 1 * NS, 0.99 * NS + ckb_shift) * (time > plan.CLKEN_RISE)

    # supplies as delivered by ngspice sources (negative when delivering)
    for name, amps in (("txd", 1e-3), ("rxd", 2e-3), ("txc", 1.6e-3), ("rxc", 1.6e-3)):
        table[f"i(v{name})"] = np.full_like(time, -amps)
    return table


@pytest.fixture
def sent():
    generator = np.random.default_rng(7)
    return generator.integers(0, 2, 8 * plan.words_needed())


def figures_of(table, sent):
    return lane.lane_figures(table, sent, SETUP, HOLD, VDD)


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

def test_clean_lane_has_no_error_and_known_figures(sent):
    figures = figures_of(table_for(sent), sent)
    assert figures["errors"] == 0
    assert figures["bits"] == 8 * plan.COMPARED_WORDS
    assert figures["bits"] >= 254
    assert figures["latency_offset_bits"] == 0
    assert figures["cal_ck_edges"] == 0
    # ramps of 20 ps cross mid-supply 10 ps after they start
    assert figures["setup_margin_ps"] == pytest.approx(240 - 50, abs=2)
    assert figures["hold_margin_ps"] == pytest.approx(260 - 30, abs=2)
    # 3.6 mW of data lane and 3.84 mW / 16 of clock path over 0.5 ns a bit
    assert figures["energy_pj"] == pytest.approx(1.8 + 0.12, rel=1e-3)


def test_one_wrong_bit_is_counted(sent):
    figures = figures_of(table_for(sent, flip_bit=8 * 20 + 3), sent)
    assert figures["errors"] == 1


def test_even_offset_within_a_word_is_found(sent):
    figures = figures_of(table_for(sent, shift=4), sent)
    assert figures["errors"] == 0
    assert figures["latency_offset_bits"] == 4


@pytest.mark.parametrize("shift", [-7, 7])
def test_every_offset_within_a_word_is_found(sent, shift):
    figures = figures_of(table_for(sent, shift=shift), sent)
    assert figures["errors"] == 0
    assert figures["latency_offset_bits"] == shift


@pytest.mark.parametrize("shift", [8, -8, 16])
def test_data_a_word_away_counts_as_errors(sent, shift):
    figures = figures_of(table_for(sent, shift=shift), sent)
    assert figures["errors"] > figures["bits"] // 4


def test_words_out_of_des8_order_count_as_errors(sent):
    table = table_for(sent)
    for even, odd in ((0, 1), (2, 3), (4, 5), (6, 7)):
        table[f"v(q{even})"], table[f"v(q{odd})"] = table[f"v(q{odd})"], table[f"v(q{even})"]
    figures = figures_of(table, sent)
    # an offset of one bit still matches half of the pairs
    assert figures["errors"] > figures["bits"] // 8


def test_aggressor_bits_count_as_errors(sent, tmp_path):
    data, aggressor = stimulus.words_from_rtl(plan.words_needed(), tmp_path)
    data_bits, aggressor_bits = (stimulus.bits_of(words) for words in (data, aggressor))
    clean = figures_of(table_for(data_bits), data_bits)
    copied = figures_of(table_for(aggressor_bits), data_bits)
    assert clean["errors"] == 0
    assert copied["errors"] > copied["bits"] // 4


def test_compare_words_picks_the_fewest_errors_in_either_order():
    sent = np.random.default_rng(3).integers(0, 2, 400)
    times = plan.SEND_START + (plan.LATENCY_UI + 16 + 8 * np.arange(10)) * plan.UI
    start = first_index(times[0])
    for good in (2, -2):
        words = sent[start + good:start + good + 80].reshape(10, 8).copy()
        # one bit wrong at the right offset, still the best
        words[5, 5] ^= 1
        errors, compared, offset = lane.compare_words(sent, times, words)
        assert (errors, compared, offset) == (1, 80, good)


def test_compare_words_rejects_a_lost_word_clock():
    sent = np.zeros(400, dtype=int)
    times = plan.SEND_START + (plan.LATENCY_UI + 16 + 8 * np.arange(10)) * plan.UI
    times[6:] += 2 * NS
    with pytest.raises(RuntimeError):
        lane.compare_words(sent, times, np.zeros((10, 8), dtype=int))


def test_compare_words_rejects_a_short_stream():
    times = plan.SEND_START + (plan.LATENCY_UI + 16 + 8 * np.arange(10)) * plan.UI
    with pytest.raises(ValueError):
        lane.compare_words(np.zeros(60, dtype=int), times, np.zeros((10, 8), dtype=int))


# ------------------------------------------------------------------------------
# Margins and the calibration check
# ------------------------------------------------------------------------------

def test_late_data_moves_margin_from_setup_to_hold(sent):
    early = figures_of(table_for(sent, data_shift=-60e-12), sent)
    late = figures_of(table_for(sent, data_shift=+60e-12), sent)
    assert early["setup_margin_ps"] == pytest.approx(250, abs=2)
    assert early["hold_margin_ps"] == pytest.approx(170, abs=2)
    assert late["setup_margin_ps"] == pytest.approx(130, abs=2)
    assert late["hold_margin_ps"] == pytest.approx(290, abs=2)


@pytest.mark.parametrize("ckb_shift, setup, hold", [(+80e-12, 190, 150), (-80e-12, 110, 230)])
def test_worst_margin_comes_from_either_flop(sent, ckb_shift, setup, hold):
    figures = figures_of(table_for(sent, ckb_shift=ckb_shift), sent)
    assert figures["setup_margin_ps"] == pytest.approx(setup, abs=2)
    assert figures["hold_margin_ps"] == pytest.approx(hold, abs=2)


@pytest.mark.parametrize("ckb_shift", [+80e-12, -80e-12])
def test_crossing_spread_between_the_two_flops(sent, ckb_shift):
    # the even bits see ck 240 ps after their crossing, the odd ones ckb 80 ps
    # later or earlier
    figures = figures_of(table_for(sent, ckb_shift=ckb_shift), sent)
    assert figures["crossing_spread_ps"] == pytest.approx(80, abs=1)


def test_crossing_spread_of_one_late_bit_at_both_pins(sent):
    table = table_for(sent)
    time = table["time"]
    transitions = 0.25 * NS + 0.5 * NS * np.arange(int(plan.run_stop() / (0.5 * NS)) - 1)
    toggles = np.arange(len(transitions) + 1) % 2
    late = int(np.searchsorted(transitions, 60 * NS))
    transitions[late] += 45e-12
    table["v(xlane.dq)"] = steps(time, transitions, toggles)
    table["v(xlane.dqb)"] = steps(time, transitions, 1 - toggles)
    figures = figures_of(table, sent)
    assert figures["crossing_spread_ps"] == pytest.approx(45, abs=1)
    assert figures_of(table_for(sent), sent)["crossing_spread_ps"] == pytest.approx(0, abs=1)


def test_clock_edge_while_released_is_counted(sent):
    table = table_for(sent)
    time = table["time"]
    table["v(xlane.ckb)"] = table["v(xlane.ckb)"] + steps(time, [2 * NS, 2.5 * NS], [0, 1, 0])
    assert figures_of(table, sent)["cal_ck_edges"] == 1


def test_missing_waveform_fails(sent):
    table = table_for(sent)
    del table["v(q5)"]
    with pytest.raises(KeyError):
        figures_of(table, sent)


def test_dead_word_clock_fails(sent):
    table = table_for(sent)
    table["v(ck250_rx)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        figures_of(table, sent)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_lane_ports_follow_the_netlist():
    text = ".subckt lane a b\n+ rst vss\nr1 a b 1\n.ends lane\n"
    assert netlist.lane_ports(text) == ["a", "b", "rst", "vss"]
    with pytest.raises(ValueError):
        netlist.lane_ports("* nothing here\n")


# sgn, then c0 (the half unit, magnitude bit 0) to c5
@pytest.mark.parametrize("code, levels", [(0, [0, 0, 0, 0, 0, 0, 0]), (1, [0, 1, 0, 0, 0, 0, 0]),
                                          (-1, [1, 1, 0, 0, 0, 0, 0]),
                                          (40, [0, 0, 0, 0, 1, 0, 1]),
                                          (-40, [1, 0, 0, 0, 1, 0, 1]),
                                          (5, [0, 1, 0, 1, 0, 0, 0]),
                                          (-17, [1, 1, 0, 0, 0, 1, 0]),
                                          (32, [0, 0, 0, 0, 0, 0, 1]),
                                          (63, [0, 1, 1, 1, 1, 1, 1])])
def test_code_levels_are_sign_and_magnitude(code, levels):
    assert plan.CODE_BITS == ["sgn", "c0", "c1", "c2", "c3", "c4", "c5"]
    assert plan.code_levels(code, VDD) == [VDD * level for level in levels]


@pytest.mark.parametrize("code", [64, -64, 1.5, True])
def test_code_levels_reject_bad_codes(code):
    with pytest.raises(ValueError):
        plan.code_levels(code, VDD)


def test_netlist_starts_in_the_calibration_state(tmp_path):
    corner = plan.Corner(tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path, VDD)
    words = np.zeros(plan.words_needed(), dtype=int)
    bits = np.zeros(plan.aggressor_bits_needed(), dtype=int)
    text = netlist.lane_netlist(corner, words, bits, False, (-3, 2))
    assert ".control" not in text and ".end\n" not in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vk_")}
    assert lines["vk_rel"].startswith(f"vk_rel k_rel 0 pwl(0 {VDD:g} ")
    assert lines["vk_en"].startswith("vk_en k_en 0 pwl(0 0 ")
    assert lines["vk_clken"].startswith("vk_clken k_clken 0 pwl(0 0 ")
    assert lines["vk_sgn_d"].endswith(f"dc {VDD:g}") and lines["vk_c0_d"].endswith(f"dc {VDD:g}")
    assert lines["vk_sgn_c"].endswith("dc 0") and lines["vk_c1_c"].endswith(f"dc {VDD:g}")
    text = netlist.lane_netlist(corner, words, bits, False, (-40, 33))
    high = {line.split()[0] for line in text.splitlines()
            if line.startswith("vk_") and line.endswith(f"dc {VDD:g}")}
    assert high == {"vk_sgn_d", "vk_c5_d", "vk_c3_d", "vk_c5_c", "vk_c0_c"}
    with pytest.raises(ValueError):
        netlist.lane_netlist(corner, words[:-1], bits, False, (0, 0))


def test_bench_phases_are_smooth_sources_at_their_pwl_times(tmp_path):
    # a breakpoint at every corner of a PWL clock holds the step down
    corner = plan.Corner(tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path, VDD)
    words = np.zeros(plan.words_needed(), dtype=int)
    bits = np.zeros(plan.aggressor_bits_needed(), dtype=int)
    text = netlist.lane_netlist(corner, words, bits, False, (0, 0))
    for name, (period, first, delay) in plan.PHASES.items():
        line = next(line for line in text.splitlines() if line.startswith(f"bs_{name} "))
        assert "pwl" not in line
        middle = first + delay + plan.CLOCK_EDGE / 2
        assert f"*(time-{middle:.12g})" in line, line
    assert not any(line.startswith("vs_ck") for line in text.splitlines())


def test_words_and_aggressor_are_tanh_sources_at_their_pwl_times(tmp_path, tanh_terms):
    # a breakpoint at every corner of a PWL word bit or aggressor bit holds the step down
    corner = plan.Corner(tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path, VDD)
    words = np.zeros(plan.words_needed(), dtype=int)
    words[1:3] = 0x04
    words[4] = 0x04
    bits = np.zeros(plan.aggressor_bits_needed(), dtype=int)
    bits[3:5] = 1
    text = netlist.lane_netlist(corner, words, bits, False, (0, 0))
    assert not any(line.startswith(("vs_d", "vs_agg")) for line in text.splitlines())

    # bit 2 rises with words 1 and 4 and falls with words 3 and 5
    edges = [plan.WORD_START + index * plan.WORD_PERIOD + plan.DATA_EDGE / 2 for index in (1, 3, 4, 5)]
    expected = [(VDD / 2, edges[0]), (-VDD / 2, edges[1]), (VDD / 2, edges[2]), (-VDD / 2, edges[3])]
    np.testing.assert_allclose(tanh_terms(text, "bs_d2"), expected, rtol=1e-9)
    assert tanh_terms(text, "bs_d3") == []
    start = 1e-9 + plan.AGGRESSOR_DELAY + plan.DATA_EDGE / 2
    expected = [(VDD / 2, start + 3 * plan.UI), (-VDD / 2, start + 5 * plan.UI)]
    np.testing.assert_allclose(tanh_terms(text, "bs_agg"), expected, rtol=1e-9)


def test_lane_deck_runs_to_the_end_with_its_step_control_and_counts(tmp_path):
    corner = plan.Corner(tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path, VDD)
    words = np.zeros(plan.words_needed(), dtype=int)
    bits = np.zeros(plan.aggressor_bits_needed(), dtype=int)
    lines = netlist.lane_deck(corner, words, bits, False, (0, 0)).splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    tran = [line for line in control if line.startswith("tran ")]
    assert tran == [f"tran 2p {plan.run_stop():.4g} 0 2e-11"]
    # the option must come before the transient that it sets
    assert control.index("option trtol=14") < control.index(tran[0])
    assert control.index("rusage all") > control.index(tran[0])
    assert lines[-1] == ".end"


def test_lane_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        plan.corner_from_environment()


@pytest.mark.parametrize("name, value", [("v(xlane.dq)", -56.7), ("v(q3)", 2.0), ("i(vtxd)", -21.8)])
def test_false_operating_point_fails(sent, name, value):
    table = table_for(sent)
    table[name] = table[name].copy()
    table[name][10] = value
    with pytest.raises(RuntimeError):
        figures_of(table, sent)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

class FakeResult:
    parameters = types.SimpleNamespace(setup_ps=40.0, hold_ps=35.0, clk_q_ps=230.0)
    codes = (5,) + (0,) * 15 + (-7,)
    train_us = 31.5
    timing_margin_ui = 0.31
    setup_margin_ps = 150.0
    hold_margin_ps = 190.0
    clocked = False


@pytest.fixture
def command(monkeypatch, tmp_path):
    from myscoil import model
    calls = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def fake_run(corner, rflop=None, long_bits=None):
        calls["rflop"] = rflop
        return FakeResult()

    def fake_lane(corner, half, setup, hold, codes):
        calls.update(half=half, setup=setup, hold=hold, codes=codes)
        return {"code_data": codes[0], "code_clock": codes[1], "errors": 0, "bits": 256,
                "cal_ck_edges": 0, "setup_margin_ps": 120.0, "hold_margin_ps": 200.0}

    monkeypatch.setattr(model, "run", fake_run)
    monkeypatch.setattr(model, "draw_bathtub", lambda result, path: calls.update(bathtub=path))
    monkeypatch.setattr(lane, "transistor_lane", fake_lane)
    return calls


def printed(capsys):
    return spice.figures(capsys.readouterr().out)


def test_lane_command_runs_the_trained_codes(command, capsys):
    assert lane.main(["lane", "--half"]) == 0
    found = printed(capsys)
    assert command["codes"] == (5, -7) and command["half"] is True
    assert command["rflop"] is None
    assert found["rflop_setup_ps"] == 40.0 and found["rflop_hold_ps"] == 35.0
    assert command["setup"] == pytest.approx(40e-12) and command["hold"] == pytest.approx(35e-12)
    assert found["code_data"] == 5 and found["code_clock"] == -7
    assert found["train_us"] == 31.5 and found["errors"] == 0
    # the transistors' worse side is setup: |150 - 120| / 120
    assert found["model_error_pct"] == pytest.approx(25.0)


class UnclockedResult(FakeResult):
    codes = (31,) * 17
    train_us = 60.0
    timing_margin_ui = setup_margin_ps = hold_margin_ps = math.nan


def test_model_without_a_sampling_clock_still_prints_its_training_time(command, monkeypatch,
                                                                       capsys):
    from myscoil import model
    monkeypatch.setattr(model, "run", lambda corner, rflop=None, long_bits=None: UnclockedResult())
    assert lane.main(["model"]) == 0
    out = capsys.readouterr().out
    assert spice.figures(out)["train_us"] == 60.0
    assert "timing_margin_ui = nan" in out
    with pytest.raises(RuntimeError, match="no sampling margin"):
        lane.main(["lane"])
    assert "codes" not in command


def test_model_command_stops_before_the_transistor_lane(command, capsys):
    assert lane.main(["model"]) == 0
    found = printed(capsys)
    assert "codes" not in command
    assert command["bathtub"].name == "bathtub.png"
    assert found["train_us"] == 31.5 and found["timing_margin_ui"] == 0.31
    assert "errors" not in found
