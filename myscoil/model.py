# ==============================================================================
# model.py                       model command: blocks, link, bathtub, training
# ==============================================================================

"""The model's steps at one corner, for the model and lane commands."""

import argparse
import math
import operator
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import logsumexp

from myscoil import bathtub, blocks, link, logic_bench, plan

ROOT = Path(__file__).resolve().parent.parent

PRBS7_BITS = 127 * 4
LONG_BITS = 100_000
AGGRESSOR_SEED = 0x1FF       # PRBS9 for the neighbour, never the data's polynomial


@dataclass
class ModelResult:
    parameters: link.Parameters
    offsets_mv: np.ndarray       # raw offset of receivers 0 to 16 at the amplifier input
    codes: tuple                 # trim code of receivers 0 to 16
    train_us: float              # NaN when training was not run
    prbs7: link.LinkResult       # PRBS7 with a PRBS9 neighbour, None without a sampling clock
    long: link.LinkResult        # the long run of the same, None without a sampling clock
    sigma_ps: float              # random spread of a transition against its edge
    slope_mv_per_ps: float
    transition_density: float
    timing_margin_ui: float
    setup_margin_ber_ps: float   # each side at the target rate, worse flop
    hold_margin_ber_ps: float
    assumptions: list

    @property
    def clocked(self):
        return self.long is not None

    @property
    def setup_margin_ps(self):
        return self.long.setup_margin_ps if self.clocked else math.nan

    @property
    def hold_margin_ps(self):
        return self.long.hold_margin_ps if self.clocked else math.nan

    @property
    def errors(self):
        return self.prbs7.errors + self.long.errors


# ==============================================================================
# Streams
# ==============================================================================

def prbs9(count, seed=AGGRESSOR_SEED):
    """x^9 + x^5 + 1, bit 0 first."""
    state = seed
    bits = np.empty(count, dtype=np.int64)
    for index in range(count):
        bits[index] = (state >> 8) & 1
        feedback = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | feedback) & 0x1FF
    return bits


class PulseBelowThreshold(ValueError):
    pass


def pulse_slope_mv_per_ps(parameters, drive=1.0):
    """Slope of the decision pulse where its leading edge crosses the threshold."""
    pulse = link.decision_response(parameters) * drive
    peak = int(np.argmax(pulse))
    leading = pulse[:peak + 1]
    above = np.flatnonzero(leading >= parameters.threshold_rise_mv)
    if above.size == 0 or above[0] == 0:
        raise PulseBelowThreshold("the pulse does not cross the threshold on its leading edge")
    index = above[0]
    return float((leading[index] - leading[index - 1]) / parameters.response_step_ps)


def trim_code(dac_mv, offset_mv):
    """The code whose DAC correction lies nearest this offset, the lower code on a tie."""
    table = link.dac_table(dac_mv)
    correction = table - table[plan.CODE_LIMIT]
    return int(np.argmin(np.abs(offset_mv - correction))) - plan.CODE_LIMIT


# ==============================================================================
# Steps
# ==============================================================================

def link_runs(parameters, residual_mv, residual_clock_mv, drive=1.0, long_bits=None):
    long_bits = LONG_BITS if long_bits is None else int(long_bits)
    if long_bits < PRBS7_BITS:
        raise ValueError(f"the long run needs at least {PRBS7_BITS} bits, got {long_bits}")
    data = blocks.prbs7(long_bits)
    neighbour = prbs9(long_bits)
    short = link.simulate(parameters, data[:PRBS7_BITS], residual_mv, drive,
                          neighbour[:PRBS7_BITS], residual_clock_mv, first_on_ck=False)
    long = link.simulate(parameters, data, residual_mv, drive, neighbour, residual_clock_mv,
                         first_on_ck=False)
    return short, long


def bathtub_of(parameters, long, drive=1.0):
    slope = pulse_slope_mv_per_ps(parameters, drive)
    sigma = bathtub.timing_sigma_ps(bathtub.RANDOM_JITTER_PS, parameters.noise_mv_rms, slope)
    density = float(np.mean(np.isfinite(long.crossing_ps)))
    margin = bathtub.timing_margin_ui(long.setup_side_ps, long.hold_side_ps, long.sampled_by_ck,
                                      parameters.ui_ps, sigma, density)
    sides = []
    for flop in (True, False):
        chosen = long.sampled_by_ck == flop
        setup = bathtub.Side.from_margins(long.setup_side_ps[chosen])
        hold = bathtub.Side.from_margins(long.hold_side_ps[chosen])
        sides.append(bathtub.opening_ps(setup, hold, sigma, density))
    setup_ber = min(-earliest for earliest, _ in sides)
    hold_ber = min(latest for _, latest in sides)
    notes = bathtub.assumptions(bathtub.RANDOM_JITTER_PS, parameters.noise_mv_rms, slope, sigma,
                                density)
    return slope, sigma, density, margin, setup_ber, hold_ber, notes


