# ==============================================================================
# lane.py                       transistor lane from calibration to PRBS7 data
# ==============================================================================

"""Runs the whole transistor lane at one corner and prints its figures.

Invoked by the sign-off tool as a command bench, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD in the environment.
"""

import argparse
import math
import resource
import sys

import numpy as np

from myscoil import measure, model, netlist, plan, spice, stimulus

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Offsets of less than one word either side of the planned latency are searched.
OFFSETS = [0, -1, 1, -2, 2, -3, 3, -4, 4, -5, 5, -6, 6, -7, 7]


def compare_words(sent_bits, word_times, words):
    """Errors of the received words against the sent stream at the stated latency.

    word_times are the ck250_rx rising edges that loaded the words (N x 8, q0
    the earliest). Word k is compared with sent bits m0 + 8k + offset .. + 7,
    where m0 follows from the first edge and plan.LATENCY_UI, for each offset in
    OFFSETS. The words are read in the des8 order only (q0 the earliest, even
    positions from the ck flop), never rotated or reordered. Returns (errors,
    compared, offset) at the offset with the fewest errors, ties going to the
    smaller offset.
    """
    sent = measure._bits("sent_bits", sent_bits)
    words = measure._bits("words", words, ndim=2)
    word_times = measure._sorted("word_times", measure._vector("word_times", word_times))
    if words.shape[1] != 8 or words.shape[0] != word_times.size:
        raise ValueError(f"words must be {word_times.size} x 8, got {words.shape}")
    spacing = np.diff(word_times)
    if spacing.size and np.abs(spacing - plan.WORD_PERIOD).max() > plan.UI / 2:
        raise RuntimeError("the word clock lost its period during the comparison")

    first = int(round((word_times[0] - plan.SEND_START) / plan.UI - plan.LATENCY_UI))
    received = words.reshape(-1)
    best = None
    for offset in OFFSETS:
        start = first + offset
        if start < 0 or start + received.size > sent.size:
            raise ValueError(f"sent bits {start}..{start + received.size - 1} are not in the "
                             f"sent stream of {sent.size}")
        errors = int(np.count_nonzero(received != sent[start:start + received.size]))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best[0], int(received.size), best[1]


SUPPLY_LIMIT_A = 0.2           # far above any supply current of the lane


def check_levels(table, vdd):
    """Raises where a waveform leaves the supply range, as after a false operating point."""
    for name, values in table.items():
        if name.startswith("v(") and (values.min() < -0.5 or values.max() > vdd + 0.5):
            raise RuntimeError(f"{name} reaches {values.min():.3g}..{values.max():.3g} V")
        if name.startswith("i(") and np.abs(values).max() > SUPPLY_LIMIT_A:
            raise RuntimeError(f"{name} reaches {np.abs(values).max():.3g} A")


