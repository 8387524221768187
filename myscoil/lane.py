# ==============================================================================
# lane.py                       transistor lane from calibration to PRBS7 data
# ==============================================================================

"""Runs the whole transistor lane at one corner and prints its figures.

Invoked by the sign-off tool as a command bench, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD in the environment.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from myscoil import measure, stimulus
from myscoil import reuse as shared

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Timing of the run
# ------------------------------------------------------------------------------

UI               = 0.5e-9      # 2 Gb/s
WORD_PERIOD      = 4e-9        # 8 bits at 250 MHz
FIRST_CK250_RISE = 4e-9        # every bench phase rises here; ck1g and ck500 also before
WORD_START       = 2e-9        # words change at ck250's falling edge
SEND_START       = FIRST_CK250_RISE + 3.5e-9   # d0 of word 0 leaves ser8 on ck1g falling
CLOCK_EDGE       = 30e-12      # ramp of the bench phases, 24 ps from 10 to 90 %
DATA_EDGE        = 40e-12      # ramp of the bench words, 32 ps from 10 to 90 %
CONTROL_EDGE     = 100e-12     # logic outputs
SOURCE_OHMS      = 50          # bench source impedance
CONTROL_OHMS     = 1000        # logic outputs driving en, rel, clken, rst and codes
LOAD_F           = 3e-15       # FIFO pin and wire on each des8 output
AGGRESSOR_DELAY  = 100e-12     # aggressor launch after ck1g, as the data lane's
MAX_STEP         = 25e-12      # transient step limit

# The logic's sequence, in one transient from the calibration state. The
# divider's first word after clken carries no data, so the comparison starts
# at the third word edge (20.5 ns at tt, 21 ns at ss). At ss the words of the
# second and third edges already read without error.
REL_FALL         = 2e-9
EN_RISE          = 2.5e-9
RST_FALL         = 9.5e-9
CLKEN_RISE       = 11.5e-9
COMPARE_FROM     = 18.5e-9     # first word edge compared comes after this
COMPARED_WORDS   = 32          # 256 bits


@dataclass
class Corner:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float


def corner_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set; run it through signoff")
    corner = Corner(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SystemExit(f"lane: {path} does not exist")
    corner.workdir.mkdir(parents=True, exist_ok=True)
    return corner


def run_stop():
    """End of the transient, which at ss comes 1.5 ns after the last word is read."""
    return COMPARE_FROM + (COMPARED_WORDS + 0.5) * WORD_PERIOD


def words_needed():
    """Data words that cover every bit sent up to the end of the run."""
    return math.ceil((run_stop() - WORD_START) / WORD_PERIOD) + 1


def aggressor_bits_needed():
    return math.ceil((run_stop() - 1e-9) / UI) + 1


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such command|unable to open|could not find|"
                         r"redefinition of \.subckt", re.I | re.M)


def check_log(text, source="ngspice"):
    """Raises on any error line of an ngspice log.

    A redefined subcircuit counts as an error, because a model line read
    after the corner's header replaces its devices and the run goes on.
    """
    bad = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if bad:
        raise RuntimeError(f"{source} reported errors: {bad[:3]}")
    return text


def run_ngspice(deck_text, name, corner, reuse=True):
    """Runs one deck in the work folder. Returns its log and the CPU seconds it used.

    With reuse, a deck that ran with identical inputs earlier in the same
    sign-off run is not run again: its log and output files are copied, and
    the CPU seconds returned are 0.
    """
    deck = (corner.workdir / f"{name}.sp").resolve()
    log = corner.workdir / f"{name}.log"
    deck.write_text(deck_text)
    folder = shared.shared_folder(corner.workdir) if reuse else None
    key = shared.deck_key(deck_text, name, corner.workdir) if folder else None
    record = shared.claim(folder, key) if folder else None
    if record is not None:
        shared.fetch(folder, key, corner.workdir)
        print(f"# {name}: the same deck ran in {record['folder']}; its results are used")
        text = log.read_text()
        check_log(text, f"ngspice on {deck} (log {log})")
        return text, 0.0

    try:
        # wait4 gives this child's own CPU time, also while other decks run beside it
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=corner.workdir,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        text = log.read_text()
        if process.returncode != 0:
            raise RuntimeError(f"ngspice exited {process.returncode} on {deck}; see {log}")
        check_log(text, f"ngspice on {deck} (log {log})")
        if folder:
            shared.store(folder, key, shared.outputs(name, corner.workdir),
                         {"folder": str(corner.workdir.resolve()), "cpu_s": cpu})
    finally:
        if folder:
            shared.release(folder, key)
    return text, cpu


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


# ------------------------------------------------------------------------------
# Embedded benches
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)", re.I)
LIBRARY = re.compile(r"^\s*\.lib\b", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def defined_subcircuits(text):
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def embedded_body(bench_text, netlist_text, bench_folder=ROOT / "benches"):
    """A bench deck without its title, model lines or cells that the netlist holds.

    Every .lib line goes. An .include goes when it points into the kit or at
    a file whose subcircuits the corner's netlist already defines. Any other
    include is kept with its path made absolute.
    """
    lines = bench_text.splitlines()
    if not lines:
        raise ValueError("the bench deck is empty")
    held = defined_subcircuits(netlist_text)
    kit = os.environ.get("PDK_ROOT")
    kept = []
    for line in lines[1:]:
        if LIBRARY.match(line):
            continue
        match = INCLUDE.match(line)
        if match:
            path = Path(match[2].strip("'\""))
            if not path.is_absolute():
                candidates = [bench_folder / path, ROOT / path]
                path = next((item for item in candidates if item.is_file()), candidates[0])
            if (kit and str(path).startswith(kit)) or "ihp-sg13g2" in str(path):
                continue
            if not path.is_file():
                raise FileNotFoundError(f"the bench includes {path}, which does not exist")
            if defined_subcircuits(path.read_text()) <= held:
                continue
            line = f".include {path.resolve()}"
        kept.append(line)
    return "\n".join(kept) + "\n"


def rflop_window(corner):
    """setup_ps, hold_ps and clk_q_ps of rflop at its pins, and the CPU seconds taken."""
    body = embedded_body((ROOT / "benches/rflop.sp").read_text(), corner.netlist.read_text())
    text, cpu = run_ngspice(f"rflop window\n.include {corner.header}\n.include {corner.netlist}\n"
                            f"{body}", "rflop", corner)
    found = figures(text)
    missing = [name for name in ("setup_ps", "hold_ps", "clk_q_ps") if name not in found]
    if missing:
        raise RuntimeError(f"the rflop bench printed no {', '.join(missing)}")
    return (found["setup_ps"], found["hold_ps"], found["clk_q_ps"]), cpu


# ------------------------------------------------------------------------------
# Lane netlist
# ------------------------------------------------------------------------------

UPPER_LEVELS = ["circuits/ser8.sp", "circuits/des8.sp", "circuits/rx_div.sp", "circuits/lane.sp"]
CODE_BITS = ["sgn", "c0", "c1", "c2", "c3", "c4"]
PHASES = {"ck250": (4e-9, FIRST_CK250_RISE, 0.0), "ck500": (2e-9, 2e-9, 0.0),
          "ck1g": (1e-9, 1e-9, 0.0), "ck1gb": (1e-9, 1.5e-9, 0.0),
          "ck1gq": (1e-9, 1e-9, 250e-12)}
PROBES = ["v(xlane.dq)", "v(xlane.dqb)", "v(xlane.ck)", "v(xlane.ckb)", "v(ck250_rx)",
          "v(rel)"] + [f"v(q{index})" for index in range(8)] + \
         ["i(vtxd)", "i(vtxc)", "i(vrxd)", "i(vrxc)"]


def lane_ports(text=None):
    """Port names of the lane subcircuit, read from circuits/lane.sp."""
    if text is None:
        text = (ROOT / "circuits/lane.sp").read_text()
    match = re.search(r"^\s*\.subckt\s+lane\s+(.*?)^(?!\+)", text + "\n", re.I | re.M | re.S)
    if not match:
        raise ValueError("no .subckt lane in the lane netlist")
    ports = match[1].replace("\n+", " ").split()
    if len(set(ports)) != len(ports):
        raise ValueError(f"the lane repeats a port: {ports}")
    return ports


def code_levels(code, vdd):
    """Levels of sgn, c0..c4 for a signed code (sign and magnitude, sgn = 1 for negative)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > 31:
        raise ValueError(f"a code must be an integer in -31..31, got {code!r}")
    bits = [int(code < 0)] + [(abs(int(code)) >> index) & 1 for index in range(5)]
    return [bit * vdd for bit in bits]


