# ==============================================================================
# test_logic_bench.py                  packing, channel and counts of the bench
# ==============================================================================

import ast

import numpy as np
import pytest

from myscoil import link
from myscoil.logic_bench import (BENCH, BYTE_PERIOD_PS, CASES, CODE_BITS, CODE_LIMIT, LANES,
                                 RECEIVERS, ROOT, Channel, case_offsets, check_delays,
                                 count_failures, decode_codes, drift_delays, jitter_delays,
                                 logic_setups, pack_lanes, parse_figure, reset_unknowns,
                                 unpack_lanes)

TT_RECORD = ROOT / "tests" / "cases" / "link_parameters_tt.json"


class WireSide:
    """Analog side that passes every bit unchanged, with a switchable clock lane."""

    def __init__(self, clock=True):
        self.clock = clock
        self.resets = 0
        self.calls = []

    def receive_lanes(self, bits, codes, half, clock_code=0):
        self.calls.append((np.array(bits), list(codes), half, clock_code))
        return np.array(bits)

    def clock_runs(self, code, half=False):
        return self.clock

    def reset(self):
        self.resets += 1


def counting_bytes(count):
    """Byte n of lane k carries the bits of (n + 16 k) mod 256, bit 0 first."""
    return [unpack_lanes(sum(((n + 16 * lane) % 256) << (8 * lane) for lane in range(LANES)),
                         LANES, 8) for n in range(count)]


def stream(channel, side_bytes, driving=True, half=False):
    out = []
    for byte_bits in side_bytes:
        channel.launch(byte_bits, np.zeros(RECEIVERS, int), half, driving)
        out.append(channel.byte_out())
    return np.concatenate(out, axis=1)


# ---- packing -------------------------------------------------------------------

def test_unpack_puts_bit_0_of_each_lane_first():
    bits = unpack_lanes(0x01_80, 2, 8)
    assert bits[0].tolist() == [0, 0, 0, 0, 0, 0, 0, 1]
    assert bits[1].tolist() == [1, 0, 0, 0, 0, 0, 0, 0]


def test_pack_inverts_unpack():
    value = int(np.random.default_rng(3).integers(0, 1 << 62)) << 66 | 0x1234_5678_9abc
    assert pack_lanes(unpack_lanes(value, LANES, 8)) == value


@pytest.mark.parametrize("value", [-1, 1 << 16, 1.5, "12", True])
def test_unpack_rejects_a_bad_bus(value):
    with pytest.raises((ValueError, TypeError)):
        unpack_lanes(value, 2, 8)


def test_pack_rejects_a_value_that_is_not_a_bit():
    with pytest.raises(ValueError):
        pack_lanes(np.array([[0, 2, 1]]))


def test_codes_are_sign_and_magnitude():
    fields = {0: 0b0_000101, 3: 0b1_000000, 7: 0b1_000111, 9: 0b0_100001, 16: 0b1_111111}
    vector = sum(field << (7 * receiver) for receiver, field in fields.items())
    codes = decode_codes(vector)
    assert codes[0] == 5
    assert codes[3] == 0
    assert codes[7] == -7
    assert codes[9] == 33
    assert codes[16] == -63
    assert np.count_nonzero(codes) == 4


def test_code_width_fits_the_model_codes():
    assert CODE_BITS == 7
    assert CODE_LIMIT == (1 << (CODE_BITS - 1)) - 1


def test_codes_reject_a_wide_vector():
    with pytest.raises(ValueError):
        decode_codes(1 << (7 * RECEIVERS))


# ---- channel -------------------------------------------------------------------

def test_channel_delays_each_lane_by_its_own_latency():
    latency = np.full(LANES, 16)
    latency[5] = 27
    channel = Channel(WireSide(), latency)
    sent = counting_bytes(12)
    received = stream(channel, sent)
    line = np.concatenate(sent, axis=1)
    # byte_out after launch n holds bits 8n - latency to 8n - latency + 7
    assert (received[0, 16 + 8:] == line[0, 8:-16]).all()
    assert (received[5, 27 + 8:] == line[5, 8:-27]).all()
    assert not (received[5, 16 + 8:] == line[5, 8:-16]).all()


