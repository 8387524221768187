# ==============================================================================
# test_measure.py                          tests of the lane's measurements
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from myscoil import measure

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


# ------------------------------------------------------------------------------
# Crossings, edges and sampling
# ------------------------------------------------------------------------------

def test_crossings_of_cosine_at_zero():
    period = 1 * NS
    t = np.linspace(0, 3 * NS, 3001)
    times, directions = measure.crossings(t, np.cos(2 * np.pi * t / period), 0.0)
    expected = (np.arange(6) * 0.5 + 0.25) * NS
    np.testing.assert_allclose(times, expected, rtol=0, atol=1e-15)
    np.testing.assert_array_equal(directions, [-1, 1, -1, 1, -1, 1])


def test_crossings_of_sine_above_zero():
    period = 1 * NS
    t = np.linspace(0, period, 1001)
    times, directions = measure.crossings(t, np.sin(2 * np.pi * t / period), 0.5)
    np.testing.assert_allclose(times, [period / 12, 5 * period / 12], rtol=0, atol=1e-15)
    np.testing.assert_array_equal(directions, [1, -1])


def test_crossing_is_interpolated_between_coarse_samples():
    t = np.array([0.0, 0.3, 1.0]) * NS
    v = 2 * t / NS - 1
    times, directions = measure.crossings(t, v, 0.0)
    np.testing.assert_allclose(times, [0.5 * NS], rtol=1e-12)
    np.testing.assert_array_equal(directions, [1])


def test_touching_the_level_is_no_crossing():
    t = np.arange(4.0)
    assert measure.crossings(t, [1.0, 0.0, 0.0, 1.0], 0.0)[0].size == 0
    times, directions = measure.crossings(t, [1.0, 0.0, 0.0, -1.0], 0.0)
    np.testing.assert_array_equal(times, [1.0])
    np.testing.assert_array_equal(directions, [-1])


def test_edges_split_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    np.testing.assert_allclose(measure.edges(t, v, 0.25, +1), [0.25, 4.25])
    np.testing.assert_allclose(measure.edges(t, v, 0.25, -1), [2.75])
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.25, 0)


def test_sample_reads_bits_between_points():
    t = np.arange(5.0)
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    bits = measure.sample(t, v, [0.4, 1.6, 2.5, 3.4, 3.6], 0.5)
    np.testing.assert_array_equal(bits, [0, 1, 1, 1, 0])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_bad_waveform_raises(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.sample(t, v, [0.5], 0.5)


def test_sample_outside_the_waveform_raises():
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5], 0.5)
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [], 0.5)


# ------------------------------------------------------------------------------
# Bit alignment
# ------------------------------------------------------------------------------

def random_bits(count, seed=7):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_align_finds_latency_and_counts_errors():
    sent = random_bits(300)
    received = np.concatenate([np.ones(9, dtype=int), sent[:250]])
    received[[50, 120]] ^= 1
    assert measure.align(sent, received, 40) == (9, 2, 250)


def test_align_counts_every_received_bit_with_a_counterpart():
    sent = random_bits(100)
    received = np.concatenate([np.zeros(4, dtype=int), sent])
    assert measure.align(sent, received, 10) == (4, 0, 100)


def test_align_prefers_the_shorter_latency_on_a_tie():
    sent = np.tile([0, 1], 50)
    assert measure.align(sent, sent.copy(), 6) == (0, 0, 100)


def test_align_raises_with_nothing_to_compare():
    sent = random_bits(20)
    with pytest.raises(ValueError):
        measure.align(sent, sent, 20)
    with pytest.raises(ValueError):
        measure.align(sent, [], 2)


def test_align_rejects_garbled_bits():
    sent = random_bits(20)
    garbled = sent.copy()
    garbled[3] = 2
    with pytest.raises(ValueError):
        measure.align(sent, garbled, 2)
    with pytest.raises(ValueError):
        measure.align(sent, sent, -1)


