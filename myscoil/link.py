# ==============================================================================
# link.py                          bit-by-bit link equations and analog side
# ==============================================================================

"""Bit-by-bit model of one Myscoil lane.

Times are in ps and voltages in mV at the amplifier input (sp - sn).
"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from myscoil.plan import CLOCK_RECEIVER, CODE_LIMIT, DAC_CODES, LANES, RECEIVERS

SOURCE_KEY = "generated_by"


# ==============================================================================
# Parameter record
# ==============================================================================

@dataclass(frozen=True)
class Parameters:
    ui_ps: float

    # driver
    drive_current_ma: float                  # primary current at full drive, each side of zero
    drive_edge_ps: float                     # 10-90 % of the primary current
    drive_delay_ps: float                    # driver input to the current's zero crossing

    # coupler and front end
    response_step_ps: float
    impulse_start_ps: float                  # time of the impulse's first sample, from the current
    coupler_impulse_ohm_per_ps: tuple        # amplifier input per bridge current, impulse
    aggressor_v_per_v: float                 # neighbour's pulse per own pulse at the secondary
    sense_gain_v_per_v: float                # amplifier input per coupler output
    chain_time_constant_ps: float            # amplifier and restore stage as one pole

    # receiver chain, driver input to latch q
    threshold_rise_mv: float
    threshold_fall_mv: float
    overdrive_mv: tuple
    delay_rise_ps: tuple
    delay_fall_ps: tuple
    recovery_rise_ps: float                  # delay saved one UI after the last flip
    recovery_fall_ps: float
    recovery_tau_ps: float                   # how fast that saving fades with the gap

    # retiming
    replica_rise_ps: float                   # q rising to dq rising
    replica_fall_ps: float                   # q falling to dq falling
    clktree_ck_ps: float                     # clock latch q rising to ck rising
    clktree_ckb_ps: float                    # clock latch q falling to ckb rising
    launch_skew_ps: float                    # clock driver input after the data's, same ck1g edge
    tx_launch_ps: tuple                      # driver input after its ck1g edge: rise on ck,
                                             # rise on ckb, fall on ck, fall on ckb
    clock_ck_ps: float                       # ck after the ck1g edge of the bits it samples
    clock_ckb_ps: float                      # ckb after the ck1g edge of the bits it samples
    clock_residual_mv: float                 # clock receiver's residual where those were run
    setup_ps: float
    hold_ps: float
    clk_q_ps: float

    # trim and noise
    dac_mv: tuple                            # sp - sn at codes -63..63, index code + 63
    offset_mv: float                         # chain offset without mismatch
    noise_mv_rms: float

    def __post_init__(self):
        tables = ("coupler_impulse_ohm_per_ps", "overdrive_mv", "delay_rise_ps", "delay_fall_ps",
                  "tx_launch_ps", "dac_mv")
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in tables:
                array = np.asarray(value, dtype=float)
                if array.ndim != 1 or array.size < 2 or not np.isfinite(array).all():
                    raise ValueError(f"{field.name} must be at least two finite numbers")
                object.__setattr__(self, field.name, tuple(float(x) for x in array))
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                    raise ValueError(f"{field.name} must be a number, got {value!r}")
                if not math.isfinite(value):
                    raise ValueError(f"{field.name} must be finite, got {value!r}")
                object.__setattr__(self, field.name, float(value))

        positive = ("ui_ps", "drive_current_ma", "drive_edge_ps", "response_step_ps",
                    "chain_time_constant_ps",
                    "sense_gain_v_per_v", "threshold_rise_mv", "threshold_fall_mv")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        if self.recovery_rise_ps < 0 or self.recovery_fall_ps < 0 or self.recovery_tau_ps <= 0:
            raise ValueError("the latch recovery must be a saving with a positive time constant")
        if len(self.tx_launch_ps) != 4:
            raise ValueError("tx_launch_ps must hold four delays")
        dac_table(self.dac_mv)
        if self.noise_mv_rms < 0:
            raise ValueError("noise_mv_rms must not be negative")
        overdrive = np.asarray(self.overdrive_mv)
        if (overdrive <= 0).any() or (np.diff(overdrive) <= 0).any():
            raise ValueError("overdrive_mv must be positive and ascending")
        if not len(self.delay_rise_ps) == len(self.delay_fall_ps) == overdrive.size:
            raise ValueError("delay tables and overdrive_mv differ in length")

    @property
    def trim_range_mv(self):
        """The DAC's smaller reach from code 0."""
        return trim_range_mv(self.dac_mv)

    def to_dict(self):
        return {field.name: (list(getattr(self, field.name))
                             if isinstance(getattr(self, field.name), tuple)
                             else getattr(self, field.name)) for field in fields(self)}

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ValueError("a parameter record must be a mapping")
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing or unknown:
            raise ValueError(f"parameter record: missing {missing}, unknown {unknown}")
        return cls(**values)


