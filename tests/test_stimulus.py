# ==============================================================================
# test_stimulus.py           tests of RTL words, PWL and clock sources
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from myscoil import measure, stimulus

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
PS = 1e-12


# ------------------------------------------------------------------------------
# PRBS7 reference
# ------------------------------------------------------------------------------

def prbs7_reference(seed, count):
    """x^7 + x^6 + 1: a[n] = a[n-6] xor a[n-7], seeded with the seven bits before a[0]."""
    bits = [(seed >> k) & 1 for k in range(7)]
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[7:])


def prbs9_reference(seed, count):
    """x^9 + x^5 + 1: a[n] = a[n-5] xor a[n-9], seeded with the nine bits before a[0]."""
    bits = [(seed >> k) & 1 for k in range(9)]
    while len(bits) < count + 9:
        bits.append(bits[-5] ^ bits[-9])
    return np.array(bits[9:])


def test_reference_is_a_maximal_sequence():
    bits = prbs7_reference(0x7F, 254)
    np.testing.assert_array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs9_reference_is_a_maximal_sequence():
    bits = prbs9_reference(0x1FF, 1022)
    np.testing.assert_array_equal(bits[:511], bits[511:])
    assert bits[:511].sum() == 256
    assert all(not np.array_equal(bits[:511], np.roll(bits[:511], shift)) for shift in range(1, 511))


# ------------------------------------------------------------------------------
# Words from the RTL
# ------------------------------------------------------------------------------

WORDS = 64


@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    return stimulus.words_from_rtl(WORDS, tmp_path_factory.mktemp("rtl"))


def test_rtl_data_words_match_reference(rtl_words):
    data, _ = rtl_words
    assert data.shape == (WORDS,)
    np.testing.assert_array_equal(stimulus.bits_of(data), prbs7_reference(stimulus.DATA_SEED, 8 * WORDS))


def test_rtl_aggressor_words_match_reference(rtl_words):
    _, aggressor = rtl_words
    np.testing.assert_array_equal(stimulus.bits_of(aggressor),
                                  prbs9_reference(stimulus.AGGRESSOR_SEED, 8 * WORDS))


def test_rtl_stream_is_plain_prbs7(rtl_words):
    bits = stimulus.bits_of(rtl_words[0])
    np.testing.assert_array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    np.testing.assert_array_equal(bits[127:254], bits[:127])


def test_rtl_aggressor_is_not_the_data_stream(rtl_words):
    data, aggressor = (stimulus.bits_of(words) for words in rtl_words)
    assert not np.array_equal(data, aggressor)
    # no short delay makes one stream a copy of the other
    for shift in range(33):
        mismatch = np.count_nonzero(aggressor[shift:] != data[:data.size - shift])
        assert mismatch > (data.size - shift) // 4, shift


def test_rtl_other_seed(tmp_path):
    data, aggressor = stimulus.words_from_rtl(4, tmp_path, data_seed=0x01, aggressor_seed=0x155)
    np.testing.assert_array_equal(stimulus.bits_of(data), prbs7_reference(0x01, 32))
    np.testing.assert_array_equal(stimulus.bits_of(aggressor), prbs9_reference(0x155, 32))


def test_aggressor_is_no_offset_of_the_data_sequence(rtl_words):
    data = prbs7_reference(stimulus.DATA_SEED, 127 + 8 * WORDS)
    aggressor = stimulus.bits_of(rtl_words[1])
    for offset in range(128):
        mismatch = np.count_nonzero(aggressor != data[offset:offset + aggressor.size])
        assert mismatch > aggressor.size // 4, offset


@pytest.mark.parametrize("seeds", [{"data_seed": 0x80}, {"aggressor_seed": 0x200},
                                   {"aggressor_seed": 0}, {"data_seed": True}])
def test_words_from_rtl_rejects_bad_seeds(tmp_path, seeds):
    with pytest.raises(ValueError):
        stimulus.words_from_rtl(4, tmp_path, **seeds)


