# ==============================================================================
# blocks.py                     block runs at one corner for the link model
# ==============================================================================

"""Block simulations that set the link model's parameters at one corner.

Every deck includes the corner's header and netlist and nothing else of the
kit's. Run through signoff as a command bench, or call measure(corner).
"""

import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.optimize import curve_fit

from myscoil import coupler, link, netlist, plan, spice, stimulus
from myscoil import measure as waveform
from myscoil.netlist import SHUNT_OPTION
from myscoil.plan import CLOCK_EDGE, CONTROL_OHMS, DATA_EDGE, SOURCE_OHMS, UI

ROOT = Path(__file__).resolve().parent.parent

# ---- impulse response --------------------------------------------------------
STEP_PS          = 2.0
RESPONSE_PS      = 3000.0
IMPULSE_LEAD     = 200.0         # the 40 GHz band edge rings before t = 0 as well as after
AGGRESSOR_AT     = 2e9           # pulse band, for the neighbour's coupling ratio
CHAIN_REFERENCE  = 100e6         # below every pole of the amplifier and restore stage

# ---- path transient ----------------------------------------------------------
FIRST_LAUNCH     = 2e-9          # a falling edge of ck1g, which launches bit 0
PATTERN_BITS     = 24
PATTERN_FROM     = 40            # PRBS7 bit, where runs and single bits mix
SETTLED          = 4e-9          # transitions before this are left out
MAX_STEP         = 15e-12        # edges within 5 ps of a 2 ps step; 25 ps moves ck by 14 ps
SHUNTS           = ((100, False), (30, True), (12, True))   # ohms, half drive
PATH_DECKS       = (("full", False, True), ("half", True, False))   # half drive, clock lane

# ---- delay law ---------------------------------------------------------------
OVERDRIVE_START  = 0.5
OVERDRIVE_REACH  = 1.5           # of the largest pulse simulated
OVERDRIVE_POINTS = 40
OVERLAP          = 1.1           # a miss this far above the smallest flip is an error
FIT_SCALE_PS     = 10.0          # residual scale of the fit's Cauchy loss

# ---- noise -------------------------------------------------------------------
NOISE_START      = 10e6
NOISE_STOP       = 20e9
GAIN_AT          = 2e9           # amplifier gain that refers the output noise back
BLOCK_WORKERS    = 3             # decks run side by side, one ngspice thread each


class BlockError(RuntimeError):
    pass


def _cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _report(name, seconds):
    print(f"cpu_s_{name} = {seconds:.1f}")


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, bit 0 first, as rtl/prbs7.sv."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return np.array(bits, dtype=np.int64)


def _ports(netlist_text, cell):
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*?)^(?!\+)", netlist_text + "\n",
                      re.I | re.M | re.S)
    if not match:
        raise BlockError(f"the netlist holds no .subckt {cell}")
    return match[1].replace("\n+", " ").split()


# ==============================================================================
# Coupler
# ==============================================================================

def port_impedances(corner):
    """Driver output, front-end input and coupling-capacitor transfer, from an .ac run.

    The driver runs with en high and a static input, the front end at code 0
    with its restore stage as load. A 1 A AC current across each port gives
    its impedance on the coupler's frequency grid.
    """
    stop = coupler.STEP * coupler.POINTS
    lines = ["myscoil link model: port impedances"] + _sources(corner) + [
        "xtx tin en half p n vdd 0 tx_driver",
        "is n p dc 0 ac 1",
        "vk_low k_low 0 dc 0",
        f"rk_low k_low low {CONTROL_OHMS}",
        f"xfe inp inn {' '.join(['low'] * len(plan.CODE_BITS))} fe vdd 0 rx_frontend",
        "xrs fe rs vdd 0 rx_restore",
        "il inn inp dc 0 ac 1",
        "cw_p inp 0 8f",
        "cw_n inn 0 8f",
        "* the coupling capacitors leave the inputs without a DC path",
        "rb_p inp 0 1meg",
        "rb_n inn 0 1meg",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac lin {coupler.POINTS} {coupler.STEP:g} {stop:g}",
        "let zs = v(p) - v(n)",
        "let zl = v(inp) - v(inn)",
        "let hc = (v(xfe.sp) - v(xfe.sn))/zl",
        "let zs_re = real(zs)", "let zs_im = imag(zs)",
        "let zl_re = real(zl)", "let zl_im = imag(zl)",
        "let hc_re = real(hc)", "let hc_im = imag(hc)",
        "let hr = abs(v(rs)/(v(xfe.sp) - v(xfe.sn)))",
        "wrdata ports.txt zs_re zs_im zl_re zl_im hc_re hc_im hr",
        ".endc", ".end"]
    (corner.workdir / "ports.txt").unlink(missing_ok=True)
    _, seconds = spice.run_ngspice("\n".join(lines) + "\n", "ports", corner.workdir)
    _report("ports", seconds)
    table = coupler.read_table(corner.workdir / "ports.txt", 8, coupler.POINTS)
    return (table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4],
            table[:, 5] + 1j * table[:, 6], chain_time_constant(table[:, 0], table[:, 7]))


def chain_time_constant(frequency, gain):
    """Time constant (ps) of the pole where the chain's gain falls 3 dB below its 100 MHz value."""
    reference = gain[coupler.index_of(frequency, CHAIN_REFERENCE)]
    below = np.flatnonzero((frequency > CHAIN_REFERENCE) & (gain < reference / math.sqrt(2)))
    if below.size == 0:
        raise BlockError("the chain's gain does not fall 3 dB within the .ac sweep")
    index = below[0]
    corner = np.interp(reference / math.sqrt(2), [gain[index], gain[index - 1]],
                       [frequency[index], frequency[index - 1]])
    return 1e12 / (2 * math.pi * corner)


