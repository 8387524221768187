# ==============================================================================
# measure.py                       crossings, bit errors, margins and energy
# ==============================================================================

"""Measurements on ngspice waveforms. Bad input raises ValueError."""

import math
from pathlib import Path

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _sorted(name, array):
    if (np.diff(array) < 0).any():
        raise ValueError(f"{name} is not in ascending order")
    return array


def _scalar(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _waveform(t, v):
    t = _sorted("t", _vector("t", t, minimum=2))
    v = _vector("v", v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    return t, v


def _window(t, start, stop):
    """start and stop as numbers, checked to lie in order within t."""
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"need {t[0]:.6g} <= start < stop <= {t[-1]:.6g}, "
                         f"got {start:.6g} and {stop:.6g}")
    return start, stop


def _bits(name, values, ndim=1):
    array = np.asarray(values)
    if array.ndim != ndim or array.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-D array of bits")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int64)


def _latency_limit(max_latency):
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)) \
            or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, got {max_latency!r}")
    return int(max_latency)


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

def crossings(t, v, level):
    """Times where v crosses level, by linear interpolation, and their directions.

    Direction is +1 for a rising and -1 for a falling crossing. A waveform that
    only touches the level and returns is not a crossing.
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)

    offset = v - level
    side = np.sign(offset)
    known = np.flatnonzero(side)
    if known.size < 2:
        return np.empty(0), np.empty(0, dtype=np.int64)

    change = np.flatnonzero(side[known][1:] != side[known][:-1])
    before = known[change]
    after = known[change + 1]

    # Samples exactly at the level sit between the two sides: the crossing is
    # the first of them, and interpolation is only needed for adjacent samples.
    times = t[before + 1].copy()
    adjacent = after == before + 1
    a, b = before[adjacent], after[adjacent]
    times[adjacent] = t[a] + (t[b] - t[a]) * (level - v[a]) / (v[b] - v[a])
    directions = side[after].astype(np.int64)
    return times, directions


def edges(t, v, level, direction):
    """Crossing times of level in one direction (+1 rising, -1 falling)."""
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    times, directions = crossings(t, v, level)
    return times[directions == direction]


def sample(t, v, times, level):
    """Bits (1 above level, 0 at or below) of v at the given times."""
    t, v = _waveform(t, v)
    times = _vector("times", times)
    level = _scalar("level", level)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times leave the waveform's span {t[0]:.6g}..{t[-1]:.6g}")
    return (np.interp(times, t, v) > level).astype(np.int64)


# ------------------------------------------------------------------------------
# Bit alignment
# ------------------------------------------------------------------------------

def _errors_at(sent, received, latency, first, stop):
    """Mismatches of received[i] against sent[i - latency] for first <= i < stop."""
    return int(np.count_nonzero(received[first:stop] != sent[first - latency:stop - latency]))


def _search_window(sent, received, max_latency):
    # Every candidate latency is scored on the same received bits, so a long
    # latency does not win by comparing fewer of them.
    first = max_latency
    stop = min(received.size, sent.size)
    if stop <= first:
        raise ValueError(f"no received bit can be compared at every latency up to {max_latency} "
                         f"({sent.size} sent, {received.size} received)")
    return first, stop


def _overlap(sent, received, latency):
    first = latency
    stop = min(received.size, sent.size + latency)
    errors = _errors_at(sent, received, latency, first, stop)
    return errors, stop - first


def align(sent, received, max_latency):
    """Latency in bits (received[i] is sent[i - latency]) with the fewest errors.

    Returns (latency, errors, compared), counted over every received bit that
    has a sent counterpart at that latency. Ties go to the shorter latency.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_latency = _latency_limit(max_latency)
    first, stop = _search_window(sent, received, max_latency)

    scores = [_errors_at(sent, received, latency, first, stop)
              for latency in range(max_latency + 1)]
    latency = int(np.argmin(scores))
    errors, compared = _overlap(sent, received, latency)
    return latency, errors, compared