def log10_rate_at_edge(long, sigma_ps, density):
    """log10 of the bathtub's error rate at the present sampling edges, over the whole stream.

    Each flop's rate is taken at its own edge and weighted by the share of
    the bits that it samples. The sum is taken in the log domain, so a rate
    below the smallest float still prints its exponent. NaN where there is
    no random spread to use.
    """
    if not (math.isfinite(sigma_ps) and math.isfinite(density)):
        return math.nan
    if sigma_ps <= 0 or not 0 < density <= 1:
        raise ValueError(f"sigma_ps {sigma_ps!r} and density {density!r} are out of range")
    on_ck = np.asarray(long.sampled_by_ck, dtype=bool)
    if on_ck.size == 0:
        raise ValueError("the long run holds no bits")
    terms = []
    for flop in (True, False):
        chosen = on_ck == flop
        if not chosen.any():
            continue
        setup = bathtub.Side.from_margins(long.setup_side_ps[chosen])
        hold = bathtub.Side.from_margins(long.hold_side_ps[chosen])
        share = np.count_nonzero(chosen) / on_ck.size
        terms.append(math.log(share) + bathtub.log_ber(setup, hold, 0.0, sigma_ps, density))
    return float(logsumexp(terms)) / math.log(10)


def observed_rate(errors, bits):
    """Errors over bits, or the 95 % upper bound 3 / bits where none were seen."""
    try:
        if isinstance(errors, bool) or isinstance(bits, bool):
            raise TypeError
        errors, bits = operator.index(errors), operator.index(bits)
    except TypeError:
        raise ValueError(f"errors and bits must be whole counts, got {errors!r} and {bits!r}") \
            from None
    if bits <= 0 or not 0 <= errors <= bits:
        raise ValueError(f"{errors} errors in {bits} bits is not a count")
    return (errors if errors else 3) / bits


def receiver_trims(corner, parameters):
    """Raw offsets and DAC tables of the 17 receivers: the lane's own at a mismatch sample.

    Without a mismatch seed every receiver has the chain's own offset and
    DAC. With one, the lane's data and clock receivers are read from the
    lane's deck, and the 15 other data lanes take the data receiver's offset
    and table. Returns (offsets, tables).
    """
    if not os.environ.get("SIGNOFF_SEED"):
        return (np.full(plan.RECEIVERS, parameters.offset_mv),
                np.tile(parameters.dac_mv, (plan.RECEIVERS, 1)))
    (data, clock), (data_dac, clock_dac) = blocks.lane_trims(corner)
    offsets = np.full(plan.RECEIVERS, data)
    offsets[plan.CLOCK_RECEIVER] = clock
    tables = np.tile(data_dac, (plan.RECEIVERS, 1))
    tables[plan.CLOCK_RECEIVER] = clock_dac
    return offsets, tables


def train(side):
    """train_us and the 17 codes that the real logic finds on this analog side."""
    result = logic_bench.train(side)
    print(f"cpu_s_training = {result.simulation_cpu_s:.1f}")
    train_us = result.train_us
    if result.failed_checks:
        print(f"# training failed its checks: {', '.join(result.failed_checks)}")
    if not math.isfinite(train_us):
        # A slice that never trains must still print a failing figure, so the
        # time simulated stands in as a bound that training did not meet.
        print(f"# training did not complete in the {logic_bench.TRAIN_GIVE_UP_US:g} us "
              "simulated; train_us is given as that time")
        train_us = logic_bench.TRAIN_GIVE_UP_US
    return train_us, tuple(int(code) for code in result.codes)


def run(corner, rflop=None, training=True, long_bits=None):
    """Block runs, link, bathtub and training at this corner."""
    parameters = blocks.measure(corner, rflop)
    offsets, tables = receiver_trims(corner, parameters)
    side = link.AnalogSide(parameters, offsets, dac_mv=tables)

    train_us = math.nan
    if training:
        train_us, codes = train(side)
    else:
        codes = tuple(trim_code(table, offset) for table, offset in zip(tables, offsets))

    # A clock receiver left outside its pulses gives the flops no clock, so the
    # link has no margin to measure. Its figures are then NaN, which fail.
    if not side.clock_runs(codes[plan.CLOCK_RECEIVER]):
        print(f"# the clock receiver does not follow its pulses at code "
              f"{codes[plan.CLOCK_RECEIVER]}, so the link model has no sampling clock")
        return ModelResult(parameters=parameters, offsets_mv=offsets, codes=codes,
                           train_us=train_us, prbs7=None, long=None, sigma_ps=math.nan,
                           slope_mv_per_ps=math.nan, transition_density=math.nan,
                           timing_margin_ui=math.nan, setup_margin_ber_ps=math.nan,
                           hold_margin_ber_ps=math.nan, assumptions=[])

    started = time.process_time()
    residual = side.residual_mv(0, codes[0])
    residual_clock = side.residual_mv(plan.CLOCK_RECEIVER, codes[plan.CLOCK_RECEIVER])
    short, long = link_runs(parameters, residual, residual_clock, long_bits=long_bits)
    # A data pulse that stays below the threshold gives no slope to turn the
    # noise into time, so the figures at an error rate are NaN, which fail.
    try:
        slope, sigma, density, margin, setup_ber, hold_ber, notes = bathtub_of(parameters, long)
    except PulseBelowThreshold as error:
        print(f"# {error}, so the model gives no margin at an error rate")
        slope = sigma = margin = setup_ber = hold_ber = math.nan
        density = float(np.mean(np.isfinite(long.crossing_ps)))
        notes = []
    print(f"cpu_s_link = {time.process_time() - started:.1f}")
    return ModelResult(parameters=parameters, offsets_mv=offsets, codes=codes, train_us=train_us,
                       prbs7=short, long=long, sigma_ps=sigma, slope_mv_per_ps=slope,
                       transition_density=density, timing_margin_ui=margin,
                       setup_margin_ber_ps=setup_ber, hold_margin_ber_ps=hold_ber,
                       assumptions=notes)