def save_parameters(parameters, path, generated_by):
    record = {SOURCE_KEY: generated_by, "parameters": parameters.to_dict()}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def load_parameters(path):
    """Reads a record written by save_parameters; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(record, dict) or "parameters" not in record or SOURCE_KEY not in record:
        raise ValueError(f"{path} holds no parameter record with its '{SOURCE_KEY}' line")
    return Parameters.from_dict(record["parameters"])


# ==============================================================================
# Driver and coupler
# ==============================================================================

def primary_current_edge(parameters, time_ps):
    """Primary current (mA) of one full-drive rising transition, launched at 0.

    The edge is a linear ramp through zero at drive_delay_ps, with its 10-90 %
    time equal to drive_edge_ps.
    """
    full_ramp = parameters.drive_edge_ps / 0.8
    position = (np.asarray(time_ps, dtype=float) - parameters.drive_delay_ps) / full_ramp
    return parameters.drive_current_ma * np.clip(2 * position, -1.0, 1.0)


def edge_response(parameters):
    """Amplifier-input pulse (mV) of one full-drive rising transition.

    The pulse is the coupler's impulse response convolved with the primary
    current, scaled by the front end. Sampled every response_step_ps from the
    launch. The impulse may start before its current (a band-limited
    response rings on both sides), so it is placed impulse_start_ps after the
    current's samples.
    """
    step = parameters.response_step_ps
    impulse = np.asarray(parameters.coupler_impulse_ohm_per_ps)
    shift = int(round(parameters.impulse_start_ps / step))
    lead = int(math.ceil((parameters.drive_delay_ps + parameters.drive_edge_ps) / step)) + 1
    if lead + shift < 0:
        raise ValueError("the impulse starts before the launch")
    time = np.arange(lead + impulse.size) * step
    current = primary_current_edge(parameters, time) + parameters.drive_current_ma
    volts = np.convolve(current, impulse) * step
    volts = np.concatenate((np.zeros(max(shift, 0)), volts))[max(-shift, 0):][:time.size]
    return parameters.sense_gain_v_per_v * volts


def low_pass(signal, step_ps, time_constant_ps):
    """One real pole of unity DC gain, on a uniform grid."""
    if not (time_constant_ps > 0 and step_ps > 0):
        raise ValueError("the step and the time constant must be positive")
    decay = math.exp(-step_ps / time_constant_ps)
    return lfilter([1 - decay], [1, -decay], np.asarray(signal, dtype=float))


def decision_response(parameters):
    """The pulse as the latch sees it, referred to the amplifier input (mV).

    The amplifier and the restore stage pass the pulse through their own
    pole, so a short overshoot after a pulse moves the latch far less than
    its height at the amplifier input suggests.
    """
    return low_pass(edge_response(parameters), parameters.response_step_ps,
                    parameters.chain_time_constant_ps)


def response_by_ui(parameters, decision=True):
    """A pulse cut into rows of one UI: row m is the pulse m bits after its launch.

    The pulse is decision_response, or edge_response where decision is False.
    """
    response = decision_response(parameters) if decision else edge_response(parameters)
    samples = int(round(parameters.ui_ps / parameters.response_step_ps))
    taps = int(math.ceil(response.size / samples))
    padded = np.zeros(taps * samples)
    padded[:response.size] = response
    shape = padded.reshape(taps, samples)
    shape.flags.writeable = False
    return shape


# ==============================================================================
# Receiver
# ==============================================================================

def latch_delay_ps(parameters, overdrive_mv, rising):
    """Delay from the driver input to the latch's q against the overdrive."""
    table = parameters.delay_rise_ps if rising else parameters.delay_fall_ps
    return np.interp(overdrive_mv, parameters.overdrive_mv, table)