def align_words(sent_bits, words, max_latency):
    """Bit latency and word rotation with the fewest errors.

    words is N x 8 from the deserialiser (q0..q7). Rotation r reads each word
    as q_r, q_r+1, ... q_7, q_0, ... q_r-1 in time order. Returns
    (latency, rotation, errors, compared) on the stream read that way.
    """
    sent = _bits("sent_bits", sent_bits)
    words = _bits("words", words, ndim=2)
    if words.shape[1] != 8:
        raise ValueError(f"words must have 8 columns, got shape {words.shape}")
    max_latency = _latency_limit(max_latency)

    best = None
    for rotation in range(8):
        received = np.roll(words, -rotation, axis=1).reshape(-1)
        first, stop = _search_window(sent, received, max_latency)
        for latency in range(max_latency + 1):
            score = _errors_at(sent, received, latency, first, stop)
            if best is None or score < best[0]:
                best = (score, latency, rotation)

    _, latency, rotation = best
    received = np.roll(words, -rotation, axis=1).reshape(-1)
    errors, compared = _overlap(sent, received, latency)
    return latency, rotation, errors, compared


def find_in_stream(sent, received):
    """Where a received run of bits sits in the longer sent stream.

    received[i] is compared with sent[i + offset] for every offset at which the
    whole run fits. Returns (offset, errors, compared) at the offset with the
    fewest errors; ties go to the earlier offset.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if received.size > sent.size:
        raise ValueError(f"{received.size} received bits do not fit in {sent.size} sent")
    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    scores = np.count_nonzero(windows != received, axis=1)
    offset = int(np.argmin(scores))
    return offset, int(scores[offset]), int(received.size)


# ------------------------------------------------------------------------------
# Sampling margins
# ------------------------------------------------------------------------------

def sampling_margins(clock_edges, data_transitions, setup, hold, window=None):
    """Worst setup and hold margins of a flop over its clock edges.

    For each edge, setup margin is the time back to the last data transition
    at or before it, less setup, and hold margin the time forward to the next
    transition at or after it, less hold. A side with no transition (or none
    within window) is skipped for that edge only. Returns (setup_margin,
    hold_margin, worst_setup_edge, worst_hold_edge), the last two being the
    clock edge times where each worst occurs.
    """
    clock_edges = _sorted("clock_edges", _vector("clock_edges", clock_edges))
    transitions = _sorted("data_transitions", _vector("data_transitions", data_transitions))
    setup = _scalar("setup", setup)
    hold = _scalar("hold", hold)
    if window is not None:
        window = _scalar("window", window)
        if window <= 0:
            raise ValueError(f"window must be positive, got {window!r}")

    # last transition at or before each edge, first at or after it
    previous = np.searchsorted(transitions, clock_edges, side="right") - 1
    following = np.searchsorted(transitions, clock_edges, side="left")
    has_previous = previous >= 0
    has_following = following < transitions.size

    back = np.full(clock_edges.size, np.inf)
    back[has_previous] = clock_edges[has_previous] - transitions[previous[has_previous]]
    forward = np.full(clock_edges.size, np.inf)
    forward[has_following] = transitions[following[has_following]] - clock_edges[has_following]
    if window is not None:
        back[back > window] = np.inf
        forward[forward > window] = np.inf

    if not np.isfinite(back).any():
        raise ValueError("no clock edge has a data transition before it")
    if not np.isfinite(forward).any():
        raise ValueError("no clock edge has a data transition after it")

    worst_setup = int(np.argmin(back))
    worst_hold = int(np.argmin(forward))
    return (float(back[worst_setup] - setup), float(forward[worst_hold] - hold),
            float(clock_edges[worst_setup]), float(clock_edges[worst_hold]))


def crossing_spread(t, d, db, ck, ckb, level, start, stop):
    """Peak-to-peak time from the crossings of d - db to the next clock edge.

    Every zero crossing of the difference d - db between start and stop is
    taken, and for each the time to the first rising edge of ck or ckb after
    it. Returns the largest of those times less the smallest, in seconds.
    A window without a crossing, or a crossing with no rising edge after it,
    raises ValueError.
    """
    t, d = _waveform(t, d)
    for name, values in (("db", db), ("ck", ck), ("ckb", ckb)):
        if _vector(name, values, minimum=2).size != t.size:
            raise ValueError(f"{name} and t differ in length")
    start, stop = _window(t, start, stop)

    times, _ = crossings(t, d - np.asarray(db, dtype=float), 0.0)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        raise ValueError("d - db does not cross zero between start and stop")

    rising = np.sort(np.concatenate([edges(t, ck, level, +1), edges(t, ckb, level, +1)]))
    following = np.searchsorted(rising, times, side="right")
    if following.max() >= rising.size:
        late = times[following >= rising.size][0]
        raise ValueError(f"no rising edge of ck or ckb follows the crossing at {late:.6g}")
    to_edge = rising[following] - times
    return float(to_edge.max() - to_edge.min())


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

def supply_energy(t, current, voltage, start, stop):
    """Energy drawn from a supply between start and stop, in joules.

    current is positive into the circuit, the direction in which the supply
    delivers power. voltage is a number or a waveform on the same times.
    """
    t, current = _waveform(t, current)
    if np.ndim(voltage) == 0:
        voltage = np.full(t.size, _scalar("voltage", voltage))
    else:
        voltage = _vector("voltage", voltage)
        if voltage.size != t.size:
            raise ValueError(f"voltage and t differ in length ({voltage.size} and {t.size})")
    start, stop = _window(t, start, stop)

    power = voltage * current
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside],
                             [np.interp(stop, t, power)]))
    return float(np.trapezoid(values, times))


def energy_from_ngspice_source(t, i_source, voltage, start, stop):
    """supply_energy for ngspice's i(vsource).

    ngspice reports a voltage source's current flowing into its positive
    terminal, so a source that delivers power reads negative. It is negated
    here, and a supply that feeds the circuit gives a positive energy.
    """
    return supply_energy(t, -np.asarray(i_source, dtype=float), voltage, start, stop)


# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------

SCALE = "time"


def read_ngspice_table(path, names):
    """Reads an ngspice wrdata file into {"time": ..., name: ...}.

    names are the vectors given to wrdata, in that order. "time" may be listed
    as well, and stands for the scale rather than a written vector. By default
    wrdata writes a scale column before each vector. A header line (set
    wr_vecnames) is checked against names, and with it a single scale column
    (set wr_singlescale) is also read.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    names = list(names)
    vectors = [name for name in names if name != SCALE]
    if not vectors:
        raise ValueError("names lists no vector")
    if len(set(vectors)) != len(vectors):
        raise ValueError(f"names repeats a vector: {vectors}")

    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")

    # optional header
    header = lines[0].split()
    try:
        [float(field) for field in header]
        header = None
    except ValueError:
        lines = lines[1:]

    if header is None:
        width = 2 * len(vectors)
        columns = {name: 2 * index + 1 for index, name in enumerate(vectors)}
        scales = list(range(0, width, 2))
    else:
        width = len(header)
        if header[0] != SCALE:
            raise ValueError(f"{path}: first column is {header[0]!r}, expected {SCALE!r}")
        missing = [name for name in vectors if name not in header]
        if missing:
            raise ValueError(f"{path}: no column for {missing}")
        written = [field for field in header if field != SCALE]
        if written != vectors:
            raise ValueError(f"{path}: columns {written} differ from names {vectors}")
        columns = {name: header.index(name) for name in vectors}
        scales = [index for index, field in enumerate(header) if field == SCALE]

    rows = []
    first_line = 2 if header is not None else 1
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise ValueError(f"{path} has no data rows")

    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ValueError(f"{path} contains NaN or infinite values")
    time = table[:, scales[0]]
    for index in scales[1:]:
        if not np.array_equal(table[:, index], time):
            raise ValueError(f"{path}: scale column {index + 1} differs from the first")

    result = {SCALE: time}
    for name in vectors:
        result[name] = table[:, columns[name]]
    return result
