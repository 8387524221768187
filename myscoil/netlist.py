# ==============================================================================
# netlist.py                        lane deck from the timing plan
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from myscoil import plan, stimulus

ROOT = Path(__file__).resolve().parent.parent

UPPER_LEVELS = ["circuits/ser8.sp", "circuits/des8.sp", "circuits/rx_div.sp", "circuits/lane.sp"]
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


def control_pwl(vdd, changes, start_level):
    """A logic output that starts at start_level and toggles at each time in changes."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for moment in changes:
        points.append((moment, level * vdd))
        level = 1 - level
        points.append((moment + plan.CONTROL_EDGE, level * vdd))
    return stimulus.step_pwl(points)


# ------------------------------------------------------------------------------
# Circuit part
# ------------------------------------------------------------------------------

def lane_netlist(corner, data_words, aggressor_bits, half, codes):
    """The lane deck's circuit part: includes, sources, aggressor and lane.

    The caller writes the title line before it and its own .control and .end
    after it. At time 0 the lane is in the calibration state (rel high, en
    low, clken low, rst high, codes applied), so an operating point taken here
    is that state. The code sources are DC sources vk_<bit>_<receiver>
    (bit sgn, c0..c5, receiver d or c) that a control script can alter.
    """
    vdd = corner.vdd
    data_words = np.asarray(data_words)
    if data_words.ndim != 1 or data_words.size < plan.words_needed():
        raise ValueError(f"the lane needs {plan.words_needed()} data words, got {data_words.size}")
    aggressor_bits = np.asarray(aggressor_bits)
    if aggressor_bits.ndim != 1 or aggressor_bits.size < plan.aggressor_bits_needed():
        raise ValueError(f"the lane needs {plan.aggressor_bits_needed()} aggressor bits, "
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
    for name, (period, first, delay) in plan.PHASES.items():
        text = stimulus.smooth_clock(period, first, plan.CLOCK_EDGE, 0.0, vdd, delay=delay)
        lines.append(f"bs_{name} s_{name} 0 {text}")
        lines.append(f"rs_{name} s_{name} {name}_in {plan.SOURCE_OHMS}")
    for bit in range(8):
        text = stimulus.smooth_word(data_words, bit, plan.WORD_START, plan.WORD_PERIOD,
                                    plan.DATA_EDGE, 0.0, vdd)
        lines.append(f"bs_d{bit} s_d{bit} 0 {text}")
        lines.append(f"rs_d{bit} s_d{bit} d{bit} {plan.SOURCE_OHMS}")

    lines.append("* ---- controls from the logic")
    sequence = {"rel": ([plan.REL_FALL], 1), "en": ([plan.EN_RISE], 0),
                "clken": ([plan.CLKEN_RISE], 0), "rst": ([plan.RST_FALL], 1)}
    for name, (changes, start) in sequence.items():
        if name not in ports:
            continue
        lines.append(f"vk_{name} k_{name} 0 {control_pwl(vdd, changes, start)}")
        lines.append(f"rk_{name} k_{name} {name} {plan.CONTROL_OHMS}")
    lines.append(f"vk_half k_half 0 dc {vdd if half else 0}")
    lines.append(f"rk_half k_half half {plan.CONTROL_OHMS}")
    for receiver, code in zip(("d", "c"), codes):
        for bit, level in zip(plan.CODE_BITS, plan.code_levels(code, vdd)):
            lines.append(f"vk_{bit}_{receiver} k_{bit}_{receiver} 0 dc {level:.6g}")
            lines.append(f"rk_{bit}_{receiver} k_{bit}_{receiver} {bit}_{receiver} "
                         f"{plan.CONTROL_OHMS}")

    lines.append("* ---- aggressor: the neighbour's driver, on en and half as every driver")
    text = stimulus.smooth_serial(aggressor_bits, 1e-9 + plan.AGGRESSOR_DELAY, plan.UI,
                                  plan.DATA_EDGE, 0.0, vdd)
    lines.append(f"bs_agg s_agg 0 {text}")
    lines.append(f"rs_agg s_agg agg_in {plan.SOURCE_OHMS}")
    lines.append("xaggbuf agg_in agg vdd_bench 0 clkbuf")
    lines.append("xaggdrv agg en half ap_d an_d vdd_bench 0 tx_driver")
    lines.append("* an idle neighbour's bridge shorts its spiral to the supply")
    lines.append("rnb_p ap_c vdd_bench 10")
    lines.append("rnb_n an_c vdd_bench 10")

    lines.append("* ---- lane")
    known = {f"d{bit}" for bit in range(8)} | {f"{name}_in" for name in plan.PHASES} | \
            {"en", "half", "rel", "clken", "rst", "ap_d", "an_d", "ap_c", "an_c", "ck250_rx",
             "vdd_txd", "vdd_txc", "vdd_rxd", "vdd_rxc", "vss"} | \
            {f"q{index}" for index in range(8)} | \
            {f"{bit}_{receiver}" for bit in plan.CODE_BITS for receiver in ("d", "c")}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise ValueError(f"the lane has ports the bench does not drive: {unknown}")
    lines.append("xlane " + " ".join("0" if port == "vss" else port for port in ports) + " lane")
    for name in [f"q{index}" for index in range(8)] + ["ck250_rx"]:
        lines.append(f"cl_{name} {name} 0 {plan.LOAD_F}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Control script and deck
# ------------------------------------------------------------------------------

# A 25 ps limit with the default trtol of 7 rejected a fifth of the time points
# at tt and read the setup margin 4 ps (tt) and 7 ps (ss) above a 5 ps limit.
# Twice the trtol with a 20 ps limit rejects few points, reads both margins
# within 3 ps of the 5 ps run at tt and ss, and needs 29 % fewer Newton
# iterations at ff.
MAX_STEP         = 20e-12
TRTOL            = 14


# The secondary spiral sits between two coupling capacitors with no DC path
# of its own, so a deck with several of them can fail its operating point on a
# singular matrix. 1 Tohm from every node gives each spiral one.
SHUNT_OPTION     = "option rshunt=1e12"


def control_script():
    lines = [".control", "set num_threads=1", f"option trtol={TRTOL}", SHUNT_OPTION,
             f"tran 2p {plan.run_stop():.4g} 0 {MAX_STEP:.3g}",
             "wrdata lane.dat " + " ".join(PROBES), "rusage all", ".endc"]
    return "\n".join(lines) + "\n"


def lane_deck(corner, data_words, aggressor_bits, half, codes):
    return ("myscoil lane\n" + lane_netlist(corner, data_words, aggressor_bits, half, codes)
            + control_script() + ".end\n")
