# ==============================================================================
# lane.py                         transistor lane: trim, PRBS7, margins, energy
# ==============================================================================

"""Runs the whole transistor lane at one corner and prints its figures.

Invoked by the sign-off tool as a command bench, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD in the environment.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from myscoil import measure, stimulus

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Timing of the run
# ------------------------------------------------------------------------------

# The PRBS run starts from an operating point, where the latch's AC-coupled
# input rests at its replica bias with no data history. It needs about 40 ns
# at ss to reach its running level, so the first 80 ns are a preamble, as the
# alignment words are in the training schedule, and are not compared.

UI = 0.5e-9                    # 2 Gb/s
WORD_PERIOD = 4e-9             # 8 bits at 250 MHz
FIRST_CK250_RISE = 4e-9        # every phase rises here; ck1g and ck500 also before
WORD_START = 2e-9              # words change at ck250's falling edge
CLOCK_EDGE = 30e-12            # 10-90 % of the bench phases
DATA_EDGE = 40e-12             # 10-90 % of the bench words
SOURCE_OHMS = 50               # bench source impedance
WORDS = 62                     # 496 bits sent
SLACK_WORDS = 8                # sent after the run stops, so every received word has its match
SETTLE = 80e-9                 # preamble left out of comparison and energy
CAL_STEP = 3e-9                # transient per SAR read
MAX_STEP = 50e-12              # transient step limit of the PRBS run
AGGRESSOR_DELAY = 100e-12      # aggressor launch after ck1g, as the data lane's

CONTROL_OHMS = 1000            # logic outputs driving en, rel, clken and codes
LOAD_F = 3e-15                 # FIFO pin and wire on each des8 output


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


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such command|unable to open|could not find", re.I | re.M)


def run_ngspice(deck_text, name, corner):
    """Runs one deck in the work folder; any ngspice error or non-zero exit raises."""
    deck = (corner.workdir / f"{name}.sp").resolve()
    log = corner.workdir / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.workdir,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    bad = [line for line in text.splitlines() if SPICE_ERROR.search(line)]
    if bad:
        raise RuntimeError(f"ngspice reported errors on {deck}: {bad[:3]}; see {log}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def deck_head(corner, title):
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
            f".include {ROOT / 'circuits/ser8.sp'}\n.include {ROOT / 'circuits/des8.sp'}\n"
            f".include {ROOT / 'circuits/lane.sp'}\n")


# ------------------------------------------------------------------------------
# Retiming flop at this corner
# ------------------------------------------------------------------------------

def rflop_window(corner):
    """Setup and hold of rflop at its pins, from the rflop bench at this corner."""
    body = (ROOT / "benches/rflop.sp").read_text().split("\n", 1)[1]
    text = run_ngspice(f"rflop window\n.include {corner.header}\n.include {corner.netlist}\n{body}",
                       "rflop", corner)
    found = figures(text)
    for name in ("setup_ps", "hold_ps"):
        if name not in found:
            raise RuntimeError(f"the rflop bench printed no {name}")
    return found["setup_ps"] * 1e-12, found["hold_ps"] * 1e-12


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

def run_stop():
    return FIRST_CK250_RISE + (WORDS - SLACK_WORDS) * WORD_PERIOD


# Word orders that des8 can give: as wired, and with the odd stream first,
# which a clock latch that starts in the other state produces.
WORD_ORDERS = {"even_first": [0, 1, 2, 3, 4, 5, 6, 7], "odd_first": [1, 0, 3, 2, 5, 4, 7, 6]}

CODE_BITS = ["sgn", "c0", "c1", "c2", "c3", "c4"]
PROBES = ["v(xlane.dq)", "v(xlane.dqb)", "v(xlane.ck)", "v(xlane.ckb)", "v(ck250_rx)"] + \
         [f"v(q{index})" for index in range(8)] + \
         ["i(vtxd)", "i(vtxc)", "i(vrxd)", "i(vrxc)"]


def lane_deck(corner, words, aggressor_bits, half):
    vdd = corner.vdd
    stop = run_stop()
    lines = [deck_head(corner, "myscoil lane")]

    lines.append("* ---- supplies")
    for name in ("txd", "txc", "rxd", "rxc", "bench"):
        lines.append(f"v{name} vdd_{name} 0 {vdd}")

    lines.append("* ---- bench phases and words")
    phases = {"ck250": (4e-9, FIRST_CK250_RISE, 0.0), "ck500": (2e-9, 2e-9, 0.0),
              "ck1g": (1e-9, 1e-9, 0.0), "ck1gb": (1e-9, 1.5e-9, 0.0),
              "ck1gq": (1e-9, 1e-9, 250e-12)}
    for name, (period, first, delay) in phases.items():
        text = stimulus.clock_pwl(period, first, stop, CLOCK_EDGE, 0.0, vdd, delay=delay)
        lines.append(f"vs_{name} s_{name} 0 {text}")
        lines.append(f"rs_{name} s_{name} {name}_in {SOURCE_OHMS}")
    for bit in range(8):
        text = stimulus.word_pwl(words, bit, WORD_START, WORD_PERIOD, DATA_EDGE, 0.0, vdd)
        lines.append(f"vs_d{bit} s_d{bit} 0 {text}")
        lines.append(f"rs_d{bit} s_d{bit} d{bit} {SOURCE_OHMS}")

    lines.append("* ---- controls from the logic")
    controls = ["en", "half", "rel", "clken"] + [f"{bit}_d" for bit in CODE_BITS] + \
               [f"{bit}_c" for bit in CODE_BITS]
    for name in controls:
        lines.append(f"vk_{name} k_{name} 0 0")
        lines.append(f"rk_{name} k_{name} {name} {CONTROL_OHMS}")

    lines.append("* ---- aggressor: the neighbour's driver on its own PRBS")
    text = stimulus.serial_pwl(aggressor_bits, 1e-9 + AGGRESSOR_DELAY, UI, DATA_EDGE, 0.0, vdd)
    lines.append(f"vs_agg s_agg 0 {text}")
    lines.append(f"rs_agg s_agg agg_in {SOURCE_OHMS}")
    lines.append("xaggbuf agg_in agg vdd_bench 0 clkbuf")
    lines.append("xaggdrv agg vdd_bench 0 ap_d an_d vdd_bench 0 tx_driver")
    lines.append("* an idle neighbour's bridge shorts its spiral to the supply")
    lines.append("rnb_p ap_c vdd_bench 10")
    lines.append("rnb_n an_c vdd_bench 10")

    lines.append("* ---- lane")
    ports = [f"d{bit}" for bit in range(8)] + [f"{name}_in" for name in phases] + \
            ["en", "half", "rel", "clken"] + [f"{bit}_d" for bit in CODE_BITS] + \
            [f"{bit}_c" for bit in CODE_BITS] + ["ap_d", "an_d", "ap_c", "an_c"] + \
            [f"q{index}" for index in range(8)] + ["ck250_rx", "vdd_txd", "vdd_txc", "vdd_rxd",
                                                   "vdd_rxc", "0"]
    lines.append("xlane " + " ".join(ports) + " lane")
    for name in [f"q{index}" for index in range(8)] + ["ck250_rx"]:
        lines.append(f"cl_{name} {name} 0 {LOAD_F}")

    lines.append(control_script(corner, stop, half))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def alter_code(receiver, value_expression_bits):
    return [f"alter vk_{bit}_{receiver} dc = {expression}"
            for bit, expression in zip(CODE_BITS, value_expression_bits)]


def control_script(corner, stop, half):
    """Calibration by SAR on q with latches released and drivers idle, then the PRBS run."""
    vdd = corner.vdd
    lines = [".control", "set num_threads=1", f"set vhi = {vdd}",
             "alter vk_rel dc = $vhi", "alter vk_en dc = 0", "alter vk_clken dc = 0",
             "alter vk_half dc = 0", "set cal_edges = 0"]

    # Sign read at code zero
    lines += [f"tran 5p {CAL_STEP} 0 20p", "let edge_count = 0",
              "let edge_count = vecmax(v(xlane.ck)) gt $vhi/2",
              "let edge_count = edge_count + (vecmax(v(xlane.ckb)) gt $vhi/2)",
              "let edge_count = edge_count + $cal_edges", "set cal_edges = \"$&edge_count\""]
    for receiver, node in (("d", "xlane.q_d"), ("c", "xlane.q_c")):
        lines += [f"let qnow = v({node})[length(v({node}))-1]",
                  f"let sign_{receiver} = qnow gt $vhi/2", f"set sign_{receiver} = \"$&sign_{receiver}\"",
                  f"echo \"sar_{receiver}_sign_read = $&qnow\"",
                  f"alter vk_sgn_{receiver} dc = $sign_{receiver}*$vhi",
                  f"set mag_{receiver} = 0"]

    # Magnitude, both receivers at once
    lines += ["foreach bit 16 8 4 2 1"]
    for receiver in ("d", "c"):
        lines += [f"  let trial_{receiver} = $mag_{receiver} + $bit",
                  f"  set trial_{receiver} = \"$&trial_{receiver}\""]
        for index, weight in enumerate((1, 2, 4, 8, 16)):
            lines += [f"  let level = (floor(trial_{receiver}/{weight}) - 2*floor(trial_{receiver}/{2 * weight}))*$vhi",
                      f"  alter vk_c{index}_{receiver} dc = level"]
    lines += [f"  tran 5p {CAL_STEP} 0 20p",
              "  let edge_count = vecmax(v(xlane.ck)) gt $vhi/2",
              "  let edge_count = edge_count + (vecmax(v(xlane.ckb)) gt $vhi/2)",
              "  let edge_count = edge_count + $cal_edges", "  set cal_edges = \"$&edge_count\""]
    for receiver, node in (("d", "xlane.q_d"), ("c", "xlane.q_c")):
        lines += [f"  let qnow = v({node})[length(v({node}))-1]",
                  f"  let keep = (qnow gt $vhi/2) eq ($sign_{receiver} gt 0.5)",
                  "  if keep", f"    set mag_{receiver} = $trial_{receiver}", "  end"]
        for index, weight in enumerate((1, 2, 4, 8, 16)):
            lines += [f"  let level = (floor($mag_{receiver}/{weight}) - 2*floor($mag_{receiver}/{2 * weight}))*$vhi",
                      f"  alter vk_c{index}_{receiver} dc = level"]
    lines += ["end"]
    for receiver in ("d", "c"):
        lines += [f"let code_{receiver} = (1 - 2*$sign_{receiver})*$mag_{receiver}",
                  f"echo \"code_{receiver} = $&code_{receiver}\""]
    lines += ["echo \"cal_ck_edges = $cal_edges\""]

    # PRBS run with the codes found
    lines += ["alter vk_rel dc = 0", "alter vk_en dc = $vhi", "alter vk_clken dc = $vhi",
              f"alter vk_half dc = {vdd if half else 0}",
              f"tran 2p {stop:.4g} 0 {MAX_STEP:.3g}",
              "wrdata lane.dat " + " ".join(PROBES),
              ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lane_figures(table, sent_bits, setup, hold, vdd):
    time = table["time"]
    level = vdd / 2

    # words after the deserialiser, read mid-way between ck250_rx rising edges
    word_edges = measure.edges(time, table["v(ck250_rx)"], level, +1)
    word_edges = word_edges[word_edges > SETTLE]
    if len(word_edges) < 2:
        raise RuntimeError("ck250_rx has fewer than two rising edges after start-up")
    read_times = word_edges[:-1] + np.diff(word_edges) / 2
    words = np.column_stack([measure.sample(time, table[f"v(q{index})"], read_times, level)
                             for index in range(8)])
    best = None
    for order_name, order in WORD_ORDERS.items():
        for rotation in range(8):
            stream = np.roll(words[:, order], -rotation, axis=1).reshape(-1)
            offset, errors, compared = measure.find_in_stream(sent_bits, stream)
            if best is None or errors < best[0]:
                best = (errors, compared, offset, rotation, order_name)
    errors, compared, offset, rotation, order_name = best

    # sampling margins at both retiming flops
    transitions = np.sort(np.concatenate([measure.crossings(time, table[name], level)[0]
                                          for name in ("v(xlane.dq)", "v(xlane.dqb)")]))
    transitions = transitions[transitions > SETTLE - 2 * UI]
    setup_margin = hold_margin = None
    for clock in ("v(xlane.ck)", "v(xlane.ckb)"):
        edges = measure.edges(time, table[clock], level, +1)
        edges = edges[edges > SETTLE]
        one_setup, one_hold, _, _ = measure.sampling_margins(edges, transitions, setup, hold)
        setup_margin = one_setup if setup_margin is None else min(setup_margin, one_setup)
        hold_margin = one_hold if hold_margin is None else min(hold_margin, one_hold)

    # energy a bit, data lane plus a sixteenth of the clock path
    start, stop = SETTLE, time[-1]
    data = sum(measure.energy_from_ngspice_source(time, table[f"i(v{name})"], vdd, start, stop)
               for name in ("txd", "rxd"))
    clock = sum(measure.energy_from_ngspice_source(time, table[f"i(v{name})"], vdd, start, stop)
                for name in ("txc", "rxc"))
    bits_in_window = (stop - start) / UI

    return {"errors": errors, "bits": compared, "stream_offset": offset, "rotation": rotation,
            "odd_first": int(order_name == "odd_first"),
            "setup_margin_ps": setup_margin * 1e12, "hold_margin_ps": hold_margin * 1e12,
            "energy_pj": (data + clock / 16) / bits_in_window * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m myscoil.lane")
    parser.add_argument("--half", action="store_true", help="half-drive mode")
    arguments = parser.parse_args(argv)
    corner = corner_from_environment()

    data_words, aggressor_words = stimulus.words_from_rtl(WORDS, corner.workdir / "rtl")
    aggressor_bits = stimulus.bits_of(aggressor_words)
    sent_bits = stimulus.bits_of(data_words)

    setup, hold = rflop_window(corner)
    print(f"rflop_setup_ps = {setup * 1e12:.1f}")
    print(f"rflop_hold_ps = {hold * 1e12:.1f}")

    # A table left by an earlier run must never stand in for this one
    (corner.workdir / "lane.dat").unlink(missing_ok=True)
    text = run_ngspice(lane_deck(corner, data_words, aggressor_bits, arguments.half), "lane", corner)
    found = figures(text)
    for name in ("code_d", "code_c", "cal_ck_edges"):
        if name not in found:
            raise RuntimeError(f"the lane deck printed no {name}")
    if found["cal_ck_edges"] != 0:
        raise RuntimeError("clktree gave an edge while the latches were released")

    table = measure.read_ngspice_table(corner.workdir / "lane.dat", ["time"] + PROBES)
    results = lane_figures(table, sent_bits, setup, hold, corner.vdd)
    print(f"code_data = {int(round(found['code_d']))}")
    print(f"code_clock = {int(round(found['code_c']))}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
