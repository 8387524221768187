# ==============================================================================
# test_link.py                         tests of the link equations and analog side
# ==============================================================================

import dataclasses
import json
import math
import pickle
import types

import numpy as np
import pytest

from myscoil import link, model

STEP = 2.0
WIDTH = 60            # samples of the rectangular pulse, 120 ps
PEAK_MV = 60.0
DAC_STEP_MV = 1.5
CODES = np.arange(-63, 64)


def linear_dac(step_mv=DAC_STEP_MV, zero_mv=0.0):
    """sp - sn at codes -63..63 of a DAC with equal steps."""
    return tuple(zero_mv + step_mv * CODES)


def shrinking_dac():
    """A DAC whose step falls from 1.6 mV at code 0 to 0.97 mV at the ends, as the loads' 1/gm does.

    sp - sn is 1.6 c - 0.005 c |c| mV, so code 10 reaches 15.5 mV (6.3 linear
    steps of 2.45 mV) and code 63 reaches 80.955 mV.
    """
    return tuple(2.0 + 1.6 * CODES - 0.005 * CODES * np.abs(CODES))


def rectangular_impulse(peak_mv=PEAK_MV, current_ma=2.0):
    """Impulse whose response to the full-drive current step is a flat pulse.

    A step of 2 x current_ma through +c at 0 and -c at WIDTH samples gives a
    pulse of 2 current_ma c STEP over WIDTH samples.
    """
    impulse = np.zeros(400)
    height = peak_mv / (2 * current_ma * STEP)
    impulse[0] = height
    impulse[WIDTH] = -height
    return impulse


def parameters(**changes):
    values = dict(
        ui_ps=500.0, drive_current_ma=2.0, drive_edge_ps=1.6, drive_delay_ps=20.0,
        response_step_ps=STEP, impulse_start_ps=0.0,
        coupler_impulse_ohm_per_ps=tuple(rectangular_impulse()),
        aggressor_v_per_v=-0.05, sense_gain_v_per_v=1.0, chain_time_constant_ps=1e-3,
        threshold_rise_mv=20.0,
        threshold_fall_mv=20.0, overdrive_mv=(1.0, 40.0, 100.0),
        delay_rise_ps=(400.0, 300.0, 250.0), delay_fall_ps=(400.0, 300.0, 250.0),
        replica_rise_ps=100.0, replica_fall_ps=100.0, clktree_ck_ps=100.0,
        clktree_ckb_ps=100.0, launch_skew_ps=250.0, setup_ps=40.0, hold_ps=30.0,
        clk_q_ps=200.0, dac_mv=linear_dac(), offset_mv=0.0, noise_mv_rms=0.5,
        tx_launch_ps=(0.0, 0.0, 0.0, 0.0), recovery_rise_ps=0.0, recovery_fall_ps=0.0,
        recovery_tau_ps=100.0, clock_residual_mv=0.0, clock_ck_ps=0.0, clock_ckb_ps=0.0)
    values.update(changes)
    if "clock_ck_ps" in changes:
        return link.Parameters(**values)
    # the clock path as launch skew, latch delay on the 1 GHz pattern and clock tree
    draft = link.Parameters(**values)
    highs, lows = link.window_extremes(draft, np.tile([0, 1], 16), 1.0)
    over_rise = highs[-1] - values["clock_residual_mv"] - values["threshold_rise_mv"]
    over_fall = -lows[-2] + values["clock_residual_mv"] - values["threshold_fall_mv"]
    values["clock_ck_ps"] = values["launch_skew_ps"] + values["clktree_ck_ps"] + \
        link.latch_delay_ps(draft, over_rise, True)
    values["clock_ckb_ps"] = values["launch_skew_ps"] + values["clktree_ckb_ps"] + \
        link.latch_delay_ps(draft, over_fall, False)
    return link.Parameters(**values)


# ------------------------------------------------------------------------------
# Parameter record
# ------------------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    record = parameters()
    path = tmp_path / "record.json"
    link.save_parameters(record, path, "test")
    assert link.load_parameters(path) == record