@pytest.mark.parametrize("arguments, message", [
    (["+count=8"], "+words"),
    (["+words=words.txt"], "+count"),
    (["+words=words.txt", "+count=0"], "+count"),
])
def test_testbench_fails_on_missing_plusarg(tmp_path, arguments, message):
    image = stimulus.compile_lane_words(tmp_path)
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert message in done.stdout + done.stderr


def test_rtl_outputs_known_in_and_after_reset(tmp_path):
    image = tmp_path / "reset_known.vvp"
    sources = [str(source) for source in stimulus.RTL_SOURCES
               if source.name in ("prbs7.sv", "myscoil_tx_gearbox.sv")] + [str(CASES / "reset_known_tb.sv")]
    for command in (["iverilog", "-g2012", "-o", str(image)] + sources, ["vvp", "-n", str(image)]):
        done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
    assert "outputs known" in done.stdout


def test_words_from_rtl_without_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        stimulus.words_from_rtl(4, tmp_path)


def test_words_from_rtl_on_compile_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lane_words_tb;\n  logic a\nendmodule\n")
    monkeypatch.setattr(stimulus, "RTL_SOURCES", [broken])
    with pytest.raises(RuntimeError, match="iverilog failed"):
        stimulus.words_from_rtl(4, tmp_path / "work")


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_words_from_rtl_rejects_bad_count(tmp_path, count):
    with pytest.raises(ValueError):
        stimulus.words_from_rtl(count, tmp_path)


@pytest.mark.parametrize("text", [
    "a5 3c\n",
    "a5 3c\n5a\n",
    "a5 3c\nxx 12\n",
    "a5 3c\n5a c3 00\n",
    "a5 3c\n5a c3x\n",
    "a5 3c\n\n",
])
def test_read_words_rejects_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        stimulus.read_words(path, 2)


