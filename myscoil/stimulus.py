# ==============================================================================
# stimulus.py              lane words from the RTL, PWL and tanh sources
# ==============================================================================

"""Words from the TX logic in Icarus, and ngspice PWL text with real edges.

Every PWL transition starts at its nominal instant and takes `edge` to reach
the new level, so its mid-level crossing is edge/2 later. Clocks and data
built with the same edge keep their relative timing. Clocks, serial streams
and word bits can also be behavioural sources with tanh edges at the same
crossings, which set no breakpoints.
"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL_SOURCES = [ROOT / "rtl/prbs7.sv", ROOT / "rtl/prbs9.sv", ROOT / "rtl/myscoil_tx_gearbox.sv",
               ROOT / "rtl/lane_words_tb.sv"]
TESTBENCH = "lane_words_tb"

DATA_SEED      = 0x7F          # PRBS7, the data lane's generator
AGGRESSOR_SEED = 0x1FF         # PRBS9, the neighbour's generator

PAIRS_PER_LINE = 6             # PWL time/value pairs before a "+" continuation


# ------------------------------------------------------------------------------
# Words from the RTL
# ------------------------------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def compile_lane_words(workdir):
    """Compiles the word testbench into workdir and returns the vvp image."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "lane_words.vvp"
    image.unlink(missing_ok=True)
    command = [_tool("iverilog"), "-g2012", "-o", str(image), "-s", TESTBENCH] + \
              [str(source) for source in RTL_SOURCES]
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def read_words(path, count):
    """Reads `count` lines of two hex bytes (data, aggressor) as written by the testbench."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) != count:
        raise ValueError(f"{path}: {len(lines)} lines, expected {count}")

    data, aggressor = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or any(len(field) != 2 for field in fields):
            raise ValueError(f"{path}:{number}: expected two hex bytes, got {line!r}")
        try:
            values = [int(field, 16) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not hex: {line!r}") from None
        data.append(values[0])
        aggressor.append(values[1])
    return np.array(data, dtype=np.int64), np.array(aggressor, dtype=np.int64)


def words_from_rtl(count, workdir, data_seed=DATA_SEED, aggressor_seed=AGGRESSOR_SEED):
    """Data bytes from PRBS7 and aggressor bytes from PRBS9, through the gearbox in Icarus."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    for name, seed, top in (("data_seed", data_seed, 0x7F), ("aggressor_seed", aggressor_seed, 0x1FF)):
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 1 <= seed <= top:
            raise ValueError(f"{name} must be 1..{top:#x}, got {seed!r}")

    workdir = Path(workdir).resolve()
    image = compile_lane_words(workdir)
    words_path = workdir / "lane_words.txt"
    words_path.unlink(missing_ok=True)

    command = [_tool("vvp"), "-n", str(image), f"+words={words_path}", f"+count={count}",
               f"+data_seed={data_seed:02x}", f"+aggressor_seed={aggressor_seed:03x}"]
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return read_words(words_path, count)