def control_pwl(vdd, changes, start_level):
    """A logic output that starts at start_level and toggles at each time in changes."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for moment in changes:
        points.append((moment, level * vdd))
        level = 1 - level
        points.append((moment + CONTROL_EDGE, level * vdd))
    return stimulus.step_pwl(points)


def lane_netlist(corner, data_words, aggressor_bits, half, codes):
    """The lane deck's circuit part: includes, sources, aggressor and lane.

    The caller writes the title line before it and its own .control and .end
    after it. At time 0 the lane is in the calibration state (rel high, en
    low, clken low, rst high, codes applied), so an operating point taken here
    is that state. The code sources are DC sources vk_<bit>_<receiver>
    (bit sgn, c0..c4, receiver d or c) that a control script can alter.
    """
    vdd = corner.vdd
    data_words = np.asarray(data_words)
    if data_words.ndim != 1 or data_words.size < words_needed():
        raise ValueError(f"the lane needs {words_needed()} data words, got {data_words.size}")
    aggressor_bits = np.asarray(aggressor_bits)
    if aggressor_bits.ndim != 1 or aggressor_bits.size < aggressor_bits_needed():
        raise ValueError(f"the lane needs {aggressor_bits_needed()} aggressor bits, "
                         f"got {aggressor_bits.size}")
    if len(codes) != 2:
        raise ValueError(f"codes must be (data, clock), got {codes!r}")
    ports = lane_ports()

    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in UPPER_LEVELS]

    lines.append("* ---- supplies")
    for name in ("txd", "txc", "rxd", "rxc", "bench"):
        lines.append(f"v{name} vdd_{name} 0 {vdd}")

    lines.append("* ---- bench phases and words")
    for name, (period, first, delay) in PHASES.items():
        text = stimulus.smooth_clock(period, first, CLOCK_EDGE, 0.0, vdd, delay=delay)
        lines.append(f"bs_{name} s_{name} 0 {text}")
        lines.append(f"rs_{name} s_{name} {name}_in {SOURCE_OHMS}")
    for bit in range(8):
        text = stimulus.smooth_word(data_words, bit, WORD_START, WORD_PERIOD, DATA_EDGE, 0.0, vdd)
        lines.append(f"bs_d{bit} s_d{bit} 0 {text}")
        lines.append(f"rs_d{bit} s_d{bit} d{bit} {SOURCE_OHMS}")

    lines.append("* ---- controls from the logic")
    sequence = {"rel": ([REL_FALL], 1), "en": ([EN_RISE], 0), "clken": ([CLKEN_RISE], 0),
                "rst": ([RST_FALL], 1)}
    for name, (changes, start) in sequence.items():
        if name not in ports:
            continue
        lines.append(f"vk_{name} k_{name} 0 {control_pwl(vdd, changes, start)}")
        lines.append(f"rk_{name} k_{name} {name} {CONTROL_OHMS}")
    lines.append(f"vk_half k_half 0 dc {vdd if half else 0}")
    lines.append(f"rk_half k_half half {CONTROL_OHMS}")
    for receiver, code in zip(("d", "c"), codes):
        for bit, level in zip(CODE_BITS, code_levels(code, vdd)):
            lines.append(f"vk_{bit}_{receiver} k_{bit}_{receiver} 0 dc {level:.6g}")
            lines.append(f"rk_{bit}_{receiver} k_{bit}_{receiver} {bit}_{receiver} {CONTROL_OHMS}")

    lines.append("* ---- aggressor: the neighbour's driver, on en and half as every driver")
    text = stimulus.smooth_serial(aggressor_bits, 1e-9 + AGGRESSOR_DELAY, UI, DATA_EDGE, 0.0, vdd)
    lines.append(f"bs_agg s_agg 0 {text}")
    lines.append(f"rs_agg s_agg agg_in {SOURCE_OHMS}")
    lines.append("xaggbuf agg_in agg vdd_bench 0 clkbuf")
    lines.append("xaggdrv agg en half ap_d an_d vdd_bench 0 tx_driver")
    lines.append("* an idle neighbour's bridge shorts its spiral to the supply")
    lines.append("rnb_p ap_c vdd_bench 10")
    lines.append("rnb_n an_c vdd_bench 10")

    lines.append("* ---- lane")
    known = {f"d{bit}" for bit in range(8)} | {f"{name}_in" for name in PHASES} | \
            {"en", "half", "rel", "clken", "rst", "ap_d", "an_d", "ap_c", "an_c", "ck250_rx",
             "vdd_txd", "vdd_txc", "vdd_rxd", "vdd_rxc", "vss"} | \
            {f"q{index}" for index in range(8)} | \
            {f"{bit}_{receiver}" for bit in CODE_BITS for receiver in ("d", "c")}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise ValueError(f"the lane has ports the bench does not drive: {unknown}")
    lines.append("xlane " + " ".join("0" if port == "vss" else port for port in ports) + " lane")
    for name in [f"q{index}" for index in range(8)] + ["ck250_rx"]:
        lines.append(f"cl_{name} {name} 0 {LOAD_F}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Control script
# ------------------------------------------------------------------------------

def control_script():
    # With the smooth bench clocks a 25 ps step limit costs less than 50 ps,
    # because far fewer steps are rejected. Against a 5 ps limit its edges come
    # 8 to 11 ps late, up to 4 ps later than with PWL clocks at 50 ps, and ck
    # moves with dq, so the margins keep their accuracy.
    lines = [".control", "set num_threads=1",
             f"tran 2p {run_stop():.4g} 0 {MAX_STEP:.3g}",
             "wrdata lane.dat " + " ".join(PROBES), ".endc"]
    return "\n".join(lines) + "\n"


def simulated_ui():
    return run_stop() / UI


def lane_deck(corner, data_words, aggressor_bits, half, codes):
    return ("myscoil lane\n" + lane_netlist(corner, data_words, aggressor_bits, half, codes)
            + control_script() + ".end\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The bit in q0 of a word was sent this long before the ck250_rx edge that
# loads it, counted from the start of its ser8 slot. With rst released before
# clken the divider starts on the first forwarded ck edge, so this holds from
# the second word on. The clock path's delay against the data path's moves
# it by whole bits between corners (11.99 UI at ss), which the bit slip of
# the logic absorbs, so offsets of less than one word either side are searched.
LATENCY_UI = 11.0
OFFSETS = [0, -1, 1, -2, 2, -3, 3, -4, 4, -5, 5, -6, 6, -7, 7]


def compare_words(sent_bits, word_times, words):
    """Errors of the received words against the sent stream at the stated latency.

    word_times are the ck250_rx rising edges that loaded the words (N x 8, q0
    the earliest). Word k is compared with sent bits m0 + 8k + offset .. + 7,
    where m0 follows from the first edge and LATENCY_UI, for each offset in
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
    if spacing.size and np.abs(spacing - WORD_PERIOD).max() > UI / 2:
        raise RuntimeError("the word clock lost its period during the comparison")

    first = int(round((word_times[0] - SEND_START) / UI - LATENCY_UI))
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
    word_edges = word_edges[(word_edges > COMPARE_FROM) & (word_edges < time[-1] - WORD_PERIOD / 2)]
    if len(word_edges) < COMPARED_WORDS:
        raise RuntimeError(f"ck250_rx has {len(word_edges)} rising edges after "
                           f"{COMPARE_FROM * 1e9:.0f} ns, {COMPARED_WORDS} needed")
    word_edges = word_edges[:COMPARED_WORDS]
    words = np.column_stack([measure.sample(time, table[f"v(q{index})"],
                                            word_edges + WORD_PERIOD / 2, level)
                             for index in range(8)])
    errors, compared, offset = compare_words(sent_bits, word_edges, words)

    # sampling margins at both retiming flops, from the send time of the first bit compared
    margin_from = word_edges[0] - LATENCY_UI * UI
    transitions = np.sort(np.concatenate([measure.crossings(time, table[name], level)[0]
                                          for name in ("v(xlane.dq)", "v(xlane.dqb)")]))
    transitions = transitions[transitions > margin_from - 2 * UI]
    setup_margin = hold_margin = None
    for clock in ("v(xlane.ck)", "v(xlane.ckb)"):
        edges = measure.edges(time, table[clock], level, +1)
        edges = edges[(edges > margin_from) & (edges < word_edges[-1])]
        one_setup, one_hold, _, _ = measure.sampling_margins(edges, transitions, setup, hold)
        setup_margin = one_setup if setup_margin is None else min(setup_margin, one_setup)
        hold_margin = one_hold if hold_margin is None else min(hold_margin, one_hold)

    # energy a bit over whole words, data lane plus a sixteenth of the clock path
    start, stop = word_edges[0], word_edges[-1]
    data = sum(measure.energy_from_ngspice_source(time, table[f"i(v{name})"], vdd, start, stop)
               for name in ("txd", "rxd"))
    clock = sum(measure.energy_from_ngspice_source(time, table[f"i(v{name})"], vdd, start, stop)
                for name in ("txc", "rxc"))
    bits_in_window = (stop - start) / UI

    return {"errors": errors, "bits": compared, "latency_offset_bits": offset,
            "cal_ck_edges": cal_edges,
            "setup_margin_ps": setup_margin * 1e12, "hold_margin_ps": hold_margin * 1e12,
            "energy_pj": (data + clock / 16) / bits_in_window * 1e12}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def transistor_lane(corner, half, setup, hold, codes):
    """Runs the lane deck at this corner with the codes (data, clock) and returns its figures."""
    data_words, aggressor_words = stimulus.words_from_rtl(words_needed(), corner.workdir / "rtl")
    aggressor_bits = stimulus.bits_of(aggressor_words)
    sent_bits = stimulus.bits_of(data_words)

    # A table left by an earlier run must never stand in for this one
    (corner.workdir / "lane.dat").unlink(missing_ok=True)
    _, cpu = run_ngspice(lane_deck(corner, data_words, aggressor_bits, half, codes), "lane", corner,
                         reuse=False)

    table = measure.read_ngspice_table(corner.workdir / "lane.dat", ["time"] + PROBES)
    results = {"code_data": codes[0], "code_clock": codes[1]}
    results.update(lane_figures(table, sent_bits, setup, hold, corner.vdd))
    results["lane_cpu_s"] = cpu
    results["simulated_ui"] = simulated_ui()
    results["cpu_s_per_ui"] = cpu / simulated_ui()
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
    arguments = parser.parse_args(argv)
    corner = corner_from_environment()
    from myscoil import link, model

    # flop window, block runs, link model and training
    started = cpu_seconds()
    result = model.run(corner)
    flop = result.parameters
    rflop = (flop.setup_ps, flop.hold_ps, flop.clk_q_ps)
    print_figures({"rflop_setup_ps": rflop[0], "rflop_hold_ps": rflop[1],
                   "rflop_clk_q_ps": rflop[2]})
    codes = (int(result.codes[0]), int(result.codes[link.CLOCK_RECEIVER]))
    print_figures({"train_us": result.train_us, "timing_margin_ui": result.timing_margin_ui,
                   "model_setup_margin_ps": result.setup_margin_ps,
                   "model_hold_margin_ps": result.hold_margin_ps,
                   "code_data": codes[0], "code_clock": codes[1],
                   "model_cpu_s": cpu_seconds() - started})
    if arguments.command == "model":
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