def lane_figures(table, sent_bits, setup, hold, vdd):
    time = table["time"]
    level = vdd / 2
    check_levels(table, vdd)

    # clock edges while the latches are released
    released = table["v(rel)"] > level
    cal_edges = 0
    for clock in ("v(xlane.ck)", "v(xlane.ckb)"):
        rises = measure.edges(time, table[clock], level, +1)
        cal_edges += int(np.count_nonzero(np.interp(rises, time, released.astype(float)) > 0.5))

    # words, read half a word after each ck250_rx rising edge
    word_edges = measure.edges(time, table["v(ck250_rx)"], level, +1)
    word_edges = word_edges[(word_edges > plan.COMPARE_FROM)
                            & (word_edges < time[-1] - plan.WORD_PERIOD / 2)]
    if len(word_edges) < plan.COMPARED_WORDS:
        raise RuntimeError(f"ck250_rx has {len(word_edges)} rising edges after "
                           f"{plan.COMPARE_FROM * 1e9:.0f} ns, {plan.COMPARED_WORDS} needed")
    word_edges = word_edges[:plan.COMPARED_WORDS]
    words = np.column_stack([measure.sample(time, table[f"v(q{index})"],
                                            word_edges + plan.WORD_PERIOD / 2, level)
                             for index in range(8)])
    errors, compared, offset = compare_words(sent_bits, word_edges, words)

    # sampling margins at both retiming flops, from the send time of the first bit compared
    margin_from = word_edges[0] - plan.LATENCY_UI * plan.UI
    transitions = np.sort(np.concatenate([measure.crossings(time, table[name], level)[0]
                                          for name in ("v(xlane.dq)", "v(xlane.dqb)")]))
    transitions = transitions[transitions > margin_from - 2 * plan.UI]
    setup_margin = hold_margin = None
    for clock in ("v(xlane.ck)", "v(xlane.ckb)"):
        edges = measure.edges(time, table[clock], level, +1)
        edges = edges[(edges > margin_from) & (edges < word_edges[-1])]
        one_setup, one_hold, _, _ = measure.sampling_margins(edges, transitions, setup, hold)
        setup_margin = one_setup if setup_margin is None else min(setup_margin, one_setup)
        hold_margin = one_hold if hold_margin is None else min(hold_margin, one_hold)

    # differential crossings at the flop pins against the next clock edge
    spread = measure.crossing_spread(time, table["v(xlane.dq)"], table["v(xlane.dqb)"],
                                     table["v(xlane.ck)"], table["v(xlane.ckb)"], level,
                                     margin_from, word_edges[-1])

    # energy a bit over whole words, data lane plus a sixteenth of the clock path
    start, stop = word_edges[0], word_edges[-1]
    data = sum(measure.energy_from_ngspice_source(time, table[f"i(v{name})"], vdd, start, stop)
               for name in ("txd", "rxd"))
    clock = sum(measure.energy_from_ngspice_source(time, table[f"i(v{name})"], vdd, start, stop)
                for name in ("txc", "rxc"))
    bits_in_window = (stop - start) / plan.UI

    return {"errors": errors, "bits": compared, "latency_offset_bits": offset,
            "cal_ck_edges": cal_edges,
            "setup_margin_ps": setup_margin * 1e12, "hold_margin_ps": hold_margin * 1e12,
            "crossing_spread_ps": spread * 1e12,
            "energy_pj": (data + clock / 16) / bits_in_window * 1e12}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def transistor_lane(corner, half, setup, hold, codes):
    """Runs the lane deck at this corner with the codes (data, clock) and returns its figures."""
    data_words, aggressor_words = stimulus.words_from_rtl(plan.words_needed(),
                                                               corner.workdir / "rtl")
    aggressor_bits = stimulus.bits_of(aggressor_words)
    sent_bits = stimulus.bits_of(data_words)

    # A table left by an earlier run must never stand in for this one
    (corner.workdir / "lane.dat").unlink(missing_ok=True)
    deck = netlist.lane_deck(corner, data_words, aggressor_bits, half, codes)
    log, cpu = spice.run_ngspice(deck, "lane", corner.workdir)
    steps = spice.step_counts(log)

    table = measure.read_ngspice_table(corner.workdir / "lane.dat", ["time"] + netlist.PROBES)
    results = {"code_data": codes[0], "code_clock": codes[1]}
    results.update(lane_figures(table, sent_bits, setup, hold, corner.vdd))
    results["lane_cpu_s"] = cpu
    results["simulated_ui"] = plan.simulated_ui()
    results["cpu_s_per_ui"] = cpu / plan.simulated_ui()
    results.update({f"lane_{key}": value for key, value in steps.items()})
    return results


def cpu_seconds():
    """User and system time of this process and every child that has ended."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m myscoil.lane")
    parser.add_argument("command", nargs="?", default="lane", choices=["lane", "model"])
    parser.add_argument("--half", action="store_true", help="half-drive mode")
    parser.add_argument("--bits", type=model.bit_count, default=None,
                        help=f"bits of the model's long run (default {model.LONG_BITS})")
    arguments = parser.parse_args(argv)
    corner = plan.corner_from_environment()

    # flop window, block runs, link model and training
    started = cpu_seconds()
    result = model.run(corner, long_bits=arguments.bits)
    flop = result.parameters
    rflop = (flop.setup_ps, flop.hold_ps, flop.clk_q_ps)
    print_figures({"rflop_setup_ps": rflop[0], "rflop_hold_ps": rflop[1],
                   "rflop_clk_q_ps": rflop[2]})
    codes = (int(result.codes[0]), int(result.codes[plan.CLOCK_RECEIVER]))
    print_figures({"train_us": result.train_us, "timing_margin_ui": result.timing_margin_ui,
                   "model_setup_margin_ps": result.setup_margin_ps,
                   "model_hold_margin_ps": result.hold_margin_ps,
                   "code_data": codes[0], "code_clock": codes[1],
                   "model_cpu_s": cpu_seconds() - started})
    if arguments.command == "model":
        if result.clocked:
            print_figures({"long_errors": result.long.errors,
                           "long_bits": result.long.received.size,
                           "long_ber": model.observed_rate(result.long.errors,
                                                           result.long.received.size),
                           "bathtub_log10_ber": model.log10_rate_at_edge(
                               result.long, result.sigma_ps, result.transition_density)})
        model.draw_bathtub(result, corner.workdir / "bathtub.png")
        return 0
    if not math.isfinite(result.setup_margin_ps) or not math.isfinite(result.hold_margin_ps):
        raise RuntimeError("the link model gave no sampling margin to compare the lane with")

    # transistor lane with the codes that the logic found
    results = transistor_lane(corner, arguments.half, rflop[0] * 1e-12, rflop[1] * 1e-12, codes)
    del results["code_data"], results["code_clock"]
    results["model_error_pct"] = model.model_error_pct(
        (result.setup_margin_ps, result.hold_margin_ps),
        (results["setup_margin_ps"], results["hold_margin_ps"]))
    print_figures(results)
    if results["cal_ck_edges"] != 0:
        raise RuntimeError("clktree gave an edge while the latches were released")
    return 0


if __name__ == "__main__":
    sys.exit(main())