def bits_of(words):
    """Serial bits of 8-bit words, bit 0 of each word first."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise ValueError("words must be a non-empty 1-D sequence")
    if not np.issubdtype(words.dtype, np.integer):
        raise ValueError(f"words must be integers, got {words.dtype}")
    if words.min() < 0 or words.max() > 0xFF:
        raise ValueError("words must lie in 0..255")
    return ((words[:, None] >> np.arange(8)) & 1).reshape(-1).astype(np.int64)


# ------------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------------

def _level_text(level):
    """A number, or a brace expression such as {vdd} that ngspice evaluates."""
    if isinstance(level, str):
        if not (level.startswith("{") and level.endswith("}")) or any(c.isspace() for c in level):
            raise ValueError(f"a level given as text must be a brace expression, got {level!r}")
        return level
    value = float(level)
    if not math.isfinite(value):
        raise ValueError(f"level must be finite, got {level!r}")
    return f"{value:.6g}"


def _time_text(time):
    return f"{time:.12g}"


def _pwl_text(points):
    tokens = [f"{_time_text(time)} {_level_text(level)}" for time, level in points]
    lines = [" ".join(tokens[start:start + PAIRS_PER_LINE])
             for start in range(0, len(tokens), PAIRS_PER_LINE)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _check_timing(t0, step, edge, step_name):
    for name, value in (("t0", t0), (step_name, step), ("edge", edge)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if t0 < 0:
        raise ValueError(f"t0 must not be negative, got {t0!r}")
    if not 0 < edge < step:
        raise ValueError(f"edge must lie between 0 and {step_name} ({step!r}), got {edge!r}")


def _serial_points(values, t0, step, edge, low, high):
    """Low at time 0, then value k from t0 + k*step, reached edge later."""
    levels = (low, high)
    points = [(0.0, low)]
    current = 0
    for index, value in enumerate(values):
        if value == current:
            continue
        start = t0 + index * step
        if start > points[-1][0]:
            points.append((start, levels[current]))
        points.append((start + edge, levels[value]))
        current = value
    return points


def _word_bit(words, bit):
    if isinstance(bit, bool) or not isinstance(bit, (int, np.integer)) or not 0 <= bit <= 7:
        raise ValueError(f"bit must be 0..7, got {bit!r}")
    return bits_of(words).reshape(-1, 8)[:, bit]


def _serial_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def word_pwl(words, bit, t0, period, edge, low, high):
    """Bit `bit` of each word, word k applied from t0 + k*period."""
    values = _word_bit(words, bit)
    _check_timing(t0, period, edge, "period")
    return _pwl_text(_serial_points(values, t0, period, edge, low, high))


def serial_pwl(bits, t0, ui, edge, low, high):
    """A serial stream, bit k applied from t0 + k*ui."""
    bits = _serial_bits(bits)
    _check_timing(t0, ui, edge, "ui")
    return _pwl_text(_serial_points(bits, t0, ui, edge, low, high))


def clock_pwl(period, t_first_rise, stop, edge, low, high, delay=0.0):
    """50 % clock, low until t_first_rise + delay, every edge that starts before stop."""
    first = t_first_rise + delay
    _check_timing(first, period / 2, edge, "period/2")
    if not (math.isfinite(stop) and stop > first):
        raise ValueError(f"stop must be after the first rise ({first!r}), got {stop!r}")

    points = [(0.0, low)]
    count = math.ceil((stop - first) / period)
    for index in range(count):
        rise = first + index * period
        fall = rise + period / 2
        if rise > points[-1][0]:
            points.append((rise, low))
        points.append((rise + edge, high))
        if fall < stop:
            points.append((fall, high))
            points.append((fall + edge, low))
    return _pwl_text(points)


def smooth_clock(period, t_first_rise, edge, low, high, delay=0.0):
    """A 50 % clock as a behavioural source, with no corners for the step control to stop at.

    Returns the "v = ..." part of a B source line. Each edge is a tanh with the
    mid-level crossing and the 10-90 % time (0.8 edge) of the clock_pwl ramp
    given the same arguments, so the two sources are interchangeable. The
    level is held at low until a quarter period before the first rise, where
    the tanh is already flat.
    """
    first = t_first_rise + delay
    _check_timing(first, period / 2, edge, "period/2")
    if isinstance(low, str) or isinstance(high, str):
        raise ValueError("the levels of a behavioural clock must be numbers")
    low, high = (float(_level_text(level)) for level in (low, high))

    middle = first + edge / 2
    steepness = 2 * math.atanh(0.8) / (0.8 * edge) * period / (2 * math.pi)
    swing = (high - low) / 2
    wave = (f"{low + swing:.6g}+{swing:.6g}*tanh({steepness:.9g}*"
            f"sin({2 * math.pi / period:.12g}*(time-{_time_text(middle)})))")
    return f"v = time < {_time_text(middle - period / 4)} ? {low:.6g} : {wave}"


TERMS_PER_LINE = 4              # tanh terms of a behavioural source before a "+" continuation


def _smooth_text(points, edge):
    """B source text through (start, level) ramps of length edge, as tanh steps.

    Each ramp becomes a tanh with its mid-level crossing at start + edge/2 and
    a 10-90 % time of 0.8 edge, as the PWL ramp has.
    """
    steepness = 2 * math.atanh(0.8) / (0.8 * edge)
    offset = points[0][1]
    terms = []
    for (_, before), (start, after) in zip(points, points[1:]):
        half_step = (after - before) / 2
        middle = _time_text(start + edge / 2)
        terms.append(f"{half_step:+.6g}*tanh({steepness:.9g}*(time-{middle}))")
        offset += half_step
    lines = [f"{offset:.6g}"] + ["".join(terms[index:index + TERMS_PER_LINE])
                                for index in range(0, len(terms), TERMS_PER_LINE)]
    return "v = " + "\n+ ".join(lines)


def _smooth_levels(low, high):
    if isinstance(low, str) or isinstance(high, str):
        raise ValueError("the levels of a behavioural source must be numbers")
    return tuple(float(_level_text(level)) for level in (low, high))


def _serial_ramps(values, t0, step, low, high):
    """(start, level) of every change, after the level at time 0."""
    levels = (low, high)
    ramps = [(0.0, low)]
    current = 0
    for index, value in enumerate(values):
        if value != current:
            ramps.append((t0 + index * step, levels[value]))
            current = value
    return ramps


def smooth_serial(bits, t0, ui, edge, low, high):
    """serial_pwl as a behavioural source, with tanh edges at the same crossings.

    Returns the "v = ..." part of a B source line. The level is low at time 0
    to within a few parts in 1e4 of the swing when t0 is an edge or more.
    """
    bits = _serial_bits(bits)
    _check_timing(t0, ui, edge, "ui")
    low, high = _smooth_levels(low, high)
    return _smooth_text(_serial_ramps(bits, t0, ui, low, high), edge)


def smooth_word(words, bit, t0, period, edge, low, high):
    """word_pwl as a behavioural source, with tanh edges at the same crossings."""
    values = _word_bit(words, bit)
    _check_timing(t0, period, edge, "period")
    low, high = _smooth_levels(low, high)
    return _smooth_text(_serial_ramps(values, t0, period, low, high), edge)


def step_pwl(points):
    """Control levels through explicit (time, level) corners.

    Times must rise strictly, so every change of level has a finite slope.
    """
    points = list(points)
    if not points:
        raise ValueError("points must not be empty")
    times = []
    for point in points:
        if len(point) != 2:
            raise ValueError(f"each point must be (time, level), got {point!r}")
        time = float(point[0])
        if not math.isfinite(time) or time < 0:
            raise ValueError(f"time must be finite and not negative, got {point[0]!r}")
        times.append(time)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times must rise strictly")
    return _pwl_text([(time, level) for time, (_, level) in zip(times, points)])