# ==============================================================================
# Trim DAC
# ==============================================================================

def dac_table(dac_mv):
    """sp - sn at codes -63..63 as a read-only array, refused unless it is a working DAC.

    A working DAC moves sp - sn strictly one way over the codes, and so
    reaches both sides of code 0. Either way is taken: a DAC that lowers sp -
    sn with the code gives a table that falls.
    """
    try:
        table = np.array(dac_mv, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"dac_mv must be {DAC_CODES} numbers, not a {type(dac_mv).__name__} "
                         "of other values") from None
    if table.shape != (DAC_CODES,):
        raise ValueError(f"dac_mv must hold {DAC_CODES} values (codes -{CODE_LIMIT}..{CODE_LIMIT}), "
                         f"got shape {table.shape}")
    if not np.isfinite(table).all():
        raise ValueError("dac_mv holds a value that is not finite")
    down, up = table[0] - table[CODE_LIMIT], table[-1] - table[CODE_LIMIT]
    if not down * up < 0:
        raise ValueError(f"the DAC does not reach both sides of code 0 ({down:.2f} mV at "
                         f"-{CODE_LIMIT}, {up:.2f} mV at {CODE_LIMIT})")
    steps = np.diff(table) * math.copysign(1.0, up)
    if (steps <= 0).any():
        worst = int(np.argmin(steps)) - CODE_LIMIT
        raise ValueError(f"the DAC is not monotonic: sp - sn moves {steps.min():.3f} mV "
                         f"from code {worst} to {worst + 1}")
    table.flags.writeable = False
    return table


def full_scale_mv(dac_mv):
    """Correction at codes -63 and +63 from code 0 (down, up), in mV of sp - sn."""
    table = dac_table(dac_mv)
    return (float(table[0] - table[CODE_LIMIT]), float(table[-1] - table[CODE_LIMIT]))


def trim_range_mv(dac_mv):
    """The smaller reach of the DAC either side of code 0 (mV)."""
    down, up = full_scale_mv(dac_mv)
    return min(abs(down), abs(up))