def coupler_response(corner):
    """Impulse response from the bridge current to the amplifier input (ohm/ps).

    The coupler's S21 at 50 ohm is taken from its .ac run through scikit-rf,
    and its Z parameters are then terminated by the driver's own output
    impedance and the front end's input impedance from their .ac run. The
    front end's coupling capacitors carry the secondary voltage to sp - sn.
    """
    before = _cpu_of_children()
    frequency, z = coupler.z_matrix(corner.netlist.resolve(), corner.header.resolve(),
                                    corner.workdir.resolve())
    _report("coupler", _cpu_of_children() - before)
    two_port = coupler.network(frequency, z)
    source, load, capacitors, pole = port_impedances(corner)

    z11, z12, z21, z22 = (two_port.z[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    input_impedance = z11 - z12 * z21 / (load + z22)
    primary = source / (source + input_impedance)
    transimpedance = primary * z21 * load / (load + z22) * capacitors

    step = frequency[1] - frequency[0]
    spectrum = np.concatenate(([0.0], transimpedance))
    count = int(round(1 / (step * STEP_PS * 1e-12)))
    impulse = np.fft.irfft(spectrum, count) * count * step * 1e-12
    lead = int(IMPULSE_LEAD / STEP_PS)
    impulse = np.roll(impulse, lead)[:int(RESPONSE_PS / STEP_PS)]

    index = coupler.index_of(frequency, AGGRESSOR_AT)
    aggressor = float((z[index, 1, 2] / z[index, 1, 0]).real)
    return impulse, aggressor, pole


# ==============================================================================
# Data and clock paths
# ==============================================================================

def _clock(first_rise, vdd):
    return stimulus.smooth_clock(1e-9, first_rise, CLOCK_EDGE, 0.0, vdd)


def _bits(bits, first, vdd):
    return stimulus.smooth_serial(bits, first, 2 * UI, DATA_EDGE, 0.0, vdd)


PROBES = ["v(txd)", "i(vpd)", "v(xfed.sp)", "v(xfed.sn)", "v(q_d)", "v(dq)"]
CLOCK_PROBES = ["v(txc)", "v(xfec.sp)", "v(xfec.sn)", "v(q_c)", "v(ck)", "v(ckb)"]


def path_receivers(with_clock):
    """Receivers of a paths deck, by the suffix of their trim sources and nets."""
    return ("d", "c") if with_clock else ("d",) + tuple(f"s{index}" for index in
                                                         range(1, len(SHUNTS) + 1))


def paths_deck(corner, bits, half, with_clock, name, code=0, released=False):
    """Data and clock lanes of one slice from the TX mux to the retiming flops.

    The last serialiser stage (a mux2 on ck1g) and the clock lane's mux2 on
    ck1g_q launch the two lanes as in the lane, so their skew is the lane's.
    Both drivers, couplers and receiver chains are the lane's cells, and the
    flops load the data as in the lane. Without the clock lane only the
    latches are read, so the deck holds no flop and no clock launch.

    code is one trim code for every receiver, or a map from each receiver of
    path_receivers to its own code. With a map each receiver has its own trim
    sources (vk_sgn_d, ...) and the latches release on a net of their own,
    held high when released is set.
    """
    own_codes = isinstance(code, dict)
    if own_codes and set(code) != set(path_receivers(with_clock)):
        raise ValueError(f"codes are given for {sorted(code)}, the deck has receivers "
                         f"{list(path_receivers(with_clock))}")
    if released and not own_codes:
        raise ValueError("only a deck with a code for each receiver can release its latches")
    vdd = corner.vdd
    stop = FIRST_LAUNCH + (bits.size + 2) * UI
    netlist = corner.netlist.read_text()
    tree_ports = _ports(netlist, "clktree")
    if tree_ports == ["in", "inb", "en", "ck", "ckb", "vdd", "vss"]:
        tree = "xtree q_c qb_c en ck ckb vdd 0 clktree"
    elif tree_ports == ["in", "en", "ck", "ckb", "vdd", "vss"]:
        tree = "xtree q_c en ck ckb vdd 0 clktree"
    else:
        raise BlockError(f"clktree has ports {tree_ports}, which this deck does not wire")

    even = bits[0::2]
    odd = bits[1::2]
    lines = [
        "myscoil link model: data and clock paths",
        f".include {corner.header.resolve()}",
        f".include {corner.netlist.resolve()}",
        f"vdd vdd 0 {vdd}",
        "",
        "* ---- bench phases and bits",
        "* tanh sources, which set no breakpoints at the corners of their edges",
        f"bs_ck1g s_ck1g 0 {_clock(FIRST_LAUNCH - UI, vdd)}",
        f"rs_ck1g s_ck1g ck1g_in {SOURCE_OHMS}",
        f"bs_ck1gq s_ck1gq 0 {_clock(FIRST_LAUNCH - UI + 250e-12, vdd)}",
        f"rs_ck1gq s_ck1gq ck1gq_in {SOURCE_OHMS}",
        f"bs_a s_a 0 {_bits(even, FIRST_LAUNCH - UI / 2, vdd)}",
        f"rs_a s_a a_in {SOURCE_OHMS}",
        f"bs_b s_b 0 {_bits(odd, FIRST_LAUNCH + UI / 2, vdd)}",
        f"rs_b s_b b_in {SOURCE_OHMS}",
        f"vk_half k_half 0 dc {vdd if half else 0}",
        f"rk_half k_half half {CONTROL_OHMS}",
        f"vk_en k_en 0 dc {vdd}",
        f"rk_en k_en en {CONTROL_OHMS}",
        f"vk_low k_low 0 dc 0",
        f"rk_low k_low low {CONTROL_OHMS}"]
    if own_codes:
        lines += ["* every receiver at its own code",
                  f"vk_rel k_rel 0 dc {vdd if released else 0}",
                  f"rk_rel k_rel rel {CONTROL_OHMS}"]
        for receiver in path_receivers(with_clock):
            for bit, level in zip(plan.CODE_BITS, plan.code_levels(code[receiver], vdd)):
                lines += [f"vk_{bit}_{receiver} k_{bit}_{receiver} 0 dc {level:.6g}",
                          f"rk_{bit}_{receiver} k_{bit}_{receiver} t{bit}_{receiver} "
                          f"{CONTROL_OHMS}"]
        trims = {receiver: " ".join(f"t{bit}_{receiver}" for bit in plan.CODE_BITS)
                 for receiver in path_receivers(with_clock)}
        release = "rel"
    else:
        lines += ["* every receiver at the code that the chain's own offset trims to"]
        for bit, level in zip(plan.CODE_BITS, plan.code_levels(code, vdd)):
            lines += [f"vk_t{bit} k_t{bit} 0 dc {level:.6g}",
                      f"rk_t{bit} k_t{bit} t{bit} {CONTROL_OHMS}"]
        shared = " ".join(f"t{bit}" for bit in plan.CODE_BITS)
        trims = dict.fromkeys(path_receivers(with_clock), shared)
        release = "low"
    lines += [
        "",
        "* ---- data lane, neighbour idle",
        "xbck1g  ck1g_in  ck1g  vdd 0 clkbuf"]
    # The half-drive run reads the latches only, so there dq and dqb drive no
    # flop and the clock lane's launch is left out.
    if with_clock:
        lines += ["xbck1gq ck1gq_in ck1g_q vdd 0 clkbuf"]
    lines += [
        "xba     a_in     a     vdd 0 clkbuf",
        "xbb     b_in     b     vdd 0 clkbuf",
        "xmuxd   a b ck1g txd vdd 0 mux2",
        "xdrvd   txd en half tpd tn_d vdd 0 tx_driver",
        "vpd     tpd tp_d 0",
        "xcpd    tp_d tn_d rp_d rn_d ap_d an_d 0 coupler",
        "rnd_p   ap_d vdd 10",
        "rnd_n   an_d vdd 10",
        f"xfed    rp_d rn_d {trims['d']} fe_d vdd 0 rx_frontend",
        "xrsd    fe_d rs_d vdd 0 rx_restore",
        f"xltd    rs_d {release} q_d qb_d vdd 0 rx_latch",
        "xrpq    q_d  dq  vdd 0 replica",
        "xrpb    qb_d dqb vdd 0 replica"]
    if with_clock:
        lines += ["xfle    dq dqb ck  de vdd 0 rflop",
                  "xflo    dq dqb ckb do vdd 0 rflop"]
    lines += [
        "cw_tpd  tp_d  0 8f",
        "cw_tnd  tn_d  0 8f",
        "cw_rpd  rp_d  0 8f",
        "cw_rnd  rn_d  0 8f",
        "cw_txd  txd   0 4f",
        "cw_qd   q_d   0 3f"]
    if with_clock:
        lines += ["cw_de   de    0 6f",
                  "cw_do   do    0 6f"]
    lines += [""]
    if with_clock:
        lines += [
            "* ---- clock lane, neighbour idle",
            "xmuxc   0 vdd ck1g_q txc vdd 0 mux2",
            "xdrvc   txc en half tp_c tn_c vdd 0 tx_driver",
            "xcpc    tp_c tn_c rp_c rn_c ap_c an_c 0 coupler",
            "rnc_p   ap_c vdd 10",
            "rnc_n   an_c vdd 10",
            f"xfec    rp_c rn_c {trims['c']} fe_c vdd 0 rx_frontend",
            "xrsc    fe_c rs_c vdd 0 rx_restore",
            f"xltc    rs_c {release} q_c qb_c vdd 0 rx_latch",
            tree,
            # 2/1 um, the input inverters of des8 and rx_div on each clock;
            # the kit computes their junction areas, as as and ad are not given
            "* des8 and rx_div as ck and ckb see them in the lane: one inverter each",
            "xmpl1   ckl1 ck  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
            "xmnl1   ckl1 ck  0   0   sg13_lv_nmos w=1u l=0.13u ng=1",
            "xmpl2   ckl2 ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
            "xmnl2   ckl2 ckb 0   0   sg13_lv_nmos w=1u l=0.13u ng=1",
            "xmpl3   ckl3 ck  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
            "xmnl3   ckl3 ck  0   0   sg13_lv_nmos w=1u l=0.13u ng=1",
            "xmpl4   ckl4 ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
            "xmnl4   ckl4 ckb 0   0   sg13_lv_nmos w=1u l=0.13u ng=1",
            "cw_tpc  tp_c  0 8f",
            "cw_tnc  tn_c  0 8f",
            "cw_rpc  rp_c  0 8f",
            "cw_rnc  rn_c  0 8f",
            "cw_txc  txc   0 4f",
            "cw_qc   q_c   0 3f"]
        probes = PROBES + CLOCK_PROBES
    else:
        lines += [
            "* ---- data lanes with their primaries shunted",
            "* Each shunt takes part of the bridge current past the spiral, which gives",
            "* pulses between and below the full and half drive ones, for the threshold",
            "* and the delay law."]
        probes = list(PROBES)
        for index, (ohms, shunt_half) in enumerate(SHUNTS, start=1):
            drive = "half" if shunt_half else "low"
            lines += [line.replace("#", str(index)) for line in (
                f"xdrvs#  txd en {drive} tp_s# tn_s# vdd 0 tx_driver",
                f"rsh#    tp_s# tn_s# {ohms:g}",
                "xcps#   tp_s# tn_s# rp_s# rn_s# ap_s# an_s# 0 coupler",
                "rns#_p  ap_s# vdd 10",
                "rns#_n  an_s# vdd 10",
                f"xfes#   rp_s# rn_s# {trims[f's{index}']} fe_s# vdd 0 rx_frontend",
                "xrss#   fe_s# rs_s# vdd 0 rx_restore",
                f"xlts#   rs_s# {release} q_s# qb_s# vdd 0 rx_latch",
                "xrps#   q_s#  dqs#  vdd 0 replica",
                "xrpbs#  qb_s# dqbs# vdd 0 replica",
                "cw_tps# tp_s# 0 8f",
                "cw_tns# tn_s# 0 8f",
                "cw_rps# rp_s# 0 8f",
                "cw_rns# rn_s# 0 8f",
                "cw_qs#  q_s#  0 3f",
                "cw_dqs# dqs#  0 9f",
                "cw_dqbs# dqbs# 0 9f")]
            probes += [f"v(xfes{index}.sp)", f"v(xfes{index}.sn)", f"v(q_s{index})"]
    lines += ["", ".control", "set num_threads=1", SHUNT_OPTION,
              f"tran 2p {stop:.4g} 0 {MAX_STEP:.3g}",
              f"wrdata {name}.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def _paired_delays(starts, ends, limit):
    """Delay from each start to the first end after it, where one comes within limit."""
    index = np.searchsorted(ends, starts, side="right")
    found = index < ends.size
    delays = np.full(starts.size, np.nan)
    delays[found] = ends[index[found]] - starts[found]
    delays[delays > limit] = np.nan
    return delays


def decision_signal(time, difference_mv, time_constant_ps):
    """The amplifier input through the chain's pole, back on the run's own times."""
    if time_constant_ps is None:
        return difference_mv
    grid = np.arange(time[0], time[-1], STEP_PS * 1e-12)
    smooth = link.low_pass(np.interp(grid, time, difference_mv), STEP_PS, time_constant_ps)
    return np.interp(time, grid, smooth)


def path_records(table, vdd, time_constant_ps=None):
    """(direction, peak mV, delay ps, gap ps) of each driver input transition after settling.

    The peak is the amplifier input's, through the chain's pole when its time
    constant is given.

    The delay runs from the driver input to the latch's q, and is NaN where
    the latch did not follow. The gap is the time since the driver input
    transition that last flipped the latch, infinite before the first. A transition that finds the latch already in
    its new state says nothing about the threshold and is left out.
    """
    time = table["time"]
    level = vdd / 2
    lanes = [("v(txd)", "v(xfed.sp)", "v(xfed.sn)", "v(q_d)")]
    if "v(txc)" in table:
        lanes.append(("v(txc)", "v(xfec.sp)", "v(xfec.sn)", "v(q_c)"))
    for index in range(1, len(SHUNTS) + 1):
        if f"v(q_s{index})" in table:
            lanes.append(("v(txd)", f"v(xfes{index}.sp)", f"v(xfes{index}.sn)", f"v(q_s{index})"))
    records = []
    for driver_input, plus, minus, output in lanes:
        last_flip = -math.inf
        starts, directions = waveform.crossings(time, table[driver_input], level)
        keep = (starts > SETTLED) & (starts < time[-1] - 2 * UI)
        difference = decision_signal(time, (table[plus] - table[minus]) * 1e3, time_constant_ps)
        q_times, q_directions = waveform.crossings(time, table[output], level)

        # Flips come out in the order of the transitions that caused them, and at
        # a slow corner one may come after the next transition has started. So
        # every transition from the start of the run takes the next flip in
        # order, where it has the transition's direction and comes within 2 UI;
        # the latch's state is the one that the flips claimed so far leave.
        high = table[output][0] > level
        following = 0
        for start, direction, kept in zip(starts, directions, keep):
            # a flip that no transition claimed in time is taken as it stands
            while following < q_times.size and q_times[following] <= start:
                high = q_directions[following] > 0
                following += 1
            if high == (direction > 0):
                continue
            flips = (following < q_times.size and q_directions[following] == direction
                     and start < q_times[following] < start + 2 * UI)
            if flips:
                delay = q_times[following] - start
                following += 1
                high = direction > 0
            else:
                delay = math.nan
            if not kept:
                if flips:
                    last_flip = start
                continue
            window = (time >= start) & (time < start + UI)
            peak = difference[window].max() if direction > 0 else -difference[window].min()
            gap = (start - last_flip) * 1e12
            if flips:
                last_flip = start
            records.append((direction, peak, delay * 1e12, gap))
    return np.array(records)


def clock_tree_delays(table, vdd):
    time = table["time"]
    level = vdd / 2
    q_rise = waveform.edges(time, table["v(q_c)"], level, +1)
    q_fall = waveform.edges(time, table["v(q_c)"], level, -1)
    ck = waveform.edges(time, table["v(ck)"], level, +1)
    ckb = waveform.edges(time, table["v(ckb)"], level, +1)
    tree_ck = _paired_delays(q_rise[q_rise > SETTLED], ck, 2 * UI)
    tree_ckb = _paired_delays(q_fall[q_fall > SETTLED], ckb, 2 * UI)
    if np.isnan(tree_ck).all() or np.isnan(tree_ckb).all():
        raise BlockError("the clock tree gave no ck or ckb edge after the clock latch")
    return float(np.nanmean(tree_ck) * 1e12), float(np.nanmean(tree_ckb) * 1e12)


def replica_delays(table, vdd):
    time = table["time"]
    level = vdd / 2
    result = []
    for direction in (+1, -1):
        q = waveform.edges(time, table["v(q_d)"], level, direction)
        dq = waveform.edges(time, table["v(dq)"], level, direction)
        delays = _paired_delays(q[q > SETTLED], dq, UI)
        if np.isnan(delays).all():
            raise BlockError("dq does not follow q_d")
        result.append(float(np.nanmean(delays) * 1e12))
    return tuple(result)


def _grid_ps(times, first_launch=FIRST_LAUNCH):
    """Times after the bench edge that launches bit 0, in ps."""
    return (np.asarray(times) - first_launch - CLOCK_EDGE / 2) * 1e12


def tx_launch(table, bits, vdd, first_launch=FIRST_LAUNCH):
    """Driver input crossing after the ck1g edge that launches its bit (ps).

    Returns the mean for rising bits sampled by ck, rising bits sampled by
    ckb, falling bits on ck and falling bits on ckb. Bit k leaves on the bench
    edge at FIRST_LAUNCH + k UI, bit 0 on a falling edge of ck1g, and ck
    samples the bits launched on rising edges. Each crossing must be a
    transition of the bits sent, in its own direction.
    """
    bits = np.asarray(bits)
    times, directions = waveform.crossings(table["time"], table["v(txd)"], vdd / 2)
    ui = UI * 1e12
    grid = _grid_ps(times, first_launch)
    keep = (grid > ui) & (grid < bits.size * ui)
    groups = {key: [] for key in ((1, True), (1, False), (-1, True), (-1, False))}
    for moment, direction in zip(grid[keep], directions[keep]):
        index = int(moment // ui)
        if index < 1 or bits[index] == bits[index - 1] or \
                (bits[index] == 1) != (direction > 0):
            raise BlockError(f"a driver input crossing {moment:.0f} ps after bit 0's edge "
                             f"is no transition of the bits sent there")
        groups[(int(direction), index % 2 == 1)].append(moment - index * ui)
    missing = [key for key, values in groups.items() if not values]
    if missing:
        raise BlockError(f"the pattern has no transition of kind {missing} to time the launch")
    return tuple(float(np.mean(groups[key])) for key in
                 ((1, True), (1, False), (-1, True), (-1, False)))


def clock_edges(table, vdd):
    """ck and ckb after the ck1g edges of the bits that each samples (ps).

    ck samples the bits launched on ck1g's rising edges (odd bits) and ckb
    those on its falling edges. Each is the mean over the run, taken modulo
    the clock period.
    """
    period = 2 * UI * 1e12
    found = []
    for name, first in (("v(ck)", UI * 1e12), ("v(ckb)", 0.0)):
        edges = waveform.edges(table["time"], table[name], vdd / 2, +1)
        edges = edges[edges > SETTLED]
        if edges.size < 2:
            raise BlockError(f"{name} has no steady edges to time")
        phase = np.mod(_grid_ps(edges) - first, period)
        unwrapped = phase[0] + np.mod(phase - phase[0] + period / 2, period) - period / 2
        if np.ptp(unwrapped) > period / 4:
            raise BlockError(f"{name} wanders by {np.ptp(unwrapped):.0f} ps over the run")
        found.append(float(np.mod(np.mean(unwrapped), period)))
    return tuple(found)


def launch_skew(data_in, clock_in):
    """Mean time from a data transition at the driver input to the next clock one."""
    delays = _paired_delays(data_in[0][data_in[0] > SETTLED], clock_in[0], UI)
    if np.isnan(delays).all():
        raise BlockError("no clock driver input edge follows the data's")
    return float(np.nanmean(delays) * 1e12)


def driver_current(table, data_in, vdd):
    """Primary current at full drive (mA), its 10-90 % edge and its delay (ps)."""
    time = table["time"]
    current = table["i(vpd)"] * 1e3
    steady = time > SETTLED
    amplitude = (np.percentile(current[steady], 98) - np.percentile(current[steady], 2)) / 2
    middle = (np.percentile(current[steady], 98) + np.percentile(current[steady], 2)) / 2
    starts, directions = data_in
    keep = starts > SETTLED
    starts, directions = starts[keep], directions[keep]
    rising = starts[directions > 0]
    if rising.size == 0:
        raise BlockError("the data pattern has no rising transition after settling")
    after = np.interp(rising + UI * 0.9, time, current) - middle
    if np.median(after) < 0:
        raise BlockError("a rising driver input draws current out of tp: the chain's sign "
                         "convention is swapped")
    low = waveform.crossings(time, current - middle, -0.8 * amplitude)
    high = waveform.crossings(time, current - middle, 0.8 * amplitude)
    zero = waveform.edges(time, current - middle, 0.0, +1)
    rise_low = low[0][low[1] > 0]
    rise_high = high[0][high[1] > 0]
    edges = _paired_delays(rise_low[rise_low > SETTLED], rise_high, UI)
    delays = _paired_delays(rising, zero, UI)
    if np.isnan(edges).all() or np.isnan(delays).all():
        raise BlockError("no primary current edge could be timed")
    return float(amplitude), float(np.nanmean(edges) * 1e12), float(np.nanmean(delays) * 1e12)


def delay_law(peak_mv, base_ps, regeneration_ps):
    """Latch delay against the pulse peak: the latch regenerates from what the pulse left."""
    return base_ps - regeneration_ps * np.log(peak_mv)


def pulse_threshold(lowest_flip, missed):
    """Smallest pulse (mV) that flips the latch, between the largest miss and the smallest flip.

    Near the threshold the latch's history decides, so a flip and a miss can
    overlap by a few percent. The threshold is then the smallest flip.
    """
    if len(missed) == 0:
        raise BlockError("no pulse failed to flip the latch, so its threshold is not bounded")
    largest_miss = max(missed)
    if largest_miss > OVERLAP * lowest_flip:
        raise BlockError(f"a pulse of {largest_miss:.1f} mV missed while one of "
                         f"{lowest_flip:.1f} mV flipped the latch")
    if largest_miss >= lowest_flip:
        print(f"blocks: a missed pulse of {largest_miss:.2f} mV overlaps the smallest flip "
              f"({lowest_flip:.2f} mV)")
        return lowest_flip
    return (largest_miss + lowest_flip) / 2


def separating_threshold(flips, misses):
    """Pulse threshold (mV) of one polarity that misclassifies the fewest pulses.

    A mismatched latch keeps some memory of the bits before, so a miss can lie
    above a flip. The threshold is put where the fewest flips lie below it and
    the fewest misses above it, midway between the pulses that bound that
    place, or at the smallest flip where no miss lies below every flip.
    """
    flips = np.asarray(flips, dtype=float)
    misses = np.asarray(misses, dtype=float)
    if flips.size == 0 or misses.size == 0:
        raise BlockError("a threshold needs both flipped and missed pulses")
    values = np.unique(np.concatenate((flips, misses)))
    candidates = np.concatenate(([values[0]], (values[:-1] + values[1:]) / 2))
    wrong = np.array([(flips < level).sum() + (misses >= level).sum() for level in candidates])
    best = candidates[np.argmin(wrong)]
    if wrong.min() > 0:
        print(f"blocks: {wrong.min()} of {flips.size + misses.size} pulses lie on the wrong "
              f"side of the threshold of {best:.2f} mV")
    return float(best)


def fit_threshold(rising, falling, missed):
    """Threshold (mV) and the delay law of each polarity from pulse peaks and delays.

    rising and falling are (peaks, delays) of pulses that flipped the latch,
    and missed the peaks of those that did not, or a pair (rising, falling)
    of them so that each polarity bounds its own threshold. Each polarity's delay follows
    delay_law. Returns (threshold, (base, regeneration) rising, (base,
    regeneration) falling) and the median error of the fit in ps.
    """
    def spread(peaks):
        return peaks.size >= 3 and np.ptp(peaks) >= 0.2 * peaks.max()

    laws, errors = [None, None], []
    for index, (peaks, delays) in enumerate((rising, falling)):
        if not spread(peaks):
            continue
        # A Cauchy loss keeps one odd pulse near the threshold from bending the law.
        values, _ = curve_fit(delay_law, peaks, delays, p0=(delays.max(), 50.0),
                              bounds=([0.0, 0.0], [1e4, 1e3]), loss="cauchy",
                              f_scale=FIT_SCALE_PS, max_nfev=20000)
        laws[index] = tuple(values)
        errors.append(np.abs(delays - delay_law(peaks, *values)))

    # An offset can leave one polarity with only its largest pulses flipping.
    # That polarity then takes the other's regeneration time, and only its
    # base delay is fitted.
    for index, (peaks, delays) in enumerate((rising, falling)):
        if laws[index] is not None:
            continue
        other = laws[1 - index]
        if other is None or peaks.size == 0:
            raise BlockError(f"{peaks.size} timed pulses from "
                             f"{peaks.min() if peaks.size else 0:.1f} to "
                             f"{peaks.max() if peaks.size else 0:.1f} mV: "
                             "the delay law can't be fitted")
        regeneration = other[1]
        base = float(np.median(delays + regeneration * np.log(peaks)))
        laws[index] = (base, regeneration)
        errors.append(np.abs(delays - delay_law(peaks, base, regeneration)))
        print(f"blocks: {peaks.size} pulses of one polarity from {peaks.min():.1f} to "
              f"{peaks.max():.1f} mV take the other's regeneration time")
    if isinstance(missed, tuple):
        # A receiver's offset raises one polarity's threshold and lowers the
        # other's, so each is bounded by its own pulses and the mean is taken.
        bounds = [separating_threshold(peaks, misses)
                  for (peaks, _), misses in zip((rising, falling), missed) if len(misses)]
        if not bounds:
            raise BlockError("no pulse of either polarity failed to flip the latch, "
                             "so its threshold is not bounded")
        threshold = float(np.mean(bounds))
    else:
        threshold = pulse_threshold(min(rising[0].min(), falling[0].min()), missed)
    return (threshold, laws[0], laws[1]), float(np.median(np.concatenate(errors)))


# ---- latch recovery ------------------------------------------------------------
RECOVERY_TAUS_PS = (100.0, 150.0, 200.0, 300.0, 400.0, 600.0, 800.0)
RECOVERY_LIMIT   = 200.0         # ps, far above any saving seen
NEVER_PS         = 1e9           # gap before the first flip, as curve_fit takes no inf


def recovery_term(gap_ps, amplitude_ps, tau_ps, ui_ps=UI * 1e12):
    """Delay saved where the latch flipped gap_ps before, one UI before saving all of amplitude_ps."""
    gap = np.asarray(gap_ps, dtype=float)
    return amplitude_ps * np.exp(-(np.where(np.isfinite(gap), gap, np.inf) - ui_ps) / tau_ps)


def _cauchy_cost(residuals):
    return float(np.sum(np.log1p((np.asarray(residuals) / FIT_SCALE_PS) ** 2)))


def fit_recovery(polarities, laws):
    """The delay laws refitted with the latch's recovery from its last flip.

    A latch that flipped a UI or two before has not settled back, so it flips
    again sooner than its pulse alone would give. polarities holds (peaks,
    delays, gaps) of the rising and falling pulses that flipped the latch,
    and laws the (base, regeneration) of each from fit_threshold. One time
    constant serves both polarities and is chosen from RECOVERY_TAUS_PS. A
    polarity whose peaks are bunched keeps its regeneration time, and one
    with no pulse soon after a flip, or none long after, takes the other's
    saving. Returns (law rising, law falling, saving rising, saving falling,
    tau) and the median error in ps.
    """
    ui = UI * 1e12

    def both_kinds(gaps):
        recent = np.isfinite(gaps) & (gaps < 2.5 * ui)
        return recent.any() and not recent.all()

    order = sorted(range(2), key=lambda index: not both_kinds(polarities[index][2]))
    if not both_kinds(polarities[order[0]][2]):
        raise BlockError("neither polarity has pulses both soon and long after a flip, "
                         "so the latch's recovery can't be fitted")

    best = None
    for tau in RECOVERY_TAUS_PS:
        cost, fitted, errors = 0.0, [None, None], []
        for index in order:
            peaks, delays, gaps = polarities[index]
            base, regeneration = laws[index]
            gaps = np.where(np.isfinite(gaps), gaps, NEVER_PS)
            saving = None if both_kinds(polarities[index][2]) else fitted[1 - index][1]
            spread = peaks.size >= 3 and np.ptp(peaks) >= 0.2 * peaks.max()

            def model(points, *values):
                values = list(values)
                base_ = values.pop(0)
                regeneration_ = values.pop(0) if spread else regeneration
                saving_ = values.pop(0) if saving is None else saving
                return delay_law(points[0], base_, regeneration_) - \
                    recovery_term(points[1], saving_, tau)

            start = [base] + ([regeneration] if spread else []) + ([10.0] if saving is None else [])
            upper = [1e4] + ([1e3] if spread else []) + ([RECOVERY_LIMIT] if saving is None else [])
            values, _ = curve_fit(model, np.vstack((peaks, gaps)), delays, p0=start,
                                  bounds=([0.0] * len(start), upper), loss="cauchy",
                                  f_scale=FIT_SCALE_PS, max_nfev=20000)
            residuals = delays - model(np.vstack((peaks, gaps)), *values)
            cost += _cauchy_cost(residuals)
            errors.append(np.abs(residuals))
            values = list(values)
            law = (values.pop(0), values.pop(0) if spread else regeneration)
            fitted[index] = (law, values.pop(0) if saving is None else saving)
        if best is None or cost < best[0]:
            best = (cost, tau, fitted, float(np.median(np.concatenate(errors))))
    _, tau, ((rise_law, rise_saving), (fall_law, fall_saving)), error = best
    return (tuple(map(float, rise_law)), tuple(map(float, fall_law)), float(rise_saving),
            float(fall_saving), float(tau)), error


def sar_code(offset_mv, dac_mv):
    """The code that the logic's SAR settles on for this offset on this DAC.

    The reads are those of sar_search on the residual that the table leaves,
    so the search ends where the logic's reads of the link model end: on the
    last code before the residual changes sign.
    """
    def read(setting):
        return {receiver: link.residual_offset_mv(offset_mv, code, dac_mv) < 0
                for receiver, code in setting.items()}
    return sar_search(read, ["chain"])[0]["chain"]


def path_code_for(offset_mv, dac_mv):
    """The code that the paths decks run the chain at, and whether the SAR trims there.

    The paths run at the SAR's code, where the lane runs. Where that code
    leaves more than one step of the offset (the offset is beyond the DAC's
    range, or the DAC moves sp - sn against the SAR's sign), no trained
    receiver runs there and the latch may follow no pulse at all, so the
    paths run instead at the code that leaves the least residual on the
    table. The model then meets the SAR's own code in training.
    """
    code = sar_code(offset_mv, dac_mv)
    table = link.dac_table(dac_mv)
    step = float(np.abs(np.diff(table)).max())
    if abs(link.residual_offset_mv(offset_mv, code, table)) <= step:
        return code, True
    residuals = [abs(link.residual_offset_mv(offset_mv, other, table))
                 for other in range(-plan.CODE_LIMIT, plan.CODE_LIMIT + 1)]
    return int(np.argmin(residuals)) - plan.CODE_LIMIT, False


LAUNCH_WORDS     = 4


def launch_deck(corner, bits, name):
    """ser8 from the lane's bench phases and words into the data driver.

    The data lane's bits leave ser8's last stage as in the lane, so the
    driver input's timing against the bench's ck1g edges is the lane's. Bit 0
    of word 0 leaves on the ck1g falling edge at plan.SEND_START.
    """
    vdd = corner.vdd
    words = (bits.reshape(-1, 8) << np.arange(8)).sum(axis=1)
    stop = plan.SEND_START + (bits.size + 2) * UI
    lines = ["myscoil link model: data launch through ser8",
             f".include {corner.header.resolve()}",
             f".include {corner.netlist.resolve()}",
             f".include {ROOT / 'circuits/ser8.sp'}",
             f"vdd vdd 0 {vdd}",
             f"vk_en k_en 0 dc {vdd}",
             f"rk_en k_en en {CONTROL_OHMS}",
             f"vk_half k_half 0 dc 0",
             f"rk_half k_half half {CONTROL_OHMS}"]
    for phase in ("ck250", "ck500", "ck1g", "ck1gb"):
        period, first, delay = plan.PHASES[phase]
        text = stimulus.smooth_clock(period, first, CLOCK_EDGE, 0.0, vdd, delay=delay)
        lines += [f"bs_{phase} s_{phase} 0 {text}", f"rs_{phase} s_{phase} {phase}_in {SOURCE_OHMS}",
                  f"xb_{phase} {phase}_in {phase} vdd 0 clkbuf"]
    for bit in range(8):
        text = stimulus.word_pwl(words, bit, plan.WORD_START, plan.WORD_PERIOD, DATA_EDGE,
                                 0.0, vdd)
        lines += [f"vs_d{bit} s_d{bit} 0 {text}", f"rs_d{bit} s_d{bit} d{bit} {SOURCE_OHMS}"]
    # Only txd is read here. The driver and coupler load ser8 as in the lane,
    # and 500 ohm to vdd stands in for the receiver's sense loads, which do
    # not reach back to txd. The lane's 8 fF spiral wires are not drawn in.
    lines += ["xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck1gb txd vdd 0 ser8",
              "cw_txd txd 0 4f",
              "xdrvd txd en half tp_d tn_d vdd 0 tx_driver",
              "xcpd  tp_d tn_d rp_d rn_d ap_d an_d 0 coupler",
              "rnd_p ap_d vdd 10",
              "rnd_n an_d vdd 10",
              "rrp   rp_d vdd 500",
              "rrn   rn_d vdd 500",
              "", ".control", "set num_threads=1",
              f"tran 2p {stop:.4g} 0 {plan.MAX_STEP:.3g}",
              f"wrdata {name}.txt v(txd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_launch(corner, bits):
    """tx_launch of the lane's ser8, from a run of launch_deck."""
    name = "launch"
    (corner.workdir / f"{name}.txt").unlink(missing_ok=True)
    _, seconds = spice.run_ngspice(launch_deck(corner, bits, name), name, corner.workdir)
    _report(name, seconds)
    table = waveform.read_ngspice_table(corner.workdir / f"{name}.txt", ["time", "v(txd)"])
    return tx_launch(table, bits, corner.vdd, plan.SEND_START)


MAGNITUDE_BITS   = tuple(1 << index for index in reversed(range(len(plan.CODE_BITS) - 1)))


def sar_search(read, receivers):
    """Codes that the logic's SAR settles on, for receivers trimmed side by side.

    read({receiver: code}) returns {receiver: True where q is high}. The reads
    are those of myscoil_sar: the sign at code 0 (q high asks for a negative
    code), the six magnitude bits from the top, each kept while q still
    shows the first sign, and a last read one step further, which is kept on
    the same terms. Returns ({receiver: code}, {receiver: sgn}).
    """
    receivers = list(receivers)
    highs = read(dict.fromkeys(receivers, 0))
    sign = {receiver: bool(highs[receiver]) for receiver in receivers}
    magnitude = dict.fromkeys(receivers, 0)

    def signed():
        return {receiver: -magnitude[receiver] if sign[receiver] else magnitude[receiver]
                for receiver in receivers}

    for bit in MAGNITUDE_BITS:
        for receiver in receivers:
            magnitude[receiver] |= bit
        highs = read(signed())
        for receiver in receivers:
            if bool(highs[receiver]) != sign[receiver]:
                magnitude[receiver] &= ~bit

    trial = {receiver: magnitude[receiver] != plan.CODE_LIMIT for receiver in receivers}
    for receiver in receivers:
        magnitude[receiver] += int(trial[receiver])
    highs = read(signed())
    for receiver in receivers:
        if trial[receiver] and bool(highs[receiver]) != sign[receiver]:
            magnitude[receiver] -= 1
    return signed(), sign


def sar_residual_mv(sign, step_mv):
    """Residual offset of a receiver after the SAR, taken half-way through its last step.

    The SAR ends on the last code before q changes sign, so the residual
    lies between 0 and one step, on the side of the sign read at code 0.
    """
    return (-0.5 if sign else 0.5) * step_mv


def mean_step_mv(dac_mv):
    """The DAC's mean step over all codes, signed as its table moves."""
    down, up = link.full_scale_mv(dac_mv)
    return (up - down) / (plan.DAC_CODES - 1)


def trimmed_path_codes(corner, bits, half, with_clock, name):
    """Each receiver's SAR code in a paths deck at a mismatch sample, and sp - sn there (V).

    The operating points are taken in the deck's own netlist with its latches
    released, so every receiver has the devices of the transient. Only q and
    the sense nodes are read.
    """
    codes = dict.fromkeys(path_receivers(with_clock), 0)
    deck, _ = paths_deck(corner, bits, half, with_clock, name, codes, released=True)
    lines = deck.splitlines()
    body = lines[1:lines.index(".control")]
    receivers = {f"_{receiver}": [f"q_{receiver}", f"xfe{receiver}.sp", f"xfe{receiver}.sn"]
                 for receiver in codes}
    points = ReceiverPoints(corner, body, receivers, f"{name}_dc")

    def read(setting):
        wanted = {f"_{receiver}": code for receiver, code in setting.items()}
        points.run([wanted])
        return {receiver: points.points[(f"_{receiver}", code)][0] > corner.vdd / 2
                for receiver, code in setting.items()}

    found, sign = sar_search(read, codes)
    _report(f"{name}_dc", points.seconds)
    sense = {receiver: points.points[(f"_{receiver}", code)][1] -
             points.points[(f"_{receiver}", code)][2] for receiver, code in found.items()}
    return found, sign, sense


# sp - sn at time zero of a transient against its operating point with the
# latches released, where both come from one netlist and seed
SENSE_AGREEMENT_V = 0.1e-3


def check_sense(table, sense):
    """Raises where a transient's receivers are not the devices that were trimmed."""
    for receiver, expected in sense.items():
        start = table[f"v(xfe{receiver}.sp)"][0] - table[f"v(xfe{receiver}.sn)"][0]
        if abs(start - expected) > SENSE_AGREEMENT_V:
            raise BlockError(f"receiver {receiver} starts its transient at sp - sn = "
                             f"{start * 1e3:.3f} mV against {expected * 1e3:.3f} mV where "
                             "it was trimmed, so its devices are not those trimmed")


def measure_paths(corner, bits, code=0, pool=None):
    """Full drive with both lanes, then half drive on the data lane alone.

    code is one trim code for both decks, or a map from "full" and "half" to
    each deck's codes (paths_deck). With a pool, the two decks run side by side.
    """
    def one(level, half, with_clock):
        name = f"paths_{level}"
        deck_code = code[level] if isinstance(code, dict) else code
        deck, probes = paths_deck(corner, bits, half, with_clock, name, deck_code)
        (corner.workdir / f"{name}.txt").unlink(missing_ok=True)
        _, seconds = spice.run_ngspice(deck, name, corner.workdir)
        _report(name, seconds)
        return waveform.read_ngspice_table(corner.workdir / f"{name}.txt", ["time"] + probes)

    if pool is None:
        return {level: one(level, half, with_clock) for level, half, with_clock in PATH_DECKS}
    jobs = {level: pool.submit(one, level, half, with_clock)
            for level, half, with_clock in PATH_DECKS}
    return {level: job.result() for level, job in jobs.items()}


# ==============================================================================
# Offset, DAC step and noise of the receiver chain
# ==============================================================================

def _sources(corner):
    return [
        f".include {corner.header.resolve()}",
        f".include {corner.netlist.resolve()}",
        f"vdd vdd 0 {corner.vdd}",
        "vk_in k_in 0 dc 0",
        f"rk_in k_in tin {CONTROL_OHMS}",
        f"vk_en k_en 0 dc {corner.vdd}",
        f"rk_en k_en en {CONTROL_OHMS}",
        "vk_half k_half 0 dc 0",
        f"rk_half k_half half {CONTROL_OHMS}"]


def _chain_lines(corner):
    return _sources(corner) + [
        "xtx tin en half tp tn vdd 0 tx_driver",
        "xcp tp tn rp rn ap an 0 coupler",
        "rn_p ap vdd 10",
        "rn_n an vdd 10"]


def _code_alters(code, vdd, suffix=""):
    levels = plan.code_levels(int(code), vdd)
    return [f"alter vk_{bit}{suffix} dc = {level:.6g}" for bit, level in zip(plan.CODE_BITS, levels)]


def flip_bracket(read, codes, vdd):
    """The two neighbouring codes of the list between which q changes."""
    highs = [read(code)[0] > vdd / 2 for code in codes]
    if highs[0] == highs[-1]:
        return None
    for index in range(len(codes) - 1):
        if highs[index] != highs[index + 1]:
            return codes[index], codes[index + 1]


def flip_code(read, low, high):
    """Fractional flip code between two adjacent codes, and sp - sn there (V).

    read(code) returns (q, vin, distances): the latch output, sp - sn, and
    the distances of the latch's inner nodes from their trips, first stage
    first. The flip is interpolated on the first of them that changes sign
    between the two codes. Where none does, every stage has left its linear
    range and the flip is taken half-way, which is within half a step.
    """
    _, vin_low, distances_low = read(low)
    _, vin_high, distances_high = read(high)
    fraction = None
    for before, after in zip(distances_low, distances_high):
        if np.sign(before) != np.sign(after):
            fraction = before / (before - after)
            break
    if fraction is None:
        print(f"blocks: no latch node crosses its trip between codes {low} and {high}; "
              "the flip is taken half-way")
        fraction = 0.5
    return low + fraction, vin_low + fraction * (vin_high - vin_low)


def dc_deck(corner, body, receivers, codes, vdd):
    """Operating points of a receiver set, one for each entry of codes, printed one line each.

    An entry is either one code for every receiver or a {suffix: code} map,
    and a receiver that a map leaves out keeps its code from the entry before.
    """
    lines = ["myscoil link model: receiver operating points"] + body + [".control",
                                                                       "set num_threads=1",
                                                                       SHUNT_OPTION]
    for entry in codes:
        setting = entry if isinstance(entry, dict) else {suffix: entry for suffix in receivers}
        for suffix, code in setting.items():
            lines += _code_alters(code, vdd, suffix)
        lines += ["op"]
        for suffix, code in setting.items():
            nodes = receivers[suffix]
            for index, node in enumerate(nodes):
                lines += [f"let value_{index} = v({node})"]
            values = " ".join(f"$&value_{index}" for index in range(len(nodes)))
            lines += [f"echo \"point {suffix or '-'} {code} {values}\""]
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


POINT = re.compile(r"^point\s+(\S+)\s+(-?\d+)\s+(.*)$")


def read_points(text, receivers, codes):
    found = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        values = match[3].split()
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise BlockError(f"an operating point printed {line!r}") from None
        found[(match[1].lstrip("-"), int(match[2]))] = numbers
    for suffix in receivers:
        for code in codes:
            if (suffix, code) not in found or len(found[(suffix, code)]) != len(receivers[suffix]):
                raise BlockError(f"no operating point for receiver {suffix!r} at code {code}")
    return found


class ReceiverPoints:
    """Operating points in which every receiver can sit at its own code.

    run() takes the entries of dc_deck, one operating point each, all in one
    ngspice run.
    """

    def __init__(self, corner, body, receivers, name):
        self.corner, self.body, self.receivers, self.name = corner, body, receivers, name
        self.points = {}
        self.seconds = 0.0

    def run(self, codes):
        settings = [entry if isinstance(entry, dict) else dict.fromkeys(self.receivers, entry)
                    for entry in codes]
        settings = [setting for setting in settings
                    if any((suffix, code) not in self.points for suffix, code in setting.items())]
        if settings:
            self.points.update(self.simulate(settings))

    def simulate(self, settings):
        deck = dc_deck(self.corner, self.body, self.receivers, settings, self.corner.vdd)
        text, seconds = spice.run_ngspice(deck, self.name, self.corner.workdir)
        self.seconds += seconds
        found = {}
        for setting in settings:
            for suffix, code in setting.items():
                found.update(read_points(text, {suffix: self.receivers[suffix]}, [code]))
        return found


def latch_nodes(netlist_text):
    """Latch input, its trip replica and the first stage's output inside rx_latch."""
    match = re.search(r"^\s*\.subckt\s+rx_latch\b(.*?)^\s*\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise BlockError("the netlist holds no rx_latch")
    body = match[1]
    for name in LATCH_NODES:
        if not re.search(rf"\s{name}\s", body):
            raise BlockError(f"rx_latch has no node {name}, which the offset search reads")
    return LATCH_NODES


LATCH_NODES = ("g", "vm", "x")


# ---- every code in one DC sweep --------------------------------------------------
SWEEP_SOURCE     = "vsweep_code"

# The magnitude in Gray order, so that each sweep point changes one bit from
# the one before (two where the sign changes). Each bit that switches costs
# the sweep point its Newton iterations, and binary order took twice the CPU
# time.
GRAY_MAGNITUDES  = tuple(index ^ (index >> 1) for index in range(plan.CODE_LIMIT + 1))
SWEEP_ORDER      = tuple(-magnitude for magnitude in reversed(GRAY_MAGNITUDES[1:])) + \
    GRAY_MAGNITUDES


def code_sweep_sources(lines, suffixes, vdd):
    """The deck's lines with the code sources of the receivers in suffixes on one swept code.

    Each DC source vk_<bit><suffix> becomes a behavioural source on the same
    net whose level follows the voltage of vsweep_code through a table, so a
    DC sweep of vsweep_code over the integers from 0 to 126 sets every one of
    these receivers to the codes of SWEEP_ORDER in turn. A source that is
    missing, repeated or not a DC source to ground raises.
    """
    levels = {bit: [] for bit in plan.CODE_BITS}
    for index, code in enumerate(SWEEP_ORDER):
        for bit, level in zip(plan.CODE_BITS, plan.code_levels(code, vdd)):
            levels[bit].append(f"{index}, {level:g}")
    wanted = {f"vk_{bit}{suffix}": bit for bit in plan.CODE_BITS for suffix in suffixes}
    swept, found = [], set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0] not in wanted:
            swept.append(line)
            continue
        if fields[0] in found or len(fields) != 5 or fields[2] != "0" or fields[3].lower() != "dc":
            raise BlockError(f"the code source line {line!r} is repeated or not a DC source")
        found.add(fields[0])
        table = ", ".join(levels[wanted[fields[0]]])
        swept.append(f"b{fields[0][1:]} {fields[1]} 0 v = pwl(v(sweep_code), {table})")
    missing = sorted(set(wanted) - found)
    if missing:
        raise BlockError(f"the deck has no code source {', '.join(missing)}")
    return swept + [f"{SWEEP_SOURCE} sweep_code 0 dc 0"]


def code_sweep(corner, body, receivers, name):
    """Each receiver's nodes at every code from -63 to 63, from one DC sweep (V).

    receivers maps the suffix of each receiver's code sources to the nodes
    read: q, sp, sn and then the latch's nodes of LATCH_NODES. Returns
    {suffix: array of codes x nodes}, code -63 first.
    """
    probes = {suffix: [f"v({node})" for node in nodes] for suffix, nodes in receivers.items()}
    written = [probe for suffix in receivers for probe in probes[suffix]]
    lines = ["myscoil link model: receivers at every trim code"] + \
        code_sweep_sources(body, receivers, corner.vdd) + [
            ".control", "set num_threads=1", SHUNT_OPTION,
            f"dc {SWEEP_SOURCE} 0 {len(SWEEP_ORDER) - 1} 1",
            f"wrdata {name}.txt {' '.join(written)}", ".endc", ".end"]
    (corner.workdir / f"{name}.txt").unlink(missing_ok=True)
    _, seconds = spice.run_ngspice("\n".join(lines) + "\n", name, corner.workdir)
    _report(name, seconds)
    table = waveform.read_ngspice_table(corner.workdir / f"{name}.txt", ["time"] + written)
    points = np.arange(len(SWEEP_ORDER))
    if table["time"].shape != points.shape or np.abs(table["time"] - points).max() > 1e-6:
        raise BlockError(f"the code sweep {name} did not give one point at each code")
    order = np.argsort(SWEEP_ORDER)
    return {suffix: np.column_stack([table[probe] for probe in probes[suffix]])[order]
            for suffix in receivers}


def sweep_reader(points, vdd):
    """read(code) for flip_code from one receiver's code sweep."""
    def read(code):
        q, plus, minus, g, vm, x = points[code + plan.CODE_LIMIT]
        return q, plus - minus, (g - vm, x - vdd / 2)
    return read


def flip_of_sweep(points, vdd, label):
    """Fractional flip code of one receiver's code sweep, and sp - sn there (V)."""
    highs = points[:, 0] > vdd / 2
    changes = int(np.count_nonzero(highs[1:] != highs[:-1]))
    if changes == 0:
        raise BlockError(f"receiver {label} does not flip within the trim range")
    if changes > 1:
        raise BlockError(f"q of receiver {label} changes {changes} times over the trim codes")
    read = sweep_reader(points, vdd)
    low, high = flip_bracket(read, list(range(-plan.CODE_LIMIT, plan.CODE_LIMIT + 1)), vdd)
    return flip_code(read, low, high)


def dac_of_sweep(points, label):
    """sp - sn at every code (mV) of one receiver's code sweep, refused unless a working DAC."""
    try:
        return link.dac_table((points[:, 1] - points[:, 2]) * 1e3)
    except ValueError as error:
        raise BlockError(f"receiver {label}: {error}") from None


def trim_and_offset(corner):
    """sp - sn at every code (mV) and the chain's own offset at the amplifier input (mV)."""
    vdd = corner.vdd
    nodes = latch_nodes(corner.netlist.read_text())
    body = _chain_lines(corner) + [
        f"vk_rel k_rel 0 dc {vdd}",
        f"rk_rel k_rel rel {CONTROL_OHMS}"]
    for bit in plan.CODE_BITS:
        body += [f"vk_{bit} k_{bit} 0 dc 0", f"rk_{bit} k_{bit} {bit} {CONTROL_OHMS}"]
    body += [f"xfe rp rn {' '.join(plan.CODE_BITS)} fe vdd 0 rx_frontend",
             "xrs fe rs vdd 0 rx_restore",
             "xlt rs rel q qb vdd 0 rx_latch",
             "xrq q qr vdd 0 replica",
             "xrqb qb qbr vdd 0 replica",
             "cw_q q 0 3f"]
    receivers = {"": ["q", "xfe.sp", "xfe.sn"] + [f"xlt.{node}" for node in nodes]}
    points = code_sweep(corner, body, receivers, "chain_dc")[""]
    dac = dac_of_sweep(points, "chain")
    _, vin_flip = flip_of_sweep(points, vdd, "chain")
    return dac, vin_flip * 1e3 - dac[plan.CODE_LIMIT]


def lane_trims(corner):
    """Raw offsets (mV) and DAC tables of the lane's data and clock receivers.

    The deck is the lane's own netlist, so a mismatch sample's seed gives the
    devices of its PRBS run. Its time-zero state has rel high and the drivers
    idle, which is where the code sweep is taken. Returns ((data, clock)
    offsets, (data, clock) tables of sp - sn at codes -63..63 in mV).
    """
    vdd = corner.vdd
    nodes = latch_nodes(corner.netlist.read_text())
    latch, frontend = _lane_instances()
    words = np.zeros(plan.words_needed(), dtype=np.int64)
    aggressor = np.zeros(plan.aggressor_bits_needed(), dtype=np.int64)
    body = ["* lane netlist"] + \
        netlist.lane_netlist(corner, words, aggressor, False, (0, 0)).splitlines()
    receivers = {}
    for receiver in ("d", "c"):
        receivers[f"_{receiver}"] = [f"xlane.q_{receiver}",
                                     f"xlane.{frontend[receiver]}.sp",
                                     f"xlane.{frontend[receiver]}.sn"] + \
            [f"xlane.{latch[receiver]}.{node}" for node in nodes]
    points = code_sweep(corner, body, receivers, "lane_dc")
    offsets, tables = [], []
    for receiver in ("d", "c"):
        found = points[f"_{receiver}"]
        dac = dac_of_sweep(found, receiver)
        _, vin_flip = flip_of_sweep(found, vdd, receiver)
        offsets.append(vin_flip * 1e3 - dac[plan.CODE_LIMIT])
        tables.append(dac)
    return tuple(offsets), tuple(tables)


def _lane_instances():
    """rx_latch and rx_frontend instances of the data (q_d) and clock (q_c) receivers."""
    text = (ROOT / "circuits/lane.sp").read_text()
    latch, frontend = {}, {}
    lines = [line.split() for line in text.splitlines() if line.strip().lower().startswith("x")]
    for fields in lines:
        if fields[-1] == "rx_latch" and len(fields) >= 4:
            receiver = {"q_d": "d", "q_c": "c"}.get(fields[3])
            if receiver:
                latch[receiver] = fields[0]
    for fields in lines:
        if fields[-1] == "rx_frontend":
            receiver = {"rp_d": "d", "rp_c": "c"}.get(fields[1])
            if receiver:
                frontend[receiver] = fields[0]
    if set(latch) != {"d", "c"} or set(frontend) != {"d", "c"}:
        raise BlockError(f"circuits/lane.sp: receivers not found (latch {latch}, front end {frontend})")
    return latch, frontend


def input_noise(corner):
    """Input-referred noise (mV rms) of the front end at the amplifier input.

    The noise at the front end's output, integrated from NOISE_START to
    NOISE_STOP, is referred back through the gain from sp - sn to that output
    at GAIN_AT. Every resistor and device of the idle driver, the coupler and
    the chain contributes.
    """
    body = _chain_lines(corner) + [
        "vk_rel k_rel 0 dc 0",
        f"rk_rel k_rel rel {CONTROL_OHMS}",
        "vk_low k_low 0 dc 0",
        f"rk_low k_low low {CONTROL_OHMS}",
        "vin rp rpx dc 0 ac 1",
        f"xfe rpx rn {' '.join(['low'] * len(plan.CODE_BITS))} fe vdd 0 rx_frontend",
        "xrs fe rs vdd 0 rx_restore",
        "xlt rs rel q qb vdd 0 rx_latch",
        "xrq q qr vdd 0 replica",
        "xrqb qb qbr vdd 0 replica"]
    lines = ["myscoil link model: front-end noise"] + body + [
        ".control", "set num_threads=1",
        f"ac lin 1 {GAIN_AT:g} {GAIN_AT:g}",
        "let gain = abs(v(fe)/(v(xfe.sp) - v(xfe.sn)))",
        "echo \"noise_gain = $&gain\"",
        f"noise v(fe) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise2",
        "echo \"noise_out_v = $&onoise_total\"",
        ".endc", ".end"]
    text, seconds = spice.run_ngspice("\n".join(lines) + "\n", "noise", corner.workdir)
    _report("noise", seconds)
    found = spice.figures(text)
    for name in ("noise_gain", "noise_out_v"):
        if name not in found or not math.isfinite(found[name]) or found[name] <= 0:
            raise BlockError(f"the noise run printed no usable {name}")
    return found["noise_out_v"] / found["noise_gain"] * 1e3


# ==============================================================================
# Retiming flop
# ==============================================================================

def rflop_window(corner):
    """setup_ps, hold_ps and clk_q_ps of rflop at its pins, and the CPU seconds taken."""
    body = spice.embedded_body((ROOT / "benches/rflop.sp").read_text(), corner.netlist.read_text())
    text, cpu = spice.run_ngspice(f"rflop window\n.include {corner.header}\n"
                                  f".include {corner.netlist}\n{body}", "rflop", corner.workdir)
    found = spice.figures(text)
    missing = [name for name in ("setup_ps", "hold_ps", "clk_q_ps") if name not in found]
    if missing:
        raise RuntimeError(f"the rflop bench printed no {', '.join(missing)}")
    return (found["setup_ps"], found["hold_ps"], found["clk_q_ps"]), cpu


# ==============================================================================
# Parameters
# ==============================================================================

def measure(corner, rflop=None):
    """Runs every block at this corner and returns the link's Parameters.

    rflop, when given, is (setup_ps, hold_ps, clk_q_ps) from a run of the
    rflop bench at this corner; otherwise the bench runs here.
    """
    corner.workdir.mkdir(parents=True, exist_ok=True)
    started = time.process_time() + _cpu_of_children()

    # The decks that need no trim code start at once, beside the chain's DC reads.
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        launch_job = pool.submit(measure_launch, corner,
                                 prbs7(PATTERN_FROM + 8 * LAUNCH_WORDS)[PATTERN_FROM:])
        noise_job = pool.submit(input_noise, corner)
        flop_job = pool.submit(rflop_window, corner) if rflop is None else None
        impulse, aggressor, pole = coupler_response(corner)
        bits = prbs7(PATTERN_FROM + PATTERN_BITS)[PATTERN_FROM:]
        # The paths run at the code that the chain's own offset trims to, because
        # in run mode a code moves the two polarities' delays otherwise than the
        # DC residual suggests, and the lane runs at the code it was trained to.
        # At a mismatch sample every receiver of the paths decks has an offset of
        # its own, so each is trimmed by the SAR's reads in its own deck.
        dac, offset = trim_and_offset(corner)
        step = mean_step_mv(dac)
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        if sample:
            searches = {level: pool.submit(trimmed_path_codes, corner, bits, half, with_clock,
                                           f"paths_{level}")
                        for level, half, with_clock in PATH_DECKS}
            trims = {level: search.result() for level, search in searches.items()}
            path_code = {level: trim[0] for level, trim in trims.items()}
        else:
            path_code, trimmed = path_code_for(offset, dac)
            if not trimmed:
                print(f"# the SAR leaves the chain at code {sar_code(offset, dac)} with more "
                      f"than a step of its {offset:.2f} mV offset; the paths run at code "
                      f"{path_code}, the table's least residual")
        tables = measure_paths(corner, bits, path_code, pool)
        noise = noise_job.result()
        launch = launch_job.result()
        if flop_job is not None:
            rflop, seconds = flop_job.result()
            _report("rflop", seconds)
    if sample:
        for level, (codes, signs, sense) in trims.items():
            check_sense(tables[level], sense)
            for receiver, code in codes.items():
                print(f"path_code_{level}_{receiver} = {code}")
        # The data receivers' residuals are known to within a step only, so
        # their mean at half the DAC's mean step each stands for the deck's.
        path_residual = float(np.mean([sar_residual_mv(trims[level][1][receiver], step)
                                       for level in trims for receiver in trims[level][1]
                                       if receiver != "c"]))
    else:
        path_residual = link.residual_offset_mv(offset, path_code, dac)
        print(f"path_code = {path_code}")
    print(f"path_residual_mv = {path_residual:.3f}")
    setup, hold, clk_q = rflop

    full = tables["full"]
    level = corner.vdd / 2
    data_in = waveform.crossings(full["time"], full["v(txd)"], level)
    clock_in = waveform.crossings(full["time"], full["v(txc)"], level)
    records_full = path_records(full, corner.vdd, pole)
    records_half = path_records(tables["half"], corner.vdd, pole)
    current, edge, delay = driver_current(full, data_in, corner.vdd)
    tree_ck, tree_ckb = clock_tree_delays(full, corner.vdd)
    replica_rise, replica_fall = replica_delays(full, corner.vdd)
    skew = launch_skew(data_in, clock_in)
    clock_ck, clock_ckb = clock_edges(full, corner.vdd)
    clock_residual = sar_residual_mv(trims["full"][1]["c"], step) if sample else path_residual
    print(f"clock_residual_mv = {clock_residual:.3f}")

    # front-end gain from the full-drive data pulses
    draft = link.Parameters(
        ui_ps=UI * 1e12, drive_current_ma=current, drive_edge_ps=edge, drive_delay_ps=delay,
        response_step_ps=STEP_PS, impulse_start_ps=-IMPULSE_LEAD,
        coupler_impulse_ohm_per_ps=tuple(impulse),
        aggressor_v_per_v=aggressor, sense_gain_v_per_v=1.0, chain_time_constant_ps=pole,
        threshold_rise_mv=1.0,
        threshold_fall_mv=1.0, overdrive_mv=(1.0, 2.0), delay_rise_ps=(0.0, 0.0),
        delay_fall_ps=(0.0, 0.0), recovery_rise_ps=0.0, recovery_fall_ps=0.0,
        recovery_tau_ps=RECOVERY_TAUS_PS[0], replica_rise_ps=replica_rise,
        replica_fall_ps=replica_fall,
        clktree_ck_ps=tree_ck, clktree_ckb_ps=tree_ckb, launch_skew_ps=skew,
        tx_launch_ps=launch, clock_ck_ps=clock_ck, clock_ckb_ps=clock_ckb,
        clock_residual_mv=clock_residual, setup_ps=setup,
        hold_ps=hold, clk_q_ps=clk_q, dac_mv=tuple(dac), offset_mv=offset, noise_mv_rms=noise)
    gain = front_end_gain(draft, bits, full, data_in, corner.vdd)

    records = np.vstack((records_full, records_half))
    timed = records[np.isfinite(records[:, 2])]
    missed = records[~np.isfinite(records[:, 2])]
    rising = timed[timed[:, 0] > 0]
    falling = timed[timed[:, 0] < 0]
    (threshold, rise_law, fall_law), error = fit_threshold(
        (rising[:, 1], rising[:, 2]), (falling[:, 1], falling[:, 2]),
        (missed[missed[:, 0] > 0, 1], missed[missed[:, 0] < 0, 1]))
    print(f"fit_median_error_ps = {error:.2f}")
    (rise_law, fall_law, rise_recovery, fall_recovery, recovery_tau), error = fit_recovery(
        ((rising[:, 1], rising[:, 2], rising[:, 3]), (falling[:, 1], falling[:, 2], falling[:, 3])),
        (rise_law, fall_law))
    print(f"fit_recovery_median_error_ps = {error:.2f}")
    print(f"fit_points = {timed.shape[0]}")
    print(f"threshold_mv = {threshold:.2f}")

    # The table stops a little past the largest pulse simulated, and np.interp
    # holds its last value beyond, so the law is never extrapolated far.
    grid = np.geomspace(OVERDRIVE_START, OVERDRIVE_REACH * timed[:, 1].max() - threshold,
                        OVERDRIVE_POINTS)
    rise_delays = delay_law(grid + threshold, *rise_law)
    fall_delays = delay_law(grid + threshold, *fall_law)
    if min(rise_delays.min(), fall_delays.min()) <= 0:
        raise BlockError("the delay law gives no positive delay over the pulses simulated")

    parameters = link.Parameters(
        **{**draft.to_dict(),
           "sense_gain_v_per_v": gain,
           "threshold_rise_mv": threshold - path_residual,
           "threshold_fall_mv": threshold + path_residual,
           "overdrive_mv": tuple(grid),
           "delay_rise_ps": tuple(rise_delays),
           "delay_fall_ps": tuple(fall_delays),
           "recovery_rise_ps": rise_recovery,
           "recovery_fall_ps": fall_recovery,
           "recovery_tau_ps": recovery_tau})
    print(f"cpu_s_measure = {time.process_time() + _cpu_of_children() - started:.1f}")
    return parameters


def front_end_gain(draft, bits, table, data_in, vdd):
    """Amplifier-input peaks of the transient over the model's coupler peaks."""
    highs, lows = link.window_extremes(draft, bits, 1.0, decision=False)
    starts, directions = data_in
    launches = FIRST_LAUNCH + np.arange(bits.size) * UI
    time = table["time"]
    difference = (table["v(xfed.sp)"] - table["v(xfed.sn)"]) * 1e3
    measured, modelled = [], []
    for index, launch in enumerate(launches):
        if launch < SETTLED or index == 0 or bits[index] == bits[index - 1]:
            continue
        direction = 1 if bits[index] else -1
        following = starts[(starts > launch) & (starts < launch + UI) & (directions == direction)]
        if following.size != 1:
            raise BlockError(f"bit {index} has {following.size} driver input transitions "
                             "in the UI after its launch")
        window = (time >= following[0]) & (time < following[0] + UI)
        if bits[index] == 1:
            measured.append(difference[window].max())
            modelled.append(highs[index])
        else:
            measured.append(-difference[window].min())
            modelled.append(-lows[index])
    measured, modelled = np.array(measured), np.array(modelled)
    if (measured <= 0).any() or (modelled <= 0).any():
        raise BlockError("a pulse at the amplifier input has the wrong sign for its transition")
    return float(np.sum(measured * modelled) / np.sum(modelled ** 2))


SCALARS_PRINTED = ("drive_current_ma", "drive_edge_ps", "drive_delay_ps", "aggressor_v_per_v",
                   "sense_gain_v_per_v", "threshold_rise_mv", "threshold_fall_mv",
                   "replica_rise_ps", "replica_fall_ps", "clktree_ck_ps", "clktree_ckb_ps",
                   "launch_skew_ps", "clock_ck_ps", "clock_ckb_ps", "clock_residual_mv",
                   "recovery_rise_ps", "recovery_fall_ps", "recovery_tau_ps",
                   "setup_ps", "hold_ps", "clk_q_ps", "trim_range_mv", "offset_mv",
                   "noise_mv_rms")


def print_parameters(parameters):
    for name in SCALARS_PRINTED:
        print(f"{name} = {getattr(parameters, name):.6g}")
    down, up = link.full_scale_mv(parameters.dac_mv)
    steps = np.abs(np.diff(parameters.dac_mv))
    print(f"dac_down_mv = {down:.6g}")
    print(f"dac_up_mv = {up:.6g}")
    print(f"dac_step_largest_mv = {steps.max():.6g}")
    print(f"dac_step_smallest_mv = {steps.min():.6g}")
    print(f"pulse_peak_mv = {link.edge_response(parameters).max():.6g}")
    print(f"delay_rise_at_50mv_ps = {link.latch_delay_ps(parameters, 50.0, True):.6g}")
    print(f"delay_fall_at_50mv_ps = {link.latch_delay_ps(parameters, 50.0, False):.6g}")


def front_end_source(netlist_text):
    """Whether the cells' netlist holds the drawn front end or its schematic.

    signoff heads a drawn block's netlist with a comment line that names the
    cell and says who extracted it ("* rx_frontend, extracted by the project").
    """
    drawn = re.search(r"^\*\s*rx_frontend,\s*extracted by\b", netlist_text, re.M | re.I)
    return "extracted front end" if drawn else "schematic"


def rflop_argument(text):
    try:
        values = tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not three numbers: {text!r}") from None
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"need setup, hold and clock-to-q in ps, got {text!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m myscoil.blocks")
    parser.add_argument("--write", metavar="PATH", help="also write the parameter record")
    parser.add_argument("--rflop", metavar="SETUP,HOLD,CLKQ", type=rflop_argument,
                        help="rflop figures in ps from an rflop bench run at this corner, "
                             "instead of running the bench here")
    arguments = parser.parse_args(argv)
    corner = plan.corner_from_environment()
    try:
        parameters = measure(corner, arguments.rflop)
    except (BlockError, RuntimeError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters)
    if arguments.write:
        command = " ".join(["python -m myscoil.blocks"] + list(sys.argv[1:] if argv is None else argv))
        note = (f"Generated by '{command}' through signoff at corner "
                f"{os.environ.get('SIGNOFF_CORNER', 'unknown')} "
                f"({front_end_source(corner.netlist.read_text())}). Do not edit.")
        link.save_parameters(parameters, ROOT / arguments.write, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