def test_channel_shift_adds_one_bit_on_every_lane():
    sent = counting_bytes(10)
    plain = stream(Channel(WireSide(), np.full(LANES, 16)), sent)
    moved = Channel(WireSide(), np.full(LANES, 16))
    moved.shift(1)
    assert (stream(moved, sent)[:, 25:] == plain[:, 24:-1]).all()


def test_channel_batches_no_further_than_the_shortest_latency():
    side = WireSide()
    channel = Channel(side, np.full(LANES, 24))
    stream(channel, counting_bytes(9))
    assert [call[0].shape[1] for call in side.calls] == [24, 24, 24]


def test_channel_holds_the_last_level_while_the_driver_is_off():
    side = WireSide()
    channel = Channel(side, np.full(LANES, 8))
    sent = counting_bytes(3)
    stream(channel, sent)
    last = sent[-1][:, -1]
    held = stream(channel, counting_bytes(4), driving=False)
    assert (held[:, -8:] == last[:, None]).all()
    assert side.resets == 1


def test_channel_samples_nothing_without_the_clock_lane():
    channel = Channel(WireSide(clock=False), np.full(LANES, 8))
    assert not stream(channel, counting_bytes(6)).any()


def test_channel_rejects_a_garbled_answer():
    class ShortSide(WireSide):
        def receive_lanes(self, bits, codes, half, clock_code=0):
            return np.array(bits)[:, :-1]

    with pytest.raises(ValueError):
        stream(Channel(ShortSide(), np.full(LANES, 8)), counting_bytes(2))


@pytest.mark.parametrize("latency", [np.full(LANES, 4), np.full(LANES, 400), np.full(3, 16)])
def test_channel_rejects_a_latency_out_of_range(latency):
    with pytest.raises(ValueError):
        Channel(WireSide(), latency)


# ---- results -------------------------------------------------------------------

def record(*passed, finished=True):
    return {"checks": [{"name": f"check {n}", "passed": p, "detail": ""}
                       for n, p in enumerate(passed)], "finished": finished}


def test_failures_count_every_failed_check_in_either_order():
    cases = ("a", "b")
    assert count_failures({"a": record(True, False), "b": record(False, False)}, cases) == 3
    assert count_failures({"a": record(False, False), "b": record(True, False)}, cases) == 3
    assert count_failures({"a": record(True), "b": record(True)}, cases) == 0


def test_a_case_without_a_finished_record_fails():
    assert count_failures({"a": record(True)}, ("a", "b")) == 1
    assert count_failures({"a": record(True, finished=False)}, ("a",)) == 1
    assert count_failures({"a": record(False, finished=False)}, ("a",)) == 2


def test_figure_is_read_from_its_own_line():
    assert parse_figure("x = 1\nreset_unknowns = 12\n", "reset_unknowns") == 12


def test_bench_runs_the_reset_test_as_it_does_in_the_sign_off():
    # the bench starts the reset test in a child Python of its own
    assert reset_unknowns() == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = -1\n",
                                  "reset_unknowns = 1\nreset_unknowns = 1\n"])
def test_figure_missing_or_garbled_raises(text):
    with pytest.raises(ValueError):
        parse_figure(text, "reset_unknowns")


def test_overrange_offsets_are_the_stated_multiples_of_each_side():
    offsets = case_offsets((-80.0, 90.0), seed=7)
    assert offsets["overrange"][1:7].tolist() == pytest.approx([180, -160, 94.5, -84, 81, -72])
    assert (offsets["overrange"][7:] == offsets["normal"][7:]).all()
    assert offsets["overrange"][0] == offsets["normal"][0]
    assert np.abs(offsets["normal"]).max() < 45
    # the sides are not swapped
    offsets = case_offsets((-90.0, 80.0), seed=7)
    assert offsets["overrange"][1:7].tolist() == pytest.approx([160, -180, 84, -94.5, 72, -81])


@pytest.mark.parametrize("full_scale", [(80.0, 90.0), (-80.0, -90.0), (0.0, 90.0),
                                        (float("nan"), 90.0), (90.0,), 90.0, ("a", "b")])
def test_overrange_offsets_refuse_a_garbled_full_scale(full_scale):
    with pytest.raises(ValueError):
        case_offsets(full_scale, seed=7)