def _code_index(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or abs(code) > CODE_LIMIT:
        raise ValueError(f"code must be an integer within +-{CODE_LIMIT}, got {code!r}")
    return int(code) + CODE_LIMIT


def residual_offset_mv(offset_mv, code, dac_mv):
    """Offset left at the amplifier input after trim, from the DAC table.

    The residual is the offset less the table's move from code 0 at this
    code, so q of a released latch is high where it is negative. On a DAC
    whose table rises, a positive code raises sp - sn and q, as the logic's
    SAR expects.
    """
    table = dac_table(dac_mv)
    return float(offset_mv - (table[_code_index(code)] - table[CODE_LIMIT]))


def _transition_windows(bits, history, taps):
    """Transitions of each bit and of the taps - 1 bits before it, latest first.

    bits and history are lanes x bits; history holds at least one bit.
    """
    steps = np.diff(np.concatenate((history, bits), axis=1), axis=1).astype(float)
    padded = np.concatenate((np.zeros((bits.shape[0], taps - 1)), steps), axis=1)
    windows = np.lib.stride_tricks.sliding_window_view(padded, taps, axis=1)
    first = history.shape[1] - 1
    return windows[:, first:first + bits.shape[1], ::-1]


def _extremes(shape, bits, history, drive, aggressor_v_per_v=0.0, aggressor_bits=None,
              aggressor_history=None):
    taps = shape.shape[0]
    signal = _transition_windows(bits, history, taps) @ shape
    if aggressor_bits is not None:
        signal += aggressor_v_per_v * (_transition_windows(aggressor_bits, aggressor_history,
                                                           taps) @ shape)
    signal *= drive
    return signal.max(axis=2), signal.min(axis=2)


def window_extremes(parameters, bits, drive, history=None, aggressor_bits=None,
                    aggressor_history=None, decision=True):
    """Largest and smallest decision pulse (mV at the amplifier input) within each bit's UI.

    Each bit's window is the UI after its launch. history holds the bits sent
    before, the latest last; without it the line held the complement of the
    first bit, so bit 0 is a transition. The neighbour's pulse is the own
    pulse scaled by aggressor_v_per_v, launched on the same edges, and its
    line held its first bit. With decision False the pulse is the one at the
    amplifier input, before the chain's pole.
    """
    bits = _bit_array("bits", bits)
    history = _history(history, 1 - bits[0])
    if aggressor_bits is not None:
        aggressor_bits = _bit_array("aggressor_bits", aggressor_bits)
        if aggressor_bits.size != bits.size:
            raise ValueError("aggressor_bits and bits differ in length")
        aggressor_history = _history(aggressor_history, aggressor_bits[0])[None]
        aggressor_bits = aggressor_bits[None]
    highs, lows = _extremes(response_by_ui(parameters, decision), bits[None], history[None], drive,
                            parameters.aggressor_v_per_v, aggressor_bits, aggressor_history)
    return highs[0], lows[0]


def _history(history, idle):
    if history is None or len(history) == 0:
        return np.array([idle], dtype=np.int64)
    return _bit_array("history", history)


# ==============================================================================
# Clock lane
# ==============================================================================

class ClockStopped(RuntimeError):
    pass


def clock_offsets_ps(parameters, residual_clock_mv=0.0, drive=1.0):
    """Edge of ck and of ckb after the launch of the data bit that each samples.

    Both edges are the clock path's own, measured on the 1 GHz pattern with
    the clock receiver at clock_residual_mv. Another residual or drive moves
    each by the change of the latch delay that its pulse gives. Each offset is
    moved by whole clock periods to the one nearest the middle of the data eye.
    """
    pattern = np.tile([0, 1], 16)
    highs, lows = window_extremes(parameters, pattern, drive)
    rise_peak, fall_peak = highs[-1], -lows[-2]
    rise_over = rise_peak - residual_clock_mv - parameters.threshold_rise_mv
    fall_over = fall_peak + residual_clock_mv - parameters.threshold_fall_mv
    if rise_over <= 0 or fall_over <= 0:
        raise ClockStopped(f"the clock lane's pulses ({rise_peak:.1f}, {-fall_peak:.1f} mV) "
                           f"do not flip its latch at a residual of {residual_clock_mv:.1f} mV")
    full_highs, full_lows = window_extremes(parameters, pattern, 1.0)
    measured = parameters.clock_residual_mv
    rise_there = full_highs[-1] - measured - parameters.threshold_rise_mv
    fall_there = -full_lows[-2] + measured - parameters.threshold_fall_mv
    if rise_there <= 0 or fall_there <= 0:
        raise ValueError("the clock path was measured at a residual that stops its latch")
    ck = parameters.clock_ck_ps + latch_delay_ps(parameters, rise_over, True) - \
        latch_delay_ps(parameters, rise_there, True)
    ckb = parameters.clock_ckb_ps + latch_delay_ps(parameters, fall_over, False) - \
        latch_delay_ps(parameters, fall_there, False)

    # the data lane's chain is the clock lane's, so its pulses are alike
    data = np.mean(parameters.tx_launch_ps) + \
        latch_delay_ps(parameters, rise_peak - parameters.threshold_rise_mv, True) + \
        parameters.replica_rise_ps
    middle = data + parameters.ui_ps / 2
    period = 2 * parameters.ui_ps
    ck -= period * round((ck - middle) / period)
    ckb -= period * round((ckb - middle) / period)
    return float(ck), float(ckb)


# ==============================================================================
# Bit-by-bit link
# ==============================================================================

@dataclass
class LinkResult:
    received: np.ndarray         # bits the flops capture, one for each bit sent
    errors: int
    setup_margin_ps: float       # worst bit
    hold_margin_ps: float        # worst bit
    crossing_ps: np.ndarray      # data transition at the flop pins, NaN where q held
    setup_side_ps: np.ndarray    # sampling edge less setup less own crossing
    hold_side_ps: np.ndarray     # next crossing less sampling edge less hold
    sampled_by_ck: np.ndarray    # True for bits on ck, False for ckb
    latch_state: int


def _decide(highs, lows, residual, parameters, state):
    """Latch state after each bit, and the overdrive of each flip (NaN where q held)."""
    rise_level = residual + parameters.threshold_rise_mv
    fall_level = residual - parameters.threshold_fall_mv
    lanes, count = highs.shape
    states = np.empty((lanes, count), dtype=np.int64)
    overdrive = np.full((lanes, count), np.nan)
    rising = np.zeros((lanes, count), dtype=bool)
    state = state.copy()
    for index in range(count):
        up = (state == 0) & (highs[:, index] > rise_level)
        down = (state == 1) & (lows[:, index] < fall_level)
        overdrive[up, index] = (highs[:, index] - rise_level)[up]
        overdrive[down, index] = (fall_level - lows[:, index])[down]
        rising[up, index] = True
        state[up] = 1
        state[down] = 0
        states[:, index] = state
    return states, overdrive, rising


def _decide_one(highs, lows, residual, parameters, state):
    """_decide for a single long stream, in plain Python for speed."""
    rise_level = residual + parameters.threshold_rise_mv
    fall_level = residual - parameters.threshold_fall_mv
    states = np.empty(highs.size, dtype=np.int64)
    overdrive = np.full(highs.size, np.nan)
    rising = np.zeros(highs.size, dtype=bool)
    for index, (high, low) in enumerate(zip(highs.tolist(), lows.tolist())):
        if state == 0 and high > rise_level:
            state = 1
            overdrive[index] = high - rise_level
            rising[index] = True
        elif state == 1 and low < fall_level:
            state = 0
            overdrive[index] = fall_level - low
        states[index] = state
    return states, overdrive, rising


def flip_gaps(flipped, carried=np.inf):
    """Bits since the latch's previous flip (last axis is time).

    carried is the count of bits from the last flip before bit 0 to bit 0,
    one for each lane or one for all; infinite where the latch never flipped.
    """
    flipped = np.asarray(flipped, dtype=bool)
    index = np.arange(flipped.shape[-1])
    last = np.where(flipped, index, -1)
    previous = np.maximum.accumulate(last, axis=-1)
    previous = np.concatenate((np.full(flipped.shape[:-1] + (1,), -1), previous[..., :-1]),
                              axis=-1)
    carried = np.asarray(carried, dtype=float)
    if carried.ndim:
        carried = carried[:, None]
    return np.where(previous >= 0, index - previous, index + carried)


def _sample(parameters, bits, states, overdrive, rising, clock, first_on_ck, carried=np.inf):
    ck, ckb = clock
    count = bits.shape[-1]
    launch = np.arange(count) * parameters.ui_ps
    flipped = np.isfinite(overdrive)
    over = np.where(flipped, overdrive, parameters.overdrive_mv[-1])
    delay = np.where(rising, latch_delay_ps(parameters, over, True) + parameters.replica_rise_ps,
                     latch_delay_ps(parameters, over, False) + parameters.replica_fall_ps)

    parity = (np.arange(count) % 2 == 0)
    if np.ndim(first_on_ck) == 0:
        on_ck = parity == bool(first_on_ck)
    else:
        on_ck = parity[None, :] == np.asarray(first_on_ck, dtype=bool)[:, None]
    saving = np.where(rising, parameters.recovery_rise_ps, parameters.recovery_fall_ps)
    gap = flip_gaps(flipped, carried) * parameters.ui_ps
    delay = delay - saving * np.exp(-(gap - parameters.ui_ps) / parameters.recovery_tau_ps)
    rise_ck, rise_ckb, fall_ck, fall_ckb = parameters.tx_launch_ps
    delay = delay + np.where(rising, np.where(on_ck, rise_ck, rise_ckb),
                             np.where(on_ck, fall_ck, fall_ckb))
    crossing = np.where(flipped, launch + delay, np.nan)
    edge = launch + np.where(on_ck, ck, ckb)
    setup_side = edge - parameters.setup_ps - crossing
    following = np.concatenate((crossing[..., 1:], np.full(crossing.shape[:-1] + (1,), np.nan)),
                               axis=-1)
    hold_side = following - edge - parameters.hold_ps
    with np.errstate(invalid="ignore"):
        violated = (setup_side < 0) | (hold_side < 0)
    received = np.where(violated, 1 - states, states)
    return received, crossing, setup_side, hold_side, on_ck


def simulate(parameters, bits, residual_mv=0.0, drive=1.0, aggressor_bits=None,
             residual_clock_mv=0.0, first_on_ck=True, latch_state=None, history=None,
             aggressor_history=None):
    """Runs a bit stream through the lane and returns what the flops capture.

    first_on_ck says whether bit 0 is launched on the edge that ck samples.
    latch_state is the latch's q before bit 0; by default it is the
    complement of bit 0, as the line's history is.
    """
    bits = _bit_array("bits", bits)
    if drive not in (0.5, 1.0):
        raise ValueError(f"drive must be 1.0 or 0.5, got {drive!r}")
    highs, lows = window_extremes(parameters, bits, drive, history, aggressor_bits,
                                  aggressor_history)
    clock = clock_offsets_ps(parameters, float(residual_clock_mv), drive)
    state = 1 - int(bits[0]) if latch_state is None else int(latch_state)
    states, overdrive, rising = _decide_one(highs, lows, float(residual_mv), parameters, state)
    received, crossing, setup_side, hold_side, on_ck = _sample(
        parameters, bits, states, overdrive, rising, clock, bool(first_on_ck))

    setup_values = setup_side[np.isfinite(setup_side)]
    hold_values = hold_side[np.isfinite(hold_side)]
    return LinkResult(
        received=received, errors=int(np.count_nonzero(received != bits)),
        setup_margin_ps=float(setup_values.min()) if setup_values.size else math.inf,
        hold_margin_ps=float(hold_values.min()) if hold_values.size else math.inf,
        crossing_ps=crossing, setup_side_ps=setup_side, hold_side_ps=hold_side,
        sampled_by_ck=on_ck, latch_state=int(states[-1]))


def _bit_array(name, values, empty=False, ndim=1):
    array = np.asarray(values)
    if array.ndim != ndim or (array.size == 0 and not empty):
        raise ValueError(f"{name} must be a {ndim}-D array of bits")
    if array.size and not ((array == 0) | (array == 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int64)


# ==============================================================================
# Analog side of the logic bench
# ==============================================================================

HISTORY_BITS = 16


class AnalogSide:
    """The 16 data receivers and the clock receiver, as the RX logic sees them.

    offsets_mv holds the raw offset of each receiver at the amplifier input
    (index 16 is the clock lane). Each data lane keeps its own line history
    and latch state, so successive calls continue one stream. first_on_ck
    says whether the first bit a lane receives is launched on the edge that
    ck samples; ser8 launches bit 0 of each byte on ck1g's falling edge,
    which ckb samples. Every receiver trims on the record's DAC table, or on
    its own where dac_mv gives one table for each of the 17.
    """

    def __init__(self, parameters, offsets_mv, first_on_ck=False, dac_mv=None):
        if not isinstance(parameters, Parameters):
            raise TypeError("parameters must be a link.Parameters")
        offsets = np.asarray(offsets_mv, dtype=float)
        if offsets.shape != (RECEIVERS,) or not np.isfinite(offsets).all():
            raise ValueError(f"offsets_mv must be {RECEIVERS} finite values")
        self.parameters = parameters
        self.offsets_mv = offsets
        self.first_on_ck = bool(first_on_ck)
        if dac_mv is None:
            dac_mv = [parameters.dac_mv] * RECEIVERS
        if len(dac_mv) != RECEIVERS:
            raise ValueError(f"dac_mv must hold a table for each of the {RECEIVERS} receivers")
        self.dac_mv = np.array([dac_table(table) for table in dac_mv])
        self.dac_mv.flags.writeable = False
        self.full_scale_mv = full_scale_mv(parameters.dac_mv)
        self.trim_range_mv = parameters.trim_range_mv
        self._correction = self.dac_mv - self.dac_mv[:, CODE_LIMIT:CODE_LIMIT + 1]
        self._shape = response_by_ui(parameters)
        self._clock = {}
        self.reset()

    def reset(self):
        """Forgets every lane's stream, as after the drivers stop."""
        self._bits = np.zeros((LANES, 1), dtype=np.int64)
        self._aggressor = np.zeros((LANES, 1), dtype=np.int64)
        self._state = np.zeros(LANES, dtype=np.int64)
        self._count = np.zeros(LANES, dtype=np.int64)
        self._since_flip = np.full(LANES, np.inf)

    def sign(self, receiver, code):
        """q of a released latch (1 high) at this code."""
        return int(self.residual_mv(receiver, code) < 0)

    def receive(self, lane, bits, code, half, aggressor_bits=None, clock_code=0):
        """Bits that one lane's flops capture for the serial bits sent, bit 0 first.

        Without aggressor_bits the neighbour holds its last level.
        """
        lane = self._index(lane, LANES)
        bits = _bit_array("bits", bits)
        if aggressor_bits is None:
            aggressor_bits = np.full(bits.size, self._aggressor[lane, -1])
        aggressor_bits = _bit_array("aggressor_bits", aggressor_bits)
        if aggressor_bits.size != bits.size:
            raise ValueError("aggressor_bits and bits differ in length")
        return self._run([lane], bits[None], aggressor_bits[None], [code], half, clock_code)[0]

    def receive_lanes(self, bits, codes, half, clock_code=0):
        """receive() for all 16 lanes at once; bits is 16 x n.

        The aggressor of lane k is lane k + 1, and of lane 15 lane 14.
        """
        bits = _bit_array("bits", bits, ndim=2)
        if bits.shape[0] != LANES:
            raise ValueError(f"bits must have {LANES} rows, got {bits.shape[0]}")
        if len(codes) != LANES:
            raise ValueError(f"codes must hold {LANES} codes")
        neighbours = np.r_[1:LANES, LANES - 2]
        return self._run(list(range(LANES)), bits, bits[neighbours], codes, half, clock_code)

    def clock_runs(self, code, half=False):
        """Whether the clock lane's latch follows the 1 GHz pattern at this code."""
        try:
            self._clock_offsets(code, half)
        except ClockStopped:
            return False
        return True

    def _clock_offsets(self, clock_code, half):
        drive = 0.5 if half else 1.0
        key = (self.residual_mv(CLOCK_RECEIVER, clock_code), drive)
        if key not in self._clock:
            self._clock[key] = clock_offsets_ps(self.parameters, *key)
        return self._clock[key]

    def _run(self, lanes, bits, aggressor, codes, half, clock_code):
        drive = 0.5 if half else 1.0
        clock = self._clock_offsets(clock_code, half)
        residual = np.array([self.residual_mv(lane, code) for lane, code in zip(lanes, codes)])
        highs, lows = _extremes(self._shape, bits, self._bits[lanes], drive,
                                self.parameters.aggressor_v_per_v, aggressor,
                                self._aggressor[lanes])
        states, overdrive, rising = _decide(highs, lows, residual, self.parameters,
                                            self._state[lanes])
        first_on_ck = (self._count[lanes] % 2 == 0) == self.first_on_ck
        received = _sample(self.parameters, bits, states, overdrive, rising, clock,
                           first_on_ck, self._since_flip[lanes])[0]
        flipped = np.isfinite(overdrive)
        last = np.where(flipped.any(axis=1), bits.shape[1] - 1 - np.argmax(flipped[:, ::-1], axis=1),
                        -1)
        self._since_flip[lanes] = np.where(last >= 0, bits.shape[1] - last,
                                           self._since_flip[lanes] + bits.shape[1])

        keep = HISTORY_BITS
        self._bits = self._store(self._bits, lanes, bits, keep)
        self._aggressor = self._store(self._aggressor, lanes, aggressor, keep)
        self._state[lanes] = states[:, -1]
        self._count[lanes] += bits.shape[1]
        return received

    @staticmethod
    def _store(table, lanes, new, keep):
        width = max(table.shape[1], min(keep, table.shape[1] + new.shape[1]))
        grown = np.concatenate((table, np.zeros((LANES, new.shape[1]), dtype=np.int64)), axis=1)
        grown[:, -new.shape[1]:] = grown[:, table.shape[1] - 1:table.shape[1]]
        grown[lanes, -new.shape[1]:] = new
        return grown[:, -width:]

    @staticmethod
    def _index(index, count):
        if isinstance(index, bool) or not isinstance(index, (int, np.integer)) \
                or not 0 <= index < count:
            raise ValueError(f"index must be 0..{count - 1}, got {index!r}")
        return int(index)

    def residual_mv(self, receiver, code):
        """residual_offset_mv of one receiver, on its table as checked once."""
        receiver = self._index(receiver, RECEIVERS)
        return float(self.offsets_mv[receiver] - self._correction[receiver, _code_index(code)])