def test_read_words(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("a5 3c\n00 ff\n")
    data, aggressor = stimulus.read_words(path, 2)
    np.testing.assert_array_equal(data, [0xA5, 0x00])
    np.testing.assert_array_equal(aggressor, [0x3C, 0xFF])
    with pytest.raises(FileNotFoundError):
        stimulus.read_words(tmp_path / "absent.txt", 2)


# ------------------------------------------------------------------------------
# Bits of words
# ------------------------------------------------------------------------------

def test_bits_of_sends_bit_zero_first():
    bits = stimulus.bits_of([0x01, 0x80, 0xA5])
    np.testing.assert_array_equal(bits, [1, 0, 0, 0, 0, 0, 0, 0,
                                         0, 0, 0, 0, 0, 0, 0, 1,
                                         1, 0, 1, 0, 0, 1, 0, 1])


@pytest.mark.parametrize("words", [[], [256], [-1], [1.0, 2.0], [[1, 2]]])
def test_bits_of_rejects_bad_words(words):
    with pytest.raises(ValueError):
        stimulus.bits_of(words)


# ------------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------------

def pwl_points(text, vdd=None):
    match = re.fullmatch(r"pwl\((.*)\)", text, re.S)
    assert match, text
    tokens = match[1].replace("\n+", " ").split()
    values = [vdd if token == "{vdd}" else float(token) for token in tokens]
    assert len(values) % 2 == 0
    return np.array(values[0::2]), np.array(values[1::2])


def test_word_pwl_low_bit():
    text = stimulus.word_pwl([0x01, 0x00, 0x01, 0x01], 0, 2 * NS, 4 * NS, 40 * PS, 0.0, 1.2)
    times, levels = pwl_points(text)
    np.testing.assert_allclose(times, np.array([0, 2, 2.04, 6, 6.04, 10, 10.04]) * NS, rtol=1e-12)
    np.testing.assert_allclose(levels, [0, 0, 1.2, 1.2, 0, 0, 1.2])


def test_word_pwl_high_bit_and_level_expression():
    text = stimulus.word_pwl([0x80, 0x7F, 0x80], 7, 0.0, 4 * NS, 40 * PS, 0.0, "{vdd}")
    times, levels = pwl_points(text, vdd=1.14)
    np.testing.assert_allclose(times, np.array([0, 0.04, 4, 4.04, 8, 8.04]) * NS, rtol=1e-12)
    np.testing.assert_allclose(levels, [0, 1.14, 1.14, 0, 0, 1.14])


def test_word_pwl_crossings_sit_half_an_edge_late():
    words = [0x00, 0x04, 0x04, 0x00, 0x04]
    times, levels = pwl_points(stimulus.word_pwl(words, 2, 2 * NS, 4 * NS, 40 * PS, 0.0, 1.2))
    rising = measure.edges(times, levels, 0.6, +1)
    falling = measure.edges(times, levels, 0.6, -1)
    np.testing.assert_allclose(rising, np.array([6.02, 18.02]) * NS, rtol=1e-12)
    np.testing.assert_allclose(falling, [14.02 * NS], rtol=1e-12)


def test_serial_pwl():
    text = stimulus.serial_pwl([0, 1, 1, 0, 1], 1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2)
    times, levels = pwl_points(text)
    np.testing.assert_allclose(times, np.array([0, 1.5, 1.54, 2.5, 2.54, 3.0, 3.04]) * NS, rtol=1e-12)
    np.testing.assert_allclose(levels, [0, 0, 1.2, 1.2, 0, 0, 1.2])


def test_clock_pwl_edges():
    text = stimulus.clock_pwl(4 * NS, 4 * NS, 13 * NS, 30 * PS, 0.0, 1.2)
    times, levels = pwl_points(text)
    np.testing.assert_allclose(measure.edges(times, levels, 0.6, +1),
                               np.array([4.015, 8.015, 12.015]) * NS, rtol=1e-12)
    np.testing.assert_allclose(measure.edges(times, levels, 0.6, -1),
                               np.array([6.015, 10.015]) * NS, rtol=1e-12)
    assert levels[0] == 0.0 and times[0] == 0.0


def test_clock_pwl_delay():
    text = stimulus.clock_pwl(1 * NS, 1 * NS, 3 * NS, 30 * PS, 0.0, 1.2, delay=250 * PS)
    times, levels = pwl_points(text)
    np.testing.assert_allclose(measure.edges(times, levels, 0.6, +1),
                               np.array([1.265, 2.265]) * NS, rtol=1e-12)
    np.testing.assert_allclose(measure.edges(times, levels, 0.6, -1),
                               np.array([1.765, 2.765]) * NS, rtol=1e-12)


def test_clock_pwl_from_time_zero():
    times, levels = pwl_points(stimulus.clock_pwl(2 * NS, 0.0, 4 * NS, 30 * PS, 0.0, 1.2))
    np.testing.assert_allclose(times[:3], np.array([0, 0.03, 1.0]) * NS, rtol=1e-12)
    np.testing.assert_allclose(levels[:3], [0, 1.2, 1.2])


def test_step_pwl():
    text = stimulus.step_pwl([(0, 0), (5 * NS, 0), (5.05 * NS, "{vdd}"), (9 * NS, "{vdd}"), (9.05 * NS, 0)])
    times, levels = pwl_points(text, vdd=1.26)
    np.testing.assert_allclose(times, np.array([0, 5, 5.05, 9, 9.05]) * NS, rtol=1e-12)
    np.testing.assert_allclose(levels, [0, 0, 1.26, 1.26, 0])


@pytest.mark.parametrize("points", [
    [],
    [(0, 0), (1 * NS, 0), (1 * NS, 1.2)],
    [(0, 0), (2 * NS, 0), (1 * NS, 1.2)],
    [(-1 * NS, 0), (1 * NS, 1.2)],
    [(0, 0), (1 * NS, float("nan"))],
    [(0, 0), (1 * NS, "vdd")],
    [(0, 0, 1)],
])
def test_step_pwl_rejects_bad_points(points):
    with pytest.raises(ValueError):
        stimulus.step_pwl(points)


@pytest.mark.parametrize("call", [
    lambda: stimulus.word_pwl([1, 2], 8, 0.0, 4 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.word_pwl([1, 2], 0, -1 * NS, 4 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.word_pwl([1, 2], 0, 0.0, 4 * NS, 4 * NS, 0.0, 1.2),
    lambda: stimulus.word_pwl([1, 2], 0, 0.0, 4 * NS, 0.0, 0.0, 1.2),
    lambda: stimulus.word_pwl([], 0, 0.0, 4 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.serial_pwl([0, 2], 0.0, 0.5 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.serial_pwl([0, 1], 0.0, 0.5 * NS, 0.6 * NS, 0.0, 1.2),
    lambda: stimulus.clock_pwl(1 * NS, 0.0, 3 * NS, 0.5 * NS, 0.0, 1.2),
    lambda: stimulus.clock_pwl(1 * NS, 2 * NS, 1 * NS, 30 * PS, 0.0, 1.2),
    lambda: stimulus.clock_pwl(1 * NS, 0.0, 3 * NS, 30 * PS, 0.0, float("inf")),
])
def test_pwl_rejects_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


def test_long_pwl_uses_continuation_lines():
    bits = np.tile([0, 1], 40)
    text = stimulus.serial_pwl(bits, 0.0, 0.5 * NS, 40 * PS, 0.0, 1.2)
    lines = text.split("\n")
    assert len(lines) > 10
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line.split()) <= 2 * stimulus.PAIRS_PER_LINE + 1 for line in lines)


# ------------------------------------------------------------------------------
# Against ngspice itself
# ------------------------------------------------------------------------------

def test_pwl_sources_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    vdd = 1.14
    words = np.arange(40) * 37 % 256
    period = 4 * NS
    t0 = 2 * NS
    stop = t0 + len(words) * period
    data = stimulus.word_pwl(words, 3, t0, period, 40 * PS, 0.0, "{vdd}")
    clock = stimulus.clock_pwl(period, 4 * NS, stop, 30 * PS, 0.0, "{vdd}")
    control = stimulus.step_pwl([(0, 0), (10 * NS, 0), (10.05 * NS, vdd)])
    deck = tmp_path / "pwl.sp"
    deck.write_text(f"""pwl sources through a source resistor
.param vdd={vdd}
vd sd 0 {data}
rd sd d3 50
cd d3 0 10f
vc sc 0 {clock}
rc sc ck 50
cc ck 0 10f
vk sk 0 {control}
rk sk en 1k
.control
set num_threads=1
tran 2p {stop:.6g}
wrdata pwl.dat v(d3) v(ck) v(en)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr

    table = measure.read_ngspice_table(tmp_path / "pwl.dat", ["v(d3)", "v(ck)", "v(en)"])
    time = table["time"]
    centres = t0 + (np.arange(len(words)) + 0.5) * period
    np.testing.assert_array_equal(measure.sample(time, table["v(d3)"], centres, vdd / 2),
                                  (words >> 3) & 1)
    rising = measure.edges(time, table["v(ck)"], vdd / 2, +1)
    np.testing.assert_allclose(rising[:3], np.array([4, 8, 12]) * NS + 15 * PS, rtol=0, atol=5 * PS)
    assert table["v(en)"][-1] == pytest.approx(vdd, rel=1e-6)
    assert np.max(np.abs(table["v(d3)"])) == pytest.approx(vdd, rel=1e-3)


# ------------------------------------------------------------------------------
# Behavioural sources
# ------------------------------------------------------------------------------

def run_sources(tmp_path, sources, stop, names):
    """Runs B sources (name, text) in ngspice with a 1 ps step and returns the table."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["behavioural sources"]
    for name, text in sources:
        lines += [f"b{name} {name} 0 {text}", f"r{name} {name} 0 1k"]
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.6g} 0 1p",
              "wrdata smooth.dat " + " ".join(f"v({name})" for name in names), ".endc", ".end"]
    deck = tmp_path / "smooth.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return measure.read_ngspice_table(tmp_path / "smooth.dat", [f"v({name})" for name in names])


def ten_ninety(time, level, low, high, after):
    """10-90 % time of the first rising edge after `after`."""
    first = [measure.edges(time, level, low + fraction * (high - low), +1) for fraction in (0.1, 0.9)]
    first = [crossings[crossings > after][0] for crossings in first]
    return first[1] - first[0]


def test_smooth_clock_in_ngspice(tmp_path):
    low, high = 0.1, 1.14
    fast = stimulus.smooth_clock(1 * NS, 1 * NS, 30 * PS, low, high, delay=250 * PS)
    slow = stimulus.smooth_clock(4 * NS, 4 * NS, 60 * PS, low, high)
    table = run_sources(tmp_path, [("fast", fast), ("slow", slow)], 14 * NS, ["fast", "slow"])
    time, middle = table["time"], (low + high) / 2

    # crossings: ramp start plus half the ramp, falls half a period later
    np.testing.assert_allclose(measure.edges(time, table["v(fast)"], middle, +1),
                               (np.arange(1, 14) + 0.265) * NS, rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(measure.edges(time, table["v(fast)"], middle, -1),
                               (np.arange(1, 14) + 0.765) * NS, rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(measure.edges(time, table["v(slow)"], middle, +1),
                               np.array([4.03, 8.03, 12.03]) * NS, rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(measure.edges(time, table["v(slow)"], middle, -1),
                               np.array([6.03, 10.03]) * NS, rtol=0, atol=0.5 * PS)

    # 10-90 % as the PWL ramp of the same edge
    assert ten_ninety(time, table["v(fast)"], low, high, 5 * NS) == pytest.approx(24 * PS, abs=1 * PS)
    assert ten_ninety(time, table["v(slow)"], low, high, 5 * NS) == pytest.approx(48 * PS, abs=1 * PS)

    # low before the first rise, flat between edges
    np.testing.assert_array_equal(table["v(fast)"][time < 1.0 * NS], low)
    np.testing.assert_array_equal(table["v(slow)"][time < 3.0 * NS], low)
    assert abs(table["v(fast)"][time < 1.2 * NS] - low).max() < 1e-4
    plateau = (time > 5.4 * NS) & (time < 5.6 * NS)
    np.testing.assert_allclose(table["v(fast)"][plateau], high, rtol=0, atol=1e-6)


def test_smooth_clock_text():
    text = stimulus.smooth_clock(1 * NS, 1 * NS, 30 * PS, 0.0, 1.2, delay=250 * PS)
    assert text.startswith("v = time < 1.015e-09 ? 0 : 0.6+0.6*tanh(")
    assert "(time-1.265e-09)" in text


@pytest.mark.parametrize("call", [
    lambda: stimulus.smooth_clock(1 * NS, 0.0, 0.5 * NS, 0.0, 1.2),
    lambda: stimulus.smooth_clock(1 * NS, -1 * NS, 30 * PS, 0.0, 1.2),
    lambda: stimulus.smooth_clock(1 * NS, 0.0, 0.0, 0.0, 1.2),
    lambda: stimulus.smooth_clock(1 * NS, 0.0, 30 * PS, 0.0, float("nan")),
    lambda: stimulus.smooth_clock(1 * NS, 0.0, 30 * PS, 0.0, "{vdd}"),
    lambda: stimulus.smooth_clock(float("inf"), 0.0, 30 * PS, 0.0, 1.2),
])
def test_smooth_clock_rejects_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


def test_smooth_serial_in_ngspice(tmp_path):
    low, high = 0.1, 1.14
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    serial = stimulus.smooth_serial(bits, 1 * NS, 0.5 * NS, 40 * PS, low, high)
    words = [0x00, 0x20, 0x20, 0x00, 0x20]
    word = stimulus.smooth_word(words, 5, 2 * NS, 4 * NS, 80 * PS, low, high)
    table = run_sources(tmp_path, [("serial", serial), ("word", word)], 22 * NS, ["serial", "word"])
    time, middle = table["time"], (low + high) / 2

    # crossings: transition start plus half the edge, as the PWL ramp
    np.testing.assert_allclose(measure.edges(time, table["v(serial)"], middle, +1),
                               np.array([1.52, 3.02, 5.02]) * NS, rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(measure.edges(time, table["v(serial)"], middle, -1),
                               np.array([2.52, 3.52]) * NS, rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(measure.edges(time, table["v(word)"], middle, +1),
                               np.array([6.04, 18.04]) * NS, rtol=0, atol=0.5 * PS)
    np.testing.assert_allclose(measure.edges(time, table["v(word)"], middle, -1),
                               [14.04 * NS], rtol=0, atol=0.5 * PS)

    # 10-90 % as the PWL ramp of the same edge
    serial_edge = ten_ninety(time, table["v(serial)"], low, high, 1 * NS)
    word_edge = ten_ninety(time, table["v(word)"], low, high, 1 * NS)
    assert serial_edge == pytest.approx(32 * PS, abs=1 * PS)
    assert word_edge == pytest.approx(64 * PS, abs=1 * PS)

    # levels before the first edge, on a run of ones and after the last edge
    assert abs(table["v(serial)"][time < 1.3 * NS] - low).max() < 1e-3 * (high - low)
    ones = (time > 5.3 * NS) & (time < 5.9 * NS)
    np.testing.assert_allclose(table["v(serial)"][ones], high, rtol=0, atol=1e-6)
    np.testing.assert_allclose(table["v(serial)"][time > 6 * NS], high, rtol=0, atol=1e-6)
    np.testing.assert_allclose(table["v(word)"][(time > 10 * NS) & (time < 13.6 * NS)], high,
                               rtol=0, atol=1e-6)
    np.testing.assert_allclose(table["v(word)"][time < 5.8 * NS], low, rtol=0, atol=1e-6)


def test_smooth_serial_text():
    text = stimulus.smooth_serial([1, 1, 0], 1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2)
    assert text.startswith("v = 0\n+ +0.6*tanh(")
    assert "(time-1.02e-09))-0.6*tanh(" in text
    assert text.endswith("(time-2.02e-09))")
    assert stimulus.smooth_serial([0, 0], 1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2) == "v = 0"


def test_long_smooth_serial_uses_continuation_lines():
    text = stimulus.smooth_serial(np.tile([0, 1], 40), 1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2)
    lines = text.split("\n")
    assert len(lines) == 1 + 79 // stimulus.TERMS_PER_LINE + 1
    assert all(line.startswith("+ ") for line in lines[1:])
    assert text.count("tanh") == 79


@pytest.mark.parametrize("call", [
    lambda: stimulus.smooth_serial([0, 2], 1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.smooth_serial([], 1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.smooth_serial([0, 1], 1 * NS, 0.5 * NS, 0.6 * NS, 0.0, 1.2),
    lambda: stimulus.smooth_serial([0, 1], -1 * NS, 0.5 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.smooth_serial([0, 1], 1 * NS, 0.5 * NS, 40 * PS, 0.0, "{vdd}"),
    lambda: stimulus.smooth_serial([0, 1], 1 * NS, 0.5 * NS, 40 * PS, 0.0, float("nan")),
    lambda: stimulus.smooth_word([1, 2], 8, 1 * NS, 4 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.smooth_word([1, 256], 0, 1 * NS, 4 * NS, 40 * PS, 0.0, 1.2),
    lambda: stimulus.smooth_word([1, 2], 0, 1 * NS, 4 * NS, 0.0, 0.0, 1.2),
])
def test_smooth_serial_rejects_bad_arguments(call):
    with pytest.raises(ValueError):
        call()