def deserialised(stream, rotation):
    """Words as q0..q7 where time bit j of each word lands on q[(rotation + j) % 8]."""
    return np.roll(stream.reshape(-1, 8), rotation, axis=1)


def test_align_words_finds_latency_and_rotation():
    sent = random_bits(400)
    stream = np.concatenate([np.zeros(13, dtype=int), sent])[:384]
    words = deserialised(stream, 3)
    assert measure.align_words(sent, words, 40) == (13, 3, 0, 371)

    words[20, 5] ^= 1
    assert measure.align_words(sent, words, 40) == (13, 3, 1, 371)


def test_align_words_without_rotation():
    sent = random_bits(200, seed=3)
    words = deserialised(np.concatenate([np.zeros(2, dtype=int), sent])[:160], 0)
    assert measure.align_words(sent, words, 16) == (2, 0, 0, 158)


def test_align_words_rejects_bad_shape():
    sent = random_bits(80)
    with pytest.raises(ValueError):
        measure.align_words(sent, sent.reshape(-1, 10), 4)
    with pytest.raises(ValueError):
        measure.align_words(sent, sent, 4)


# ------------------------------------------------------------------------------
# Sampling margins
# ------------------------------------------------------------------------------

def test_margins_worst_setup_first_worst_hold_last():
    clock = np.array([1.0, 2.0, 3.0]) * NS
    data = np.array([0.9, 1.6, 2.7, 3.5]) * NS
    setup, hold, setup_edge, hold_edge = measure.sampling_margins(clock, data, 0.05 * NS, 0.02 * NS)
    assert setup == pytest.approx(0.05 * NS, abs=1e-15)
    assert hold == pytest.approx(0.48 * NS, abs=1e-15)
    assert setup_edge == pytest.approx(1.0 * NS)
    assert hold_edge == pytest.approx(3.0 * NS)


def test_margins_worst_setup_last_worst_hold_first():
    clock = np.array([1.0, 2.0, 3.0]) * NS
    data = np.array([0.6, 1.5, 1.7, 2.9, 3.8]) * NS
    setup, hold, setup_edge, hold_edge = measure.sampling_margins(clock, data, 0.05 * NS, 0.02 * NS)
    assert setup == pytest.approx(0.05 * NS, abs=1e-15)
    assert hold == pytest.approx(0.48 * NS, abs=1e-15)
    assert setup_edge == pytest.approx(3.0 * NS)
    assert hold_edge == pytest.approx(1.0 * NS)


def test_margins_with_negative_hold_and_coincident_transition():
    setup, hold, _, _ = measure.sampling_margins([1.0], [0.7, 1.4], 0.1, -0.05)
    assert setup == pytest.approx(0.2)
    assert hold == pytest.approx(0.45)

    setup, hold, _, _ = measure.sampling_margins([1.0], [1.0], 0.1, 0.05)
    assert setup == pytest.approx(-0.1)
    assert hold == pytest.approx(-0.05)


def test_margins_skip_one_side_outside_the_window():
    clock = [1.0, 2.0]
    data = [0.8, 2.3]
    setup, hold, setup_edge, hold_edge = measure.sampling_margins(clock, data, 0.0, 0.0, window=0.5)
    assert (setup, setup_edge) == (pytest.approx(0.2), 1.0)
    assert (hold, hold_edge) == (pytest.approx(0.3), 2.0)


def test_margins_raise_without_a_value():
    with pytest.raises(ValueError):
        measure.sampling_margins([5.0], [1.0], 0.1, 0.1)
    with pytest.raises(ValueError):
        measure.sampling_margins([1.0], [2.0], 0.1, 0.1)
    with pytest.raises(ValueError):
        measure.sampling_margins([1.0, 2.0], [0.1, 3.9], 0.1, 0.1, window=0.5)
    with pytest.raises(ValueError):
        measure.sampling_margins([], [1.0], 0.1, 0.1)
    with pytest.raises(ValueError):
        measure.sampling_margins([2.0, 1.0], [1.5], 0.1, 0.1)
    with pytest.raises(ValueError):
        measure.sampling_margins([1.0], [0.5, np.nan], 0.1, 0.1)