def test_overrange_case_sits_at_the_record_full_scale():
    down, up = link.full_scale_mv(link.load_parameters(TT_RECORD).dac_mv)
    setup = logic_setups(TT_RECORD)["overrange"]
    offsets = setup["analog_side"].offsets_mv
    assert setup["overrange_codes"] == {1: 63, 2: -63, 3: 63, 4: -63}
    assert setup["inrange_receivers"] == [5, 6]
    assert offsets[1:7].tolist() == pytest.approx([2 * up, 2 * down, 1.05 * up, 1.05 * down,
                                                   0.9 * up, 0.9 * down])


# ---- ck250_rx delays -------------------------------------------------------------

def test_drift_moves_evenly_from_start_to_end():
    assert drift_delays(3980, 4020, 5).tolist() == [3980, 3990, 4000, 4010, 4020]
    assert drift_delays(4020, 3980, 5).tolist() == [4020, 4010, 4000, 3990, 3980]
    assert drift_delays(3000, 5000, 1).tolist() == [3000]


def test_drift_holds_each_picosecond_for_as_many_edges():
    delays = drift_delays(3980, 4020, 2000)
    held = np.bincount(delays - 3980)
    assert delays[0] == 3980 and delays[-1] == 4020
    assert (np.diff(delays) >= 0).all()
    assert held[1:-1].tolist() == [50] * 39
    assert held[0] == held[-1] == 25


def test_jitter_is_fixed_by_its_seed():
    first = jitter_delays(4000, 30, 2000, seed=5)
    assert first[:8].tolist() == [4010, 4019, 3971, 4019, 3998, 4001, 4008, 3987]
    assert (jitter_delays(4000, 30, 2000, seed=5) == first).all()
    assert not (jitter_delays(4000, 30, 2000, seed=6) == first).all()


def test_jitter_spreads_over_both_sides_of_its_centre():
    delays = jitter_delays(4000, 30, 2000, seed=5)
    assert delays.min() == 3970 and delays.max() == 4030
    assert (delays < 4000).sum() == 1004
    assert (delays == 4000).sum() == 30
    assert (delays > 4000).sum() == 966
    assert abs(jitter_delays(3000, 10, 4000, seed=1).mean() - 3000) < 1


@pytest.mark.parametrize("arguments", [(3980, 4020, 0), (3980, 4020, 2.0), (3980, 4020, True),
                                       (3980.5, 4020, 10), (-20, 20, 5), (100, 3000, 2)])
def test_drift_rejects_a_garbled_request(arguments):
    with pytest.raises(ValueError):
        drift_delays(*arguments)


@pytest.mark.parametrize("arguments", [(4000, 0, 10), (4000, -30, 10), (4000, 30.0, 10),
                                       (4000, 30, 0), (20, 30, 100), (4000, 2500, 100)])
def test_jitter_rejects_a_garbled_request(arguments):
    with pytest.raises(ValueError):
        jitter_delays(*arguments, seed=5)


@pytest.mark.parametrize("delays", [[], [[4000, 4000]], [4000.0, 4001.0], [4000, 0],
                                    [4000, 2000], [2000, 4000]])
def test_delays_the_top_cannot_apply_are_refused(delays):
    with pytest.raises(ValueError):
        check_delays(delays)


# ---- cases -----------------------------------------------------------------------

def cocotb_cases() -> list:
    tree = ast.parse((BENCH / "logic_cases.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any("cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list)]


def test_every_case_has_a_cocotb_test_and_a_setup():
    assert CASES == ("normal_training", "overrange", "clock_never", "idle_wake",
                     "ck250_early_drift", "ck250_late_jitter")
    assert sorted(cocotb_cases()) == sorted(CASES)
    assert tuple(logic_setups(TT_RECORD)) == CASES


@pytest.mark.parametrize("case, lag", [("ck250_early_drift", -20), ("ck250_late_jitter", 20)])
def test_edge_cases_train_on_one_side_and_cross_the_edge_in_run(case, lag):
    setup = logic_setups(TT_RECORD)[case]
    delays = check_delays(setup["ck250_run_delays_ps"])
    lags = delays - BYTE_PERIOD_PS
    assert setup["ck250_offset_ps"] - BYTE_PERIOD_PS == lag
    assert len(delays) == 4000
    assert (lags[:1000] == lag).all() and (lags[-1000:] == 20).all()
    assert (lags < 0).sum() > 900 and (lags > 0).sum() > 900
    assert np.abs(lags).max() <= 30