# ==============================================================================
# Agreement with the transistors
# ==============================================================================

def model_error_pct(model_margins, transistor_margins, floor_ps=10.0):
    """The model's sampling margin against the transistors', in percent.

    Both arguments are (setup_ps, hold_ps). The side compared is the
    transistors' worse one, and the error is the model's margin on that side
    less the transistors', over the transistors' margin. Where the
    transistors' margin is below floor_ps (small, zero or negative), the
    error is taken over floor_ps instead, so a few ps of difference near zero
    do not read as hundreds of percent. The result is a magnitude.
    """
    model_setup, model_hold = (float(value) for value in model_margins)
    setup, hold = (float(value) for value in transistor_margins)
    for value in (model_setup, model_hold, setup, hold):
        if not math.isfinite(value):
            raise ValueError("every margin must be finite")
    if not (math.isfinite(floor_ps) and floor_ps > 0):
        raise ValueError("floor_ps must be positive")
    if setup <= hold:
        model, transistors = model_setup, setup
    else:
        model, transistors = model_hold, hold
    return 100.0 * abs(model - transistors) / max(transistors, floor_ps)


# ==============================================================================
# Command
# ==============================================================================

def print_result(result):
    for line in result.assumptions:
        print(line)
    print(f"train_us = {result.train_us:.4g}" if math.isfinite(result.train_us)
          else "model: training was not run")
    print(f"timing_margin_ui = {result.timing_margin_ui:.4f}")
    print(f"setup_margin_ps = {result.setup_margin_ps:.2f}")
    print(f"hold_margin_ps = {result.hold_margin_ps:.2f}")
    print(f"setup_margin_ber_ps = {result.setup_margin_ber_ps:.2f}")
    print(f"hold_margin_ber_ps = {result.hold_margin_ber_ps:.2f}")
    if result.clocked:
        print(f"errors = {result.errors}")
        print(f"bits = {result.prbs7.received.size + result.long.received.size}")
    print(f"sigma_ps = {result.sigma_ps:.3f}")
    print(f"code_data = {result.codes[0]}")
    print(f"code_clock = {result.codes[plan.CLOCK_RECEIVER]}")
    print(f"offset_data_mv = {result.offsets_mv[0]:.3f}")
    print(f"offset_clock_mv = {result.offsets_mv[plan.CLOCK_RECEIVER]:.3f}")


def bit_count(text):
    """Bit count of the long run, from the command line."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < PRBS7_BITS:
        raise argparse.ArgumentTypeError(f"the long run needs at least {PRBS7_BITS} bits")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m myscoil.model")
    parser.add_argument("--no-training", action="store_true",
                        help="take each code from the model's offset instead of the logic")
    parser.add_argument("--plot", metavar="PATH",
                        help="where to draw the bathtub (default: bathtub.png in the work folder)")
    parser.add_argument("--bits", type=bit_count, default=None,
                        help=f"bits of the long run (default {LONG_BITS})")
    arguments = parser.parse_args(argv)
    corner = plan.corner_from_environment()
    started = time.process_time()
    try:
        result = run(corner, training=not arguments.no_training, long_bits=arguments.bits)
    except (blocks.BlockError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    blocks.print_parameters(result.parameters)
    print_result(result)
    draw_bathtub(result, ROOT / arguments.plot if arguments.plot
                 else corner.workdir / "bathtub.png")
    print(f"cpu_s_model_python = {time.process_time() - started:.1f}")
    return 0


def draw_bathtub(result, path):
    """The bathtub of the model's long run, where it has a timing margin."""
    if not math.isfinite(result.timing_margin_ui):
        return
    corner_name = os.environ.get("SIGNOFF_CORNER", "unknown")
    bathtub.plot(result.long.setup_side_ps, result.long.hold_side_ps,
                 result.long.sampled_by_ck, result.parameters.ui_ps, result.sigma_ps,
                 result.transition_density, path,
                 f"link model at {corner_name}, {result.long.received.size} bits, "
                 f"{result.sigma_ps:.1f} ps rms random")


if __name__ == "__main__":
    sys.exit(main())