# ------------------------------------------------------------------------------
# Crossing spread
# ------------------------------------------------------------------------------

PS = 1e-12
SPREAD_STEP = 1 * PS
CK_FIRST = 0.49 * NS           # rising ramps of 20 ps, mid-level 10 ps later
CKB_FIRST = 1.07 * NS          # 80 ps after the half period, so the two flops differ
DATA_FIRST = 0.2 * NS
DB_LAG = 30 * PS               # db's ramp starts 30 ps after d's


def pin_clock(time, first_rise, stop=None, edge=20 * PS):
    phase = np.mod(time - first_rise, 1 * NS)
    level = np.where(phase < 0.5 * NS, np.clip(phase / edge, 0, 1),
                     1 - np.clip((phase - 0.5 * NS) / edge, 0, 1))
    running = (time >= first_rise) if stop is None else (time >= first_rise) & (time < stop)
    return np.where(running, level, 0.0)


def pin_data(time, starts, edge=100 * PS):
    """Alternating ramps of 0 to 1 V from each start time, low at first."""
    wave = np.zeros_like(time)
    for index, start in enumerate(starts):
        ramp = np.clip((time - start) / edge, 0, 1)
        wave += ramp if index % 2 == 0 else -ramp
    return wave


def spread_case(d_late=None, clock_stop=None, count=14):
    """d and db every 0.5 ns from DATA_FIRST; d_late maps a transition to its extra delay of d.

    With 100 ps ramps the difference d - db crosses zero 65 ps after a start,
    and 20 ps later when d alone is 40 ps late. The even transitions are
    followed by ck (235 ps to its mid-level), the odd ones by ckb (315 ps).
    """
    time = np.arange(0, 8 * NS, SPREAD_STEP)
    starts = DATA_FIRST + 0.5 * NS * np.arange(count)
    late = np.zeros(count)
    for index, extra in (d_late or {}).items():
        late[index] = extra
    d = pin_data(time, starts + late)
    db = 1 - pin_data(time, starts + DB_LAG)
    ck = pin_clock(time, CK_FIRST, clock_stop)
    ckb = pin_clock(time, CKB_FIRST, clock_stop)
    return time, d, db, ck, ckb


def spread_of(case, start=0.1 * NS, stop=7.5 * NS):
    return measure.crossing_spread(*case, 0.5, start, stop)


def test_spread_of_even_and_odd_bits_against_the_next_rising_edge():
    assert spread_of(spread_case()) == pytest.approx(315 * PS - 235 * PS, abs=1 * PS)


def test_spread_follows_the_difference_not_one_pin():
    # 315 - (235 - 20) ps; the crossings of d alone would give 120 ps, and
    # the previous rising edges or the next falling ones 80 ps
    case = spread_case({6: 40 * PS})
    assert spread_of(case) == pytest.approx(100 * PS, abs=1 * PS)


@pytest.mark.parametrize("even, odd", [(2, 11), (12, 1)])
def test_spread_takes_the_widest_pair_in_either_order(even, odd):
    # an even bit 20 ps late at the difference and an odd bit 30 ps early:
    # (315 + 30) - (235 - 20) ps, whichever of the two comes first
    case = spread_case({even: 40 * PS, odd: -60 * PS})
    assert spread_of(case) == pytest.approx(130 * PS, abs=1 * PS)


def test_spread_leaves_out_crossings_outside_the_window():
    case = spread_case({0: 40 * PS, 13: -60 * PS})
    assert spread_of(case, start=0.6 * NS, stop=6.5 * NS) == pytest.approx(80 * PS, abs=1 * PS)


