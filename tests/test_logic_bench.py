# ==============================================================================
# test_logic_bench.py                  packing, channel and counts of the bench
# ==============================================================================

import numpy as np
import pytest

from myscoil.logic_bench import (LANES, RECEIVERS, Channel, case_offsets, count_failures,
                                 decode_codes, pack_lanes, parse_figure, reset_unknowns,
                                 unpack_lanes)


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
    fields = {0: 0b0_00101, 3: 0b1_00000, 7: 0b1_00111, 16: 0b1_11111}
    vector = sum(field << (6 * receiver) for receiver, field in fields.items())
    codes = decode_codes(vector)
    assert codes[0] == 5
    assert codes[3] == 0
    assert codes[7] == -7
    assert codes[16] == -31
    assert np.count_nonzero(codes) == 3


def test_codes_reject_a_wide_vector():
    with pytest.raises(ValueError):
        decode_codes(1 << (6 * RECEIVERS))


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


def test_overrange_offsets_are_the_stated_multiples_of_the_range():
    offsets = case_offsets(90.0, seed=7)
    assert offsets["overrange"][1:7].tolist() == pytest.approx([180, -180, 94.5, -94.5, 81, -81])
    assert (offsets["overrange"][7:] == offsets["normal"][7:]).all()
    assert np.abs(offsets["normal"]).max() < 45