@pytest.mark.parametrize("name", ["noise_mv_rms", "coupler_impulse_ohm_per_ps"])
def test_record_missing_field_raises(tmp_path, name):
    values = parameters().to_dict()
    del values[name]
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"generated_by": "test", "parameters": values}))
    with pytest.raises(ValueError, match=name):
        link.load_parameters(path)


def test_record_garbled_or_missing_raises(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"generated_by": "test", "parameters": {"ui_ps": 5')
    with pytest.raises(ValueError):
        link.load_parameters(path)
    with pytest.raises(FileNotFoundError):
        link.load_parameters(tmp_path / "absent.json")
    path.write_text(json.dumps({"parameters": parameters().to_dict()}))
    with pytest.raises(ValueError, match="generated_by"):
        link.load_parameters(path)


@pytest.mark.parametrize("name, value", [("setup_ps", float("nan")),
                                         ("dac_mv", (0.0,) * 127),
                                         ("threshold_rise_mv", "20"),
                                         ("overdrive_mv", (40.0, 1.0, 100.0)),
                                         ("delay_rise_ps", (1.0, 2.0))])
def test_record_rejects_bad_values(name, value):
    with pytest.raises(ValueError):
        parameters(**{name: value})


# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

def test_dac_of_known_steps():
    table = shrinking_dac()
    assert link.full_scale_mv(table) == (pytest.approx(-80.955), pytest.approx(80.955))
    assert link.residual_offset_mv(16.0, 10, table) == pytest.approx(0.5)
    assert link.residual_offset_mv(16.0, -10, table) == pytest.approx(31.5)
    assert link.residual_offset_mv(-16.0, 0, table) == pytest.approx(-16.0)
    record = parameters(dac_mv=table)
    assert record.trim_range_mv == pytest.approx(80.955)
    assert "dac_step_mv" not in record.to_dict() and "trim_range_mv" not in record.to_dict()


@pytest.mark.parametrize("scale, reach", [((1.2, 1.0), 63.0), ((1.0, 1.2), 63.0)])
def test_dac_full_scale_and_range_in_both_orders(scale, reach):
    down, up = scale
    table = np.where(CODES < 0, down, up) * CODES + 4.0
    assert link.full_scale_mv(table) == (pytest.approx(-63.0 * down), pytest.approx(63.0 * up))
    assert link.trim_range_mv(table) == pytest.approx(reach)
    falling = -table
    assert link.full_scale_mv(falling) == (pytest.approx(63.0 * down), pytest.approx(-63.0 * up))
    assert link.trim_range_mv(falling) == pytest.approx(reach)


def test_falling_dac_turns_the_residual_around():
    table = linear_dac(-DAC_STEP_MV)
    assert link.residual_offset_mv(10.0, 4, table) == pytest.approx(16.0)
    assert link.residual_offset_mv(10.0, -4, table) == pytest.approx(4.0)


def bad_tables():
    rising = np.array(linear_dac())
    reversed_step = rising.copy()
    reversed_step[100] = reversed_step[98]
    flat_step = rising.copy()
    flat_step[40] = flat_step[41]
    with_nan, with_inf = rising.copy(), rising.copy()
    with_nan[5], with_inf[120] = np.nan, np.inf
    return {"short": rising[:-1], "long": np.append(rising, 96.0), "empty": [],
            "rows": rising[None], "nan": with_nan, "inf": with_inf, "text": ["1.0"] * 126 + ["x"],
            "none": None, "reversed step": reversed_step, "flat step": flat_step,
            "flat": np.zeros(127), "sign ignored": DAC_STEP_MV * np.abs(CODES),
            "one side": np.where(CODES < 0, 0.0, rising)}


@pytest.mark.parametrize("name", sorted(bad_tables()))
def test_garbled_short_or_broken_dac_is_refused(name):
    table = bad_tables()[name]
    for check in (link.dac_table, link.full_scale_mv, link.trim_range_mv,
                  lambda values: link.residual_offset_mv(1.0, 0, values),
                  lambda values: parameters(dac_mv=values)):
        with pytest.raises(ValueError):
            check(table)


def test_dac_refuses_codes_outside_the_range():
    for code in (64, -64, 1.0, True):
        with pytest.raises(ValueError):
            link.residual_offset_mv(0.0, code, linear_dac())


# ------------------------------------------------------------------------------
# Pulse and decision
# ------------------------------------------------------------------------------

def test_pulse_of_known_height_and_width():
    pulse = link.edge_response(parameters())
    assert pulse.max() == pytest.approx(PEAK_MV, rel=1e-9)
    assert np.count_nonzero(pulse > PEAK_MV / 2) == pytest.approx(WIDTH, abs=1)


@pytest.mark.parametrize("start", [-40.0, 40.0])
def test_impulse_start_moves_the_pulse(start):
    base = link.edge_response(parameters(drive_delay_ps=100.0))
    moved = link.edge_response(parameters(drive_delay_ps=100.0, impulse_start_ps=start))
    shift = int(start / STEP)
    assert np.argmax(moved) - np.argmax(base) == shift
    assert moved.max() == pytest.approx(base.max())


def test_impulse_before_the_launch_raises():
    with pytest.raises(ValueError):
        link.edge_response(parameters(impulse_start_ps=-200.0))


def test_chain_pole_smooths_the_decision_pulse():
    # 120 ps through a 60 ps pole reaches 1 - exp(-2) of the height
    record = parameters(chain_time_constant_ps=60.0)
    assert link.decision_response(record).max() == pytest.approx(PEAK_MV * (1 - np.exp(-2.0)),
                                                                 rel=0.02)
    assert link.edge_response(record).max() == pytest.approx(PEAK_MV)
    highs, _ = link.window_extremes(record, np.array([0, 1]), 1.0)
    assert highs[1] == pytest.approx(link.decision_response(record).max(), abs=0.05)


def test_low_pass_step_and_bad_input():
    output = link.low_pass(np.ones(101), 1.0, 20.0)
    assert output[20] == pytest.approx(1 - np.exp(-21 / 20.0), rel=1e-9)
    with pytest.raises(ValueError):
        link.low_pass(np.ones(3), 1.0, 0.0)


def test_half_drive_halves_the_pulse():
    bits = np.array([0, 1, 0, 1, 1, 0])
    full = link.window_extremes(parameters(), bits, 1.0)
    half = link.window_extremes(parameters(), bits, 0.5)
    np.testing.assert_allclose(half[0], full[0] / 2)
    np.testing.assert_allclose(half[1], full[1] / 2)


def test_rising_bit_gives_positive_pulse_and_falling_negative():
    highs, lows = link.window_extremes(parameters(), np.array([0, 1, 1, 0]), 1.0)
    assert highs[1] == pytest.approx(PEAK_MV)
    assert lows[3] == pytest.approx(-PEAK_MV)
    assert highs[2] == pytest.approx(0.0) and lows[2] == pytest.approx(0.0)


def test_known_decision_delay_and_margins():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    result = link.simulate(parameters(), bits, first_on_ck=True)
    assert result.errors == 0
    np.testing.assert_array_equal(result.received, bits)

    # overdrive 40 mV gives 300 ps, plus 100 ps of replica
    launches = np.arange(bits.size) * 500.0
    flipped = np.isfinite(result.crossing_ps)
    np.testing.assert_allclose(result.crossing_ps[flipped], launches[flipped] + 400.0)

    # ck and ckb: skew 250, latch 300 at 40 mV of overdrive, tree 100
    ck, ckb = link.clock_offsets_ps(parameters())
    assert ck == pytest.approx(ckb)
    assert result.setup_margin_ps == pytest.approx(ck - 40.0 - 400.0)
    assert result.hold_margin_ps == pytest.approx(400.0 + 500.0 - ck - 30.0)


def test_swapped_sign_is_caught():
    swapped = parameters(coupler_impulse_ohm_per_ps=tuple(-rectangular_impulse()))
    bits = np.tile([0, 1, 1, 0], 8)
    assert link.simulate(parameters(), bits).errors == 0
    with pytest.raises(link.ClockStopped):
        link.simulate(swapped, bits)
    side = link.AnalogSide(swapped, np.zeros(17))
    assert not side.clock_runs(0)


def test_residual_offset_beyond_the_pulse_stops_the_latch():
    bits = np.tile([0, 1], 8)
    assert link.simulate(parameters(), bits, residual_mv=35.0).errors == 0
    assert link.simulate(parameters(), bits, residual_mv=45.0).errors > 0
    assert link.simulate(parameters(), bits, residual_mv=-45.0).errors > 0


def test_late_crossing_violates_setup():
    slow = parameters(delay_rise_ps=(900.0, 800.0, 700.0))
    bits = np.tile([0, 1], 8)
    result = link.simulate(slow, bits)
    assert result.setup_margin_ps < 0
    assert result.errors > 0


@pytest.mark.parametrize("rise, fall", [(300.0, 340.0), (340.0, 300.0)])
def test_worst_setup_is_the_slower_edge_in_both_orders(rise, fall):
    record = parameters(delay_rise_ps=(rise,) * 3, delay_fall_ps=(fall,) * 3)
    result = link.simulate(record, np.tile([0, 1, 1, 0], 6))
    ck, ckb = link.clock_offsets_ps(record)
    slowest = max(rise, fall) + 100.0
    assert result.setup_margin_ps == pytest.approx(min(ck, ckb) - 40.0 - slowest)


def test_clock_stops_when_its_residual_exceeds_the_pulse():
    with pytest.raises(link.ClockStopped):
        link.clock_offsets_ps(parameters(), 45.0)


# ------------------------------------------------------------------------------
# Analog side
# ------------------------------------------------------------------------------

def test_sign_follows_the_code():
    offsets = np.zeros(17)
    offsets[3] = 10.0
    offsets[16] = -10.0
    side = link.AnalogSide(parameters(), offsets)
    assert side.sign(3, 6) == 0 and side.sign(3, 7) == 1 and side.sign(3, -63) == 0
    assert side.sign(16, -6) == 1 and side.sign(16, -7) == 0
    assert side.sign(0, 0) == 0 and side.sign(0, 1) == 1


def test_sign_follows_the_table_not_a_mean_step():
    # 15.5 mV is reached at code 10 of the shrinking DAC, where a mean step of
    # 1.285 mV would put it at code 12
    offsets = np.full(17, 15.4)
    side = link.AnalogSide(parameters(dac_mv=shrinking_dac()), offsets)
    assert side.sign(2, 9) == 0 and side.sign(2, 10) == 1
    assert side.residual_mv(2, 10) == pytest.approx(-0.1)


def test_each_receiver_can_trim_on_its_own_table():
    tables = np.tile(linear_dac(), (17, 1))
    tables[16] = linear_dac(2 * DAC_STEP_MV)
    side = link.AnalogSide(parameters(), np.full(17, 10.0), dac_mv=tables)
    assert side.sign(0, 6) == 0 and side.sign(0, 7) == 1
    assert side.sign(16, 3) == 0 and side.sign(16, 4) == 1
    assert side.residual_mv(16, 3) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        link.AnalogSide(parameters(), np.zeros(17), dac_mv=tables[:16])
    tables[5, 60] = np.nan
    with pytest.raises(ValueError):
        link.AnalogSide(parameters(), np.zeros(17), dac_mv=tables)


def test_falling_table_turns_the_code_around():
    offsets = np.zeros(17)
    offsets[3] = 10.0
    side = link.AnalogSide(parameters(dac_mv=linear_dac(-DAC_STEP_MV)), offsets)
    assert side.sign(3, -6) == 0 and side.sign(3, -7) == 1 and side.sign(3, 63) == 0
    assert side.sign(0, 0) == 0 and side.sign(0, -1) == 1 and side.sign(0, 1) == 0


def test_analog_side_gives_the_full_scale():
    side = link.AnalogSide(parameters(dac_mv=shrinking_dac()), np.zeros(17))
    assert side.full_scale_mv == (pytest.approx(-80.955), pytest.approx(80.955))
    assert side.trim_range_mv == pytest.approx(80.955)


@pytest.mark.parametrize("call", [lambda side: side.sign(17, 0), lambda side: side.sign(0, 64),
                                  lambda side: side.sign(0, -64),
                                  lambda side: side.sign(0, 1.5),
                                  lambda side: side.receive(16, [0, 1], 0, False),
                                  lambda side: side.receive(0, [0, 2], 0, False),
                                  lambda side: side.receive(0, [0, 1], 0, False, [1])])
def test_analog_side_rejects_bad_input(call):
    side = link.AnalogSide(parameters(), np.zeros(17))
    with pytest.raises(ValueError):
        call(side)


def test_analog_side_rejects_wrong_offsets():
    with pytest.raises(ValueError):
        link.AnalogSide(parameters(), np.zeros(16))
    with pytest.raises(ValueError):
        link.AnalogSide(parameters(), np.full(17, np.nan))


def test_receive_in_chunks_equals_one_stream():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 96)
    neighbour = rng.integers(0, 2, 96)
    whole = link.simulate(parameters(), bits, residual_mv=12.0, aggressor_bits=neighbour,
                          residual_clock_mv=12.0, first_on_ck=False, latch_state=0, history=[0],
                          aggressor_history=[0])
    side = link.AnalogSide(parameters(), np.full(17, 12.0))
    pieces = [side.receive(2, bits[start:start + 8], 0, False, neighbour[start:start + 8])
              for start in range(0, 96, 8)]
    np.testing.assert_array_equal(np.concatenate(pieces), whole.received)


def test_receive_lanes_equals_receive():
    rng = np.random.default_rng(4)
    bits = rng.integers(0, 2, (16, 32))
    offsets = rng.normal(0, 8, 17)
    codes = [int(round(value / DAC_STEP_MV)) for value in offsets[:16]]
    together = link.AnalogSide(parameters(), offsets)
    alone = link.AnalogSide(parameters(), offsets)
    received = np.vstack([together.receive_lanes(bits[:, start:start + 8], codes, False)
                          for start in range(0, 32, 8)]).reshape(4, 16, 8)
    received = np.concatenate(list(received), axis=1)
    neighbours = np.r_[1:16, 14]
    for lane in range(16):
        one = np.concatenate([alone.receive(lane, bits[lane, start:start + 8], codes[lane], False,
                                            bits[neighbours[lane], start:start + 8])
                              for start in range(0, 32, 8)])
        np.testing.assert_array_equal(one, received[lane])


def test_analog_side_survives_pickling():
    side = link.AnalogSide(parameters(), np.arange(17.0))
    copy = pickle.loads(pickle.dumps(side))
    assert copy.sign(5, 1) == side.sign(5, 1)
    np.testing.assert_array_equal(copy.receive(1, [0, 1, 0, 1], 0, False),
                                  side.receive(1, [0, 1, 0, 1], 0, False))


def test_over_range_offset_leaves_errors_at_full_code():
    offsets = np.zeros(17)
    offsets[0] = 2 * 94.5
    side = link.AnalogSide(parameters(), offsets)
    assert side.sign(0, 63) == 0
    received = side.receive(0, np.tile([0, 1], 8), 63, False)
    assert np.count_nonzero(received != np.tile([0, 1], 8)) > 0


# ------------------------------------------------------------------------------
# Model steps
# ------------------------------------------------------------------------------

def test_pulse_slope_on_a_known_ramp():
    # 80 ps from 10 to 90 % is a 100 ps ramp, so the 60 mV pulse rises at 0.6 mV/ps
    record = parameters(drive_edge_ps=80.0)
    assert model.pulse_slope_mv_per_ps(record) == pytest.approx(0.6, rel=0.02)
    assert model.pulse_slope_mv_per_ps(record, 0.5) == pytest.approx(0.3, rel=0.02)
    with pytest.raises(model.PulseBelowThreshold):
        model.pulse_slope_mv_per_ps(parameters(threshold_rise_mv=70.0))


def test_prbs9_is_not_the_data_sequence():
    bits = model.prbs9(1022)
    assert np.array_equal(bits[:511], bits[511:])
    assert not np.array_equal(bits[:127], bits[127:254])
    assert bits[:9].tolist() == [1] * 9


@pytest.mark.parametrize("offset, code", [(10.0, 7), (-10.0, -7), (9.7, 6), (500.0, 63),
                                          (-500.0, -63)])
def test_trim_code_rounds_and_clamps(offset, code):
    assert model.trim_code(linear_dac(), offset) == code


def test_trim_code_on_the_table():
    # 15.5 mV is code 10 of the shrinking DAC, and 16.3 mV lies nearer code 11 (16.995 mV)
    assert model.trim_code(shrinking_dac(), 15.5) == 10
    assert model.trim_code(shrinking_dac(), 16.3) == 11
    assert model.trim_code(linear_dac(-DAC_STEP_MV), 10.0) == -7


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_model_error_on_the_worse_side():
    assert model.model_error_pct((110.0, 300.0), (100.0, 200.0)) == pytest.approx(10.0)
    assert model.model_error_pct((300.0, 90.0), (200.0, 100.0)) == pytest.approx(10.0)


@pytest.mark.parametrize("model_margins, transistor_margins", [
    ((150.0, 200.0), (100.0, 200.0)), ((200.0, 150.0), (200.0, 100.0))])
def test_model_error_in_both_orders(model_margins, transistor_margins):
    assert model.model_error_pct(model_margins, transistor_margins) == pytest.approx(50.0)


def test_model_error_near_zero_uses_the_floor():
    assert model.model_error_pct((5.0, 200.0), (-3.0, 200.0)) == pytest.approx(80.0)
    assert model.model_error_pct((5.0, 200.0), (-3.0, 200.0), floor_ps=20.0) == \
        pytest.approx(40.0)


def test_model_error_rejects_garbled_margins():
    with pytest.raises(ValueError):
        model.model_error_pct((float("nan"), 1.0), (1.0, 1.0))
    with pytest.raises(ValueError):
        model.model_error_pct((1.0,), (1.0, 1.0))


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        parameters().ui_ps = 400.0


# ------------------------------------------------------------------------------
# Training through the logic bench, as the model command takes it
# ------------------------------------------------------------------------------

def _trained(train_us, failed=()):
    from myscoil import logic_bench
    return logic_bench.TrainResult(train_us=train_us, codes=tuple(range(17)),
                                   overrange=(0,) * 17, run_lanes=16, failed_checks=failed,
                                   simulation_cpu_s=1.0)


def test_training_time_passes_through(monkeypatch):
    from myscoil import logic_bench, model
    monkeypatch.setattr(logic_bench, "train", lambda side: _trained(33.114))
    train_us, codes = model.train(None)
    assert train_us == pytest.approx(33.114)
    assert codes == tuple(range(17))


def test_training_that_never_completes_reads_as_the_time_simulated(monkeypatch, capsys):
    from myscoil import logic_bench, model
    monkeypatch.setattr(logic_bench, "train",
                        lambda side: _trained(math.inf, ("all 16 lanes in RUN within 50 us",)))
    train_us, _ = model.train(None)
    assert train_us == logic_bench.TRAIN_GIVE_UP_US > 50
    assert "training failed its checks" in capsys.readouterr().out


def _model_run(monkeypatch, record, codes):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(model.blocks, "measure", lambda corner, rflop=None: record)
    monkeypatch.setattr(model, "train", lambda side: (60.0, codes))
    return model.run(types.SimpleNamespace(workdir=None))


def test_clock_left_outside_its_pulses_gives_no_margin(monkeypatch, capsys):
    # offset 0 less 63 steps of -1.5 mV leaves 94.5 mV against a 60 mV pulse
    result = _model_run(monkeypatch, parameters(dac_mv=linear_dac(-DAC_STEP_MV)), (63,) * 17)
    assert "no sampling clock" in capsys.readouterr().out
    assert result.train_us == 60.0 and result.codes == (63,) * 17
    assert not result.clocked
    for value in (result.timing_margin_ui, result.setup_margin_ps, result.hold_margin_ps):
        assert math.isnan(value)


def test_pulse_below_threshold_leaves_the_link_margins_and_no_error_rate_figures(monkeypatch,
                                                                               capsys):
    def below(parameters, drive=1.0):
        raise model.PulseBelowThreshold("the pulse does not cross the threshold")
    monkeypatch.setattr(model, "LONG_BITS", 2000)
    monkeypatch.setattr(model, "pulse_slope_mv_per_ps", below)
    result = _model_run(monkeypatch, parameters(dac_mv=linear_dac(-DAC_STEP_MV)), (-5,) * 17)
    assert "no margin at an error rate" in capsys.readouterr().out
    assert result.clocked and math.isfinite(result.setup_margin_ps)
    for value in (result.timing_margin_ui, result.setup_margin_ber_ps, result.sigma_ps):
        assert math.isnan(value)


def test_clock_inside_its_pulses_gives_a_margin(monkeypatch):
    monkeypatch.setattr(model, "LONG_BITS", 2000)
    result = _model_run(monkeypatch, parameters(dac_mv=linear_dac(-DAC_STEP_MV)), (-5,) * 17)
    assert result.clocked and result.long.errors == 0
    assert math.isfinite(result.timing_margin_ui) and math.isfinite(result.setup_margin_ps)


# ------------------------------------------------------------------------------
# Launch timing and the latch's recovery
# ------------------------------------------------------------------------------

def test_flip_gaps_known_answer():
    flipped = np.array([False, True, False, False, True, True])
    np.testing.assert_array_equal(link.flip_gaps(flipped), [np.inf, np.inf, 1, 2, 3, 1])
    np.testing.assert_array_equal(link.flip_gaps(flipped, 2), [2, 3, 1, 2, 3, 1])
    both = np.vstack((flipped, flipped[::-1]))
    np.testing.assert_array_equal(link.flip_gaps(both, np.array([np.inf, 1.0]))[1],
                                  [1, 1, 1, 2, 3, 1])


def test_launch_offsets_move_each_kind_of_crossing():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    plain = link.simulate(parameters(), bits, first_on_ck=True)
    launch = (10.0, 20.0, 30.0, 40.0)
    moved = link.simulate(parameters(tx_launch_ps=launch), bits, first_on_ck=True)
    shift = moved.crossing_ps - plain.crossing_ps
    rising = np.diff(np.concatenate(([1 - bits[0]], bits))) > 0
    on_ck = np.arange(bits.size) % 2 == 0
    expected = np.where(rising, np.where(on_ck, 10.0, 20.0), np.where(on_ck, 30.0, 40.0))
    flipped = np.isfinite(plain.crossing_ps)
    np.testing.assert_allclose(shift[flipped], expected[flipped])


def test_recovery_saves_delay_one_bit_after_a_flip():
    bits = np.array([0, 1, 0, 0, 1, 1, 1, 0])
    plain = link.simulate(parameters(), bits)
    saving = link.simulate(parameters(recovery_rise_ps=30.0, recovery_fall_ps=10.0,
                                      recovery_tau_ps=500.0), bits)
    change = plain.crossing_ps - saving.crossing_ps
    # bit 1 rises one bit after bit 0's flip, bit 2 falls one after bit 1, bit 4 rises two
    # after bit 2, bit 7 falls three after bit 4
    np.testing.assert_allclose(change[[0, 1, 2, 4, 7]],
                               [0.0, 30.0, 10.0, 30.0 * np.exp(-1.0), 10.0 * np.exp(-2.0)])


def test_receive_in_chunks_carries_the_recovery():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 96)
    record = parameters(recovery_rise_ps=120.0, recovery_fall_ps=90.0, recovery_tau_ps=400.0)
    whole = link.simulate(record, bits, residual_mv=0.0, first_on_ck=False, latch_state=0,
                          history=[0])
    side = link.AnalogSide(record, np.zeros(17))
    pieces = [side.receive(2, bits[start:start + 8], 0, False) for start in range(0, 96, 8)]
    np.testing.assert_array_equal(np.concatenate(pieces), whole.received)

    # the count of bits since the last flip runs on across calls
    side.reset()
    side.receive(3, np.array([1, 0, 0, 0]), 0, False)
    assert side._since_flip[3] == 3
    side.receive(3, np.array([0, 0]), 0, False)
    assert side._since_flip[3] == 5
    assert np.isinf(side._since_flip[4])