def test_spread_without_a_crossing_raises():
    time, d, db, ck, ckb = spread_case()
    with pytest.raises(ValueError, match="does not cross"):
        measure.crossing_spread(time, d * 0 + 1, db * 0, ck, ckb, 0.5, 0.1 * NS, 7.5 * NS)
    with pytest.raises(ValueError, match="does not cross"):
        spread_of((time, d, db, ck, ckb), start=7.2 * NS, stop=7.5 * NS)


def test_spread_without_a_clock_edge_after_a_crossing_raises():
    with pytest.raises(ValueError, match="no rising edge"):
        spread_of(spread_case(clock_stop=6.0 * NS))
    time, d, db, ck, ckb = spread_case()
    with pytest.raises(ValueError, match="no rising edge"):
        measure.crossing_spread(time, d, db, ck * 0, ckb * 0, 0.5, 0.1 * NS, 7.5 * NS)


@pytest.mark.parametrize("which", [1, 2, 3, 4])
def test_spread_of_garbled_waveforms_raises(which):
    case = list(spread_case())
    case[which] = case[which].copy()
    case[which][3000] = np.nan
    with pytest.raises(ValueError):
        spread_of(case)
    case = list(spread_case())
    case[which] = case[which][:-1]
    with pytest.raises(ValueError):
        spread_of(case)


@pytest.mark.parametrize("start, stop", [(2 * NS, 1 * NS), (-1 * NS, 7 * NS), (1 * NS, 9 * NS),
                                         (np.nan, 7 * NS)])
def test_spread_rejects_a_bad_window(start, stop):
    with pytest.raises(ValueError):
        spread_of(spread_case(), start, stop)


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

def test_energy_of_constant_current_between_samples():
    t = np.array([0.0, 3.0, 6.0, 10.0]) * NS
    current = np.full(t.size, 2e-3)
    energy = measure.supply_energy(t, current, 1.2, 2 * NS, 7 * NS)
    assert energy == pytest.approx(12e-12, rel=1e-12)


def test_energy_of_ramp_current_and_voltage_waveform():
    t = np.linspace(0, 10 * NS, 11)
    current = t * 1e6
    assert measure.supply_energy(t, current, 1.2, 0.0, 10 * NS) == pytest.approx(60e-12, rel=1e-12)
    voltage = np.full(t.size, 1.2)
    assert measure.supply_energy(t, current, voltage, 0.0, 10 * NS) == pytest.approx(60e-12, rel=1e-12)


def test_energy_from_ngspice_source_sign():
    t = np.array([0.0, 10.0]) * NS
    delivering = np.full(2, -2e-3)
    assert measure.energy_from_ngspice_source(t, delivering, 1.2, 0.0, 5 * NS) == \
        pytest.approx(12e-12, rel=1e-12)
    assert measure.energy_from_ngspice_source(t, -delivering, 1.2, 0.0, 5 * NS) == \
        pytest.approx(-12e-12, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(5 * NS, 5 * NS), (6 * NS, 2 * NS), (-1 * NS, 2 * NS),
                                         (1 * NS, 11 * NS)])
def test_energy_rejects_bad_interval(start, stop):
    t = np.array([0.0, 10.0]) * NS
    with pytest.raises(ValueError):
        measure.supply_energy(t, [1e-3, 1e-3], 1.2, start, stop)


def test_energy_rejects_bad_data():
    t = np.array([0.0, 5.0, 10.0]) * NS
    with pytest.raises(ValueError):
        measure.supply_energy(t, [1e-3, np.nan, 1e-3], 1.2, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        measure.supply_energy(t, [1e-3, 1e-3, 1e-3], [1.2, 1.2], 0.0, 10 * NS)
    with pytest.raises(ValueError):
        measure.supply_energy(t, [1e-3, 1e-3], 1.2, 0.0, 10 * NS)


# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------

def test_read_pairs_table():
    table = measure.read_ngspice_table(CASES / "wrdata_pairs.txt", ["v(out)", "i(vdd)"])
    np.testing.assert_allclose(table["time"], [0.0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_allclose(table["v(out)"], [0.0, 0.6, 1.2, 1.2])
    np.testing.assert_allclose(table["i(vdd)"], [1.2, 1.2, -1e-3, -2e-3])


def test_read_pairs_table_with_time_listed():
    table = measure.read_ngspice_table(CASES / "wrdata_pairs.txt", ["time", "v(out)", "i(vdd)"])
    assert sorted(table) == ["i(vdd)", "time", "v(out)"]


def test_read_single_scale_table_with_header():
    table = measure.read_ngspice_table(CASES / "wrdata_single_scale.txt", ["v(out)", "i(vdd)"])
    np.testing.assert_allclose(table["v(out)"], [0.0, 0.6, 1.2])
    np.testing.assert_allclose(table["i(vdd)"], [1.2, 1.2, -1e-3])


@pytest.mark.parametrize("case, names", [
    ("wrdata_pairs.txt", ["v(out)", "i(vdd)", "v(missing)"]),
    ("wrdata_pairs.txt", ["v(out)"]),
    ("wrdata_single_scale.txt", ["v(out)", "v(missing)"]),
    ("wrdata_garbled.txt", ["v(out)", "i(vdd)"]),
    ("wrdata_short_row.txt", ["v(out)", "i(vdd)"]),
    ("wrdata_scale_mismatch.txt", ["v(out)", "i(vdd)"]),
])
def test_read_bad_table_raises(case, names):
    with pytest.raises(ValueError):
        measure.read_ngspice_table(CASES / case, names)


def test_read_missing_or_empty_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_ngspice_table(tmp_path / "absent.txt", ["v(out)"])
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError):
        measure.read_ngspice_table(tmp_path / "empty.txt", ["v(out)"])


# ------------------------------------------------------------------------------
# Against ngspice itself
# ------------------------------------------------------------------------------

def test_energy_sign_and_table_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "load.sp"
    deck.write_text("""energy sign check
vdd supply 0 1.2
rload supply 0 1k
.control
set num_threads=1
tran 10p 3n
wrdata load.dat v(supply) i(vdd)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    table = measure.read_ngspice_table(tmp_path / "load.dat", ["v(supply)", "i(vdd)"])
    assert table["i(vdd)"][-1] == pytest.approx(-1.2e-3, rel=1e-6)
    time = table["time"]
    energy = measure.energy_from_ngspice_source(time, table["i(vdd)"], 1.2, time[0], time[-1])
    assert time[-1] == pytest.approx(3 * NS)
    assert energy == pytest.approx(1.44e-3 * 3 * NS, rel=1e-6)


# ------------------------------------------------------------------------------
# Received run inside the sent stream
# ------------------------------------------------------------------------------

def test_find_in_stream_gives_offset_and_errors():
    sent = np.random.default_rng(3).integers(0, 2, 300)
    received = sent[57:57 + 120].copy()
    assert measure.find_in_stream(sent, received) == (57, 0, 120)
    received[10] ^= 1
    received[99] ^= 1
    assert measure.find_in_stream(sent, received) == (57, 2, 120)


def test_find_in_stream_at_both_ends():
    sent = np.random.default_rng(4).integers(0, 2, 200)
    assert measure.find_in_stream(sent, sent[:80])[0] == 0
    assert measure.find_in_stream(sent, sent[120:])[0] == 120


def test_find_in_stream_inverted_data_is_all_wrong():
    sent = np.tile([1, 1, 1, 1, 1, 1, 1, 0], 20)
    received = 1 - sent[8:40]
    offset, errors, compared = measure.find_in_stream(sent, received)
    assert errors > 0 and compared == 32


@pytest.mark.parametrize("sent, received", [
    (np.zeros(10, dtype=int), np.zeros(11, dtype=int)),
    (np.zeros(10, dtype=int), np.array([], dtype=int)),
    (np.zeros(10, dtype=int), np.array([0, 2, 1])),
])
def test_find_in_stream_rejects_bad_input(sent, received):
    with pytest.raises(ValueError):
        measure.find_in_stream(sent, received)
