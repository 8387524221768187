# ==============================================================================
# test_blocks.py                 tests of the block-run measurements of the model
# ==============================================================================

import argparse

import numpy as np
import pytest

from myscoil import blocks, link, netlist, plan

VDD = 1.2


def test_prbs7_matches_the_serial_order_of_the_rtl():
    expected = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    np.testing.assert_array_equal(blocks.prbs7(len(expected)), expected)
    assert np.array_equal(blocks.prbs7(254)[:127], blocks.prbs7(254)[127:])


def test_paired_delays():
    starts = np.array([1.0, 2.0, 3.0])
    ends = np.array([1.4, 2.9, 9.0])
    np.testing.assert_allclose(blocks._paired_delays(starts, ends, 1.0), [0.4, 0.9, np.nan])


# ------------------------------------------------------------------------------
# Threshold and delay law
# ------------------------------------------------------------------------------

def law_points(rise=(700.0, 80.0), fall=(720.0, 70.0)):
    peaks = np.array([9.3, 9.5, 20.0, 21.0, 28.0, 29.0, 36.0, 37.0])
    return ((peaks, blocks.delay_law(peaks, *rise)), (peaks + 2.0, blocks.delay_law(peaks + 2.0, *fall)))


def test_delay_law_grows_as_the_peak_falls():
    assert blocks.delay_law(10.0, 700.0, 80.0) - blocks.delay_law(20.0, 700.0, 80.0) == \
        pytest.approx(80.0 * np.log(2.0))


def test_fit_recovers_known_laws():
    rising, falling = law_points()
    (threshold, rise, fall), error = blocks.fit_threshold(rising, falling, np.array([5.0]))
    np.testing.assert_allclose(rise, (700.0, 80.0), rtol=1e-4)
    np.testing.assert_allclose(fall, (720.0, 70.0), rtol=1e-4)
    assert threshold == pytest.approx((5.0 + 9.3) / 2)
    assert error < 0.01


def test_fit_ignores_one_odd_pulse():
    rising, falling = law_points()
    delays = rising[1].copy()
    delays[1] -= 250.0
    (_, rise, _), _ = blocks.fit_threshold((rising[0], delays), falling, np.array([5.0]))
    np.testing.assert_allclose(rise, (700.0, 80.0), rtol=0.03)


def test_threshold_between_miss_and_flip_or_at_an_overlap():
    assert blocks.pulse_threshold(9.0, [5.0, 7.0]) == pytest.approx(8.0)
    assert blocks.pulse_threshold(12.25, [6.5, 12.48]) == pytest.approx(12.25)


@pytest.mark.parametrize("missed", [[], [11.0]])
def test_threshold_unbounded_or_contradicted_raises(missed):
    with pytest.raises(blocks.BlockError):
        blocks.pulse_threshold(9.0, missed)


def test_fit_refuses_too_few_or_bunched_points():
    rising, falling = law_points()
    with pytest.raises(blocks.BlockError):
        blocks.fit_threshold((rising[0][:2], rising[1][:2]), (falling[0][:2], falling[1][:2]),
                             np.array([5.0]))
    bunched = (np.array([36.0, 36.2, 36.4]), np.array([420.0, 419.0, 418.0]))
    with pytest.raises(blocks.BlockError):
        blocks.fit_threshold(bunched, bunched, np.array([5.0]))
    with pytest.raises(blocks.BlockError):
        blocks.fit_threshold((np.array([]), np.array([])), falling, np.array([5.0]))


def test_bunched_polarity_takes_the_other_regeneration_time():
    rising, falling = law_points()
    peaks = np.array([36.0, 36.2, 36.4])
    bunched = (peaks, blocks.delay_law(peaks, 650.0, 70.0))
    (_, rise, fall), _ = blocks.fit_threshold(bunched, falling, np.array([5.0]))
    np.testing.assert_allclose(fall, (720.0, 70.0), rtol=1e-4)
    np.testing.assert_allclose(rise, (650.0, 70.0), rtol=1e-4)
    (_, rise, fall), _ = blocks.fit_threshold(rising, bunched, np.array([5.0]))
    np.testing.assert_allclose(rise, (700.0, 80.0), rtol=1e-4)
    assert fall[1] == pytest.approx(80.0, rel=1e-4)


# ------------------------------------------------------------------------------
# Flip code of a released latch
# ------------------------------------------------------------------------------

def reader(flip, step_v=0.003, rising=True):
    """A receiver whose latch input crosses its trip at code `flip`."""
    def read(code):
        distance = (code - flip) * 0.01 * (1 if rising else -1)
        q = VDD if distance > 0 else 0.0
        return q, code * step_v, (distance, -10 * distance)
    return read


@pytest.mark.parametrize("rising", [True, False])
def test_flip_code_is_interpolated_in_both_directions(rising):
    read = reader(4.3, rising=rising)
    codes = list(range(-63, 64))
    low, high = blocks.flip_bracket(read, codes, VDD)
    assert (low, high) == (4, 5)
    code, vin = blocks.flip_code(read, low, high)
    assert code == pytest.approx(4.3, abs=1e-9)
    assert vin == pytest.approx(4.3 * 0.003, abs=1e-12)


def test_flip_bracket_none_when_the_latch_never_flips():
    assert blocks.flip_bracket(reader(70.0), [-63, 0, 63], VDD) is None


def test_flip_code_uses_the_next_stage_when_the_input_does_not_cross():
    def read(code):
        return (VDD if code > 0 else 0.0), code * 0.003, (0.1, 0.05 - 0.1 * code)
    code, vin = blocks.flip_code(read, 0, 1)
    assert code == pytest.approx(0.5)
    assert vin == pytest.approx(0.0015)

    def shifted(code):
        return (VDD if code > 0 else 0.0), code * 0.003, (0.1, 0.02 - 0.1 * code)
    assert blocks.flip_code(shifted, 0, 1)[0] == pytest.approx(0.2)


def test_flip_code_half_way_when_every_stage_is_saturated(capsys):
    def read(code):
        return (VDD if code > 0 else 0.0), code * 0.003, (0.1, 0.6)
    assert blocks.flip_code(read, 0, 1)[0] == pytest.approx(0.5)
    assert "half-way" in capsys.readouterr().out


def test_dc_deck_sets_and_prints_only_the_receivers_of_a_map():
    class Corner:
        vdd = VDD
    deck = blocks.dc_deck(Corner(), [], {"_d": ["qd"], "_c": ["qc"]}, [0, {"_c": -5}], VDD)
    points = [line for line in deck.splitlines() if line.startswith("echo")]
    assert points == ['echo "point _d 0 $&value_0"', 'echo "point _c 0 $&value_0"',
                      'echo "point _c -5 $&value_0"']
    second = deck.split("\nop\n")[1]
    assert f"alter vk_sgn_c dc = {VDD:g}" in second and "vk_sgn_d" not in second


def test_receiver_decks_give_the_spirals_a_dc_path_before_their_analyses():
    class Corner:
        vdd = VDD
    deck = blocks.dc_deck(Corner(), [], {"_d": ["qd"]}, [0], VDD)
    assert deck.index(netlist.SHUNT_OPTION) < deck.index("\nop\n")
    control = netlist.control_script()
    assert control.index(netlist.SHUNT_OPTION) < control.index("\ntran ")


# ------------------------------------------------------------------------------
# Every code in one sweep
# ------------------------------------------------------------------------------

SWEEP_CODES = np.arange(-63, 64)


def sweep_points(flip, table_mv, rising=True):
    """A receiver's sweep: q, sp, sn and latch nodes at codes -63..63, q changing at `flip`."""
    read = reader(flip, rising=rising)
    rows = []
    for code, vin in zip(SWEEP_CODES, np.asarray(table_mv) * 1e-3):
        q, _, (first, second) = read(int(code))
        rows.append((q, 0.6 + vin / 2, 0.6 - vin / 2, 0.5 + first, 0.5, VDD / 2 + second))
    return np.array(rows)


def shrinking_table():
    """sp - sn (mV) of a DAC whose step falls from 1.6 mV at code 0 to 0.97 mV at the ends."""
    return 2.0 + 1.6 * SWEEP_CODES - 0.005 * SWEEP_CODES * np.abs(SWEEP_CODES)


@pytest.mark.parametrize("flip, rising", [(10.3, True), (-40.6, False), (62.5, True),
                                          (-62.5, True)])
def test_flip_of_a_sweep_in_both_directions(flip, rising):
    table = shrinking_table()
    code, vin = blocks.flip_of_sweep(sweep_points(flip, table, rising), VDD, "d")
    assert code == pytest.approx(flip, abs=1e-9)
    low = int(np.floor(flip))
    expected = table[low + 63] + (flip - low) * (table[low + 64] - table[low + 63])
    assert vin * 1e3 == pytest.approx(expected, abs=1e-9)


def test_flip_of_a_sweep_refuses_no_flip_or_several():
    with pytest.raises(blocks.BlockError, match="does not flip"):
        blocks.flip_of_sweep(sweep_points(70.0, shrinking_table()), VDD, "c")
    points = sweep_points(10.3, shrinking_table())
    points[100, 0] = 0.0
    with pytest.raises(blocks.BlockError, match="changes 3 times"):
        blocks.flip_of_sweep(points, VDD, "c")


def test_dac_of_a_sweep_is_the_table_in_mv():
    table = shrinking_table()
    np.testing.assert_allclose(blocks.dac_of_sweep(sweep_points(3.5, table), "d"), table,
                               atol=1e-9)
    np.testing.assert_allclose(blocks.dac_of_sweep(sweep_points(3.5, -table), "d"), -table,
                               atol=1e-9)
    broken = table.copy()
    broken[90] = broken[88]
    with pytest.raises(blocks.BlockError, match="receiver d: the DAC is not monotonic"):
        blocks.dac_of_sweep(sweep_points(3.5, broken), "d")
    with pytest.raises(blocks.BlockError, match="both sides"):
        blocks.dac_of_sweep(sweep_points(3.5, np.abs(table)), "d")


def test_mean_step_of_a_known_dac():
    assert blocks.mean_step_mv(shrinking_table()) == pytest.approx(2 * 80.955 / 126)
    assert blocks.mean_step_mv(-shrinking_table()) == pytest.approx(-2 * 80.955 / 126)


def code_body(suffixes):
    lines = ["xfe rp rn sgn c0 c1 c2 c3 c4 c5 fe vdd 0 rx_frontend"]
    for suffix in suffixes:
        for bit in plan.CODE_BITS:
            lines += [f"vk_{bit}{suffix} k_{bit}{suffix} 0 dc 0",
                      f"rk_{bit}{suffix} k_{bit}{suffix} {bit}{suffix} 1000"]
    return lines


def test_code_sweep_sources_replace_every_code_source():
    lines = blocks.code_sweep_sources(code_body(["_d", "_c"]), ["_d", "_c"], VDD)
    assert not [line for line in lines if line.startswith("vk_")]
    swept = [line.split()[:2] for line in lines if line.startswith("bk_")]
    assert swept == [[f"bk_{bit}{suffix}", f"k_{bit}{suffix}"]
                     for suffix in ("_d", "_c") for bit in plan.CODE_BITS]
    assert lines[-1] == "vsweep_code sweep_code 0 dc 0"
    assert "rk_c5_c k_c5_c c5_c 1000" in lines
    # one table point for each point of the sweep, at the levels of its code
    c5 = next(line for line in lines if line.startswith("bk_c5_d "))
    assert c5.startswith("bk_c5_d k_c5_d 0 v = pwl(v(sweep_code), 0, 1.2, 1, 1.2, ")
    assert c5.count(",") == 1 + 2 * 127 - 1
    sign = next(line for line in lines if line.startswith("bk_sgn_c "))
    assert "62, 1.2, 63, 0, 64, 0," in sign


def test_sweep_order_holds_every_code_once_and_changes_one_bit_a_step():
    order = blocks.SWEEP_ORDER
    assert sorted(order) == list(range(-63, 64)) and order[63] == 0
    changes = [sum(a != b for a, b in zip(plan.code_levels(first, VDD), plan.code_levels(second, VDD)))
               for first, second in zip(order, order[1:])]
    assert changes.count(1) == 125 and changes[62] == 2


@pytest.mark.parametrize("lines", [code_body([""])[:-2], code_body([""]) + code_body([""])[-2:],
                                   [line.replace(" 0 dc 0", " 0 pwl(0 0 1n 1.2)")
                                    for line in code_body([""])]])
def test_code_sweep_sources_refuse_a_missing_repeated_or_other_source(lines):
    with pytest.raises(blocks.BlockError):
        blocks.code_sweep_sources(lines, [""], VDD)


def fake_code_sweep(flip, table_mv, count=127):
    """An ngspice stand-in for a code sweep: writes the deck's probes at each point of the sweep."""
    def run(deck, name, workdir):
        (workdir / f"{name}.sp").write_text(deck)
        assert "dc vsweep_code 0 126 1" in deck.splitlines()
        probes = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()[2:]
        points = sweep_points(flip, table_mv)
        columns = {"q": 0, "sp": 1, "sn": 2, "g": 3, "vm": 4, "x": 5}
        rows = []
        for index, code in enumerate(blocks.SWEEP_ORDER[:count]):
            row = []
            for probe in probes:
                node = probe[2:-1].split(".")[-1]
                row += [f"{index}", f"{points[code + 63, columns[node]]:.12g}"]
            rows.append(" ".join(row))
        (workdir / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "", 1.0
    return run


def chain_corner(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt rx_latch in rel q qb vdd vss\nxa g vm x vss n\n.ends\n")
    return plan.Corner(tmp_path / "header.sp", netlist, tmp_path, VDD)


def test_trim_and_offset_of_a_known_chain(tmp_path, monkeypatch):
    table = shrinking_table()
    monkeypatch.setattr(blocks.spice, "run_ngspice", fake_code_sweep(10.3, table))
    dac, offset = blocks.trim_and_offset(chain_corner(tmp_path))
    np.testing.assert_allclose(dac, table, atol=1e-8)
    # sp - sn at the flip, 10.3, lies 15.9485 mV above code 0's
    assert offset == pytest.approx(15.5 + 0.3 * 1.495, abs=1e-8)
    deck = (tmp_path / "chain_dc.sp").read_text()
    assert "xfe rp rn sgn c0 c1 c2 c3 c4 c5 fe vdd 0 rx_frontend" in deck.splitlines()


def test_trim_and_offset_refuses_a_short_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spice, "run_ngspice",
                        fake_code_sweep(10.3, shrinking_table(), 126))
    with pytest.raises(blocks.BlockError, match="one point at each code"):
        blocks.trim_and_offset(chain_corner(tmp_path))


def test_read_points_rejects_garbled_and_missing_lines():
    receivers = {"_d": ["a", "b"]}
    assert blocks.read_points("point _d 3 1.0 2.0\n", receivers, [3]) == {("_d", 3): [1.0, 2.0]}
    assert blocks.read_points("point - 3 1.0\n", {"": ["a"]}, [3]) == {("", 3): [1.0]}
    with pytest.raises(blocks.BlockError):
        blocks.read_points("point _d 3 1.0 x\n", receivers, [3])
    with pytest.raises(blocks.BlockError):
        blocks.read_points("point _d 3 1.0 2.0\n", receivers, [3, 4])
    with pytest.raises(blocks.BlockError):
        blocks.read_points("point _d 3 1.0\n", receivers, [3])


def test_latch_nodes_must_exist():
    assert blocks.latch_nodes(".subckt rx_latch in rel q qb vdd vss\nxa g vm x vss n\n.ends\n") == \
        ("g", "vm", "x")
    with pytest.raises(blocks.BlockError):
        blocks.latch_nodes(".subckt rx_latch in rel q qb vdd vss\nxa g y z vss n\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.latch_nodes(".subckt other a b\n.ends\n")


def test_rflop_argument():
    assert blocks.rflop_argument("45,40.5,232") == (45.0, 40.5, 232.0)
    for text in ("45,40", "45,x,1", "45,nan,1"):
        with pytest.raises(argparse.ArgumentTypeError):
            blocks.rflop_argument(text)


# ------------------------------------------------------------------------------
# Paths deck
# ------------------------------------------------------------------------------

def paths_text(tmp_path, bits):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt clktree in inb en ck ckb vdd vss\n.ends clktree\n")
    corner = plan.Corner(tmp_path / "header.sp", netlist, tmp_path, VDD)
    text, _ = blocks.paths_deck(corner, np.asarray(bits), False, True, "paths")
    return text


def test_paths_bench_sources_are_tanh_at_the_pwl_crossings(tmp_path, source_text, tanh_terms):
    # even bits 1 0 1 1 on a from 1.75 ns, odd bits 0 1 1 0 on b from 2.25 ns, 1 ns apart
    text = paths_text(tmp_path, [1, 0, 0, 1, 1, 1, 1, 0])
    assert "pwl(" not in text.split("* ---- data lane")[0]
    assert not any(line.startswith("vs_") for line in text.splitlines())

    clock = source_text(text, "bs_ck1g")
    assert "*(time-1.515e-09)" in clock and clock.startswith("bs_ck1g s_ck1g 0 v = time < 1.265e-09 ? 0 :")
    assert "*(time-1.765e-09)" in source_text(text, "bs_ck1gq")

    assert tanh_terms(text, "bs_a") == [(0.6, 1.77e-9), (-0.6, 2.77e-9), (0.6, 3.77e-9)]
    assert tanh_terms(text, "bs_b") == [(0.6, 3.27e-9), (-0.6, 5.27e-9)]
    assert f"tran 2p {blocks.FIRST_LAUNCH + 10 * blocks.UI:.4g} 0 1.5e-11" in text


def test_half_drive_paths_hold_no_flop_or_clock_launch(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt clktree in inb en ck ckb vdd vss\n.ends clktree\n")
    corner = plan.Corner(tmp_path / "header.sp", netlist, tmp_path, VDD)
    bits = np.asarray([1, 0, 0, 1, 1, 1, 1, 0])
    full, _ = blocks.paths_deck(corner, bits, False, True, "paths_full")
    half, probes = blocks.paths_deck(corner, bits, True, False, "paths_half")

    def instances(text, cell):
        return [line.split()[0] for line in text.splitlines()
                if line.startswith("x") and line.split()[-1] == cell]

    assert instances(full, "rflop") == ["xfle", "xflo"]
    assert "xbck1gq" in instances(full, "clkbuf")
    assert instances(half, "rflop") == [] and "xbck1gq" not in instances(half, "clkbuf")
    # the latches that the half-drive run reads keep their replica loads
    assert instances(half, "rx_latch") == ["xltd", "xlts1", "xlts2", "xlts3"]
    assert len(instances(half, "replica")) == 8
    assert "v(q_d)" in probes and all(f"v(q_s{index})" in probes for index in (1, 2, 3))


# ------------------------------------------------------------------------------
# Trim of the paths decks at a mismatch sample
# ------------------------------------------------------------------------------

STEP_MV = 1.25
TABLE = tuple(STEP_MV * SWEEP_CODES)


def sar_reader(offsets_mv, step_mv=STEP_MV, reads=None):
    """q of released latches as the link model gives it: high where the residual is negative."""
    def read(setting):
        if reads is not None:
            reads.append(dict(setting))
        return {receiver: offsets_mv[receiver] - code * step_mv < 0
                for receiver, code in setting.items()}
    return read


@pytest.mark.parametrize("offset", [-80.0, -78.7, -31.0, -1.3, -1.2, 0.3, 1.2, 1.3, 39.9, 78.7,
                                    80.0])
def test_sar_search_ends_on_the_last_code_before_the_sign_changes(offset):
    codes, signs = blocks.sar_search(sar_reader({"d": offset}), ["d"])
    assert codes["d"] == max(-63, min(63, int(np.fix(offset / STEP_MV))))
    assert codes["d"] == blocks.sar_code(offset, TABLE)
    assert signs["d"] == (offset < 0)


def test_sar_code_follows_the_table():
    # the shrinking DAC reaches 15.5 mV at code 10 and 13.995 mV at code 9
    assert blocks.sar_code(15.4, shrinking_table()) == 9
    assert blocks.sar_code(15.6, shrinking_table()) == 10
    assert blocks.sar_code(-15.6, shrinking_table()) == -10
    assert blocks.sar_code(15.6, -shrinking_table()) == 63


def test_sar_search_keeps_each_receiver_apart_in_eight_reads():
    reads = []
    offsets = {"d": 41.2, "c": -13.1, "s1": 0.7, "s2": -0.7}
    codes, signs = blocks.sar_search(sar_reader(offsets, reads=reads), list(offsets))
    assert codes == {"d": 32, "c": -10, "s1": 0, "s2": 0}
    assert signs == {"d": False, "c": True, "s1": False, "s2": True}
    assert len(reads) == 8 and reads[0] == dict.fromkeys(offsets, 0)
    assert reads[1] == {"d": 32, "c": -32, "s1": 32, "s2": -32}
    assert reads[2] == {"d": 48, "c": -16, "s1": 16, "s2": -16}
    swapped = {"d": -13.1, "c": 41.2, "s1": -0.7, "s2": 0.7}
    codes, _ = blocks.sar_search(sar_reader(swapped), list(swapped))
    assert codes == {"d": -10, "c": 32, "s1": 0, "s2": 0}


def test_sar_search_runs_to_full_code_on_a_reversed_dac():
    codes, _ = blocks.sar_search(sar_reader({"d": 7.0}, step_mv=-STEP_MV), ["d"])
    assert codes == {"d": 63}


def test_sar_search_fails_on_a_missing_read():
    with pytest.raises(KeyError):
        blocks.sar_search(lambda setting: {"d": True}, ["d", "c"])


def test_sar_residual_lies_half_a_step_toward_the_first_sign():
    assert blocks.sar_residual_mv(True, STEP_MV) == pytest.approx(-0.625)
    assert blocks.sar_residual_mv(False, STEP_MV) == pytest.approx(0.625)


def sample_corner(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt clktree in inb en ck ckb vdd vss\n.ends clktree\n")
    return plan.Corner(tmp_path / "header.sp", netlist, tmp_path, VDD)


def test_paths_deck_with_own_codes_trims_each_receiver(tmp_path):
    corner = sample_corner(tmp_path)
    bits = np.asarray([1, 0, 0, 1, 1, 1, 1, 0])
    shared, _ = blocks.paths_deck(corner, bits, True, False, "paths_half", 5)
    codes = {"d": 5, "s1": -17, "s2": 0, "s3": 63}
    own, _ = blocks.paths_deck(corner, bits, True, False, "paths_half", codes)
    lines = own.splitlines()
    assert "vk_rel k_rel 0 dc 0" in lines and "vk_rel" not in shared
    assert "xltd    rs_d low q_d qb_d vdd 0 rx_latch" in shared.splitlines()
    assert "xlts2   rs_s2 rel q_s2 qb_s2 vdd 0 rx_latch" in lines
    assert "xfes1   rp_s1 rn_s1 tsgn_s1 tc0_s1 tc1_s1 tc2_s1 tc3_s1 tc4_s1 tc5_s1 fe_s1 vdd 0 " \
        "rx_frontend" in lines
    for receiver, code in codes.items():
        for bit, level in zip(plan.CODE_BITS, plan.code_levels(code, VDD)):
            assert f"vk_{bit}_{receiver} k_{bit}_{receiver} 0 dc {level:.6g}" in lines
    released, _ = blocks.paths_deck(corner, bits, True, False, "paths_half", codes, released=True)
    assert f"vk_rel k_rel 0 dc {VDD}" in released.splitlines()


@pytest.mark.parametrize("codes, released", [({"d": 0, "c": 0}, False), (0, True)])
def test_paths_deck_refuses_codes_that_miss_a_receiver(tmp_path, codes, released):
    with pytest.raises(ValueError):
        blocks.paths_deck(sample_corner(tmp_path), np.asarray([1, 0, 0, 1]), True, False,
                          "paths_half", codes, released=released)


def fake_operating_points(offsets_mv, step_mv=STEP_MV):
    """An ngspice stand-in for receiver operating points, set only through the deck's sources."""
    def run(deck, name, workdir):
        sources = {line.split()[0] for line in deck.splitlines() if line.startswith("vk_")}
        assert f"vk_rel k_rel 0 dc {VDD}" in deck.splitlines()
        levels = {}
        for line in deck.splitlines():
            if line.startswith("vk_") and " dc " in line:
                levels[line.split()[0]] = float(line.split()[-1])
        output = []
        for line in deck.splitlines():
            if line.startswith("alter "):
                source = line.split()[1]
                assert source in sources, f"{source} is no source of the deck"
                levels[source] = float(line.split()[-1])
            elif line.startswith('echo "point'):
                suffix = line.split()[2]
                receiver = suffix.lstrip("_")
                bits = [levels[f"vk_{bit}{suffix}"] > VDD / 2 for bit in plan.CODE_BITS]
                code = sum(1 << index for index, bit in enumerate(bits[1:]) if bit)
                code = -code if bits[0] else code
                residual = offsets_mv[receiver] - code * step_mv
                sense = -residual * 1e-3
                q = VDD if residual < 0 else 0.0
                output.append(f"point {suffix} {line.split()[3]} {q} {sense / 2} {-sense / 2}")
        return "\n".join(output) + "\n", 0.5
    return run


@pytest.mark.parametrize("half, with_clock, offsets", [
    (False, True, {"d": -12.4, "c": 33.3}),
    (True, False, {"d": 3.1, "s1": -60.3, "s2": 0.2, "s3": 90.0})])
def test_trimmed_path_codes_reach_each_receivers_own_sources(tmp_path, monkeypatch, half,
                                                              with_clock, offsets):
    monkeypatch.setattr(blocks.spice, "run_ngspice", fake_operating_points(offsets))
    bits = np.asarray([1, 0, 0, 1, 1, 1, 1, 0])
    codes, signs, sense = blocks.trimmed_path_codes(sample_corner(tmp_path), bits, half,
                                                    with_clock, "paths")
    assert codes == {receiver: blocks.sar_code(offset, TABLE)
                     for receiver, offset in offsets.items()}
    assert signs == {receiver: offset < 0 for receiver, offset in offsets.items()}
    for receiver, code in codes.items():
        assert sense[receiver] == pytest.approx((code * STEP_MV - offsets[receiver]) * 1e-3)


def test_check_sense_refuses_other_devices():
    table = {"v(xfed.sp)": np.array([0.6012, 0.61]), "v(xfed.sn)": np.array([0.6, 0.6]),
             "v(xfec.sp)": np.array([0.5995, 0.6]), "v(xfec.sn)": np.array([0.6, 0.6])}
    blocks.check_sense(table, {"d": 1.2e-3, "c": -0.5e-3})
    with pytest.raises(blocks.BlockError, match="receiver c"):
        blocks.check_sense(table, {"d": 1.2e-3, "c": -0.3e-3})
    with pytest.raises(blocks.BlockError, match="receiver d"):
        blocks.check_sense(table, {"d": -1.2e-3, "c": -0.5e-3})
    with pytest.raises(KeyError):
        blocks.check_sense(table, {"s1": 0.0})


# ------------------------------------------------------------------------------
# Pulse records of a path run
# ------------------------------------------------------------------------------

def synthetic_paths(latch_delay=420e-12, peak=0.07, period=1e-9):
    """Driver input toggling every period from 5 ns, q following after latch_delay."""
    time = np.arange(0, 12e-9, 2e-12)
    starts = np.arange(5e-9, 10e-9 - period / 2, period)
    level = np.zeros_like(time)
    q = np.zeros_like(time)
    pulse = np.zeros_like(time)
    for index, start in enumerate(starts):
        value = 1.0 if index % 2 == 0 else 0.0
        level[time >= start] = value
        q[time >= start + latch_delay] = value
        sign = 1.0 if value else -1.0
        window = (time >= start + 50e-12) & (time < start + 150e-12)
        pulse[window] = sign * peak
    return {"time": time, "v(txd)": level * VDD, "v(xfed.sp)": pulse / 2,
            "v(xfed.sn)": -pulse / 2, "v(q_d)": q * VDD}


def test_path_records_known_peaks_and_delays():
    records = blocks.path_records(synthetic_paths(), VDD)
    assert records.shape == (5, 4)
    np.testing.assert_array_equal(records[:, 0], [1, -1, 1, -1, 1])
    np.testing.assert_allclose(records[:, 1], 70.0, atol=1e-9)
    np.testing.assert_allclose(records[:, 2], 420.0 + 0.0, atol=2.5)
    assert np.isinf(records[0, 3])
    np.testing.assert_allclose(records[1:, 3], 1000.0, atol=2.5)


def test_path_records_mark_a_missed_flip():
    table = synthetic_paths()
    table["v(q_d)"][table["time"] > 7.2e-9] = VDD
    records = blocks.path_records(table, VDD)
    assert np.isnan(records[3, 2])
    assert len(records) == 4
    # the gap runs from the last transition that flipped the latch
    np.testing.assert_allclose(records[1:3, 3], 1000.0, atol=2.5)


def test_path_records_with_a_delay_longer_than_a_bit():
    records = blocks.path_records(synthetic_paths(latch_delay=650e-12, period=0.5e-9), VDD)
    assert len(records) == 10
    np.testing.assert_allclose(records[:, 2], 650.0, atol=2.5)


def test_fit_bounds_each_polarity_apart_under_an_offset():
    # An offset of 6 mV moves the rising threshold to 13 mV and the falling one to 1 mV
    rising, falling = law_points()
    rising = (rising[0] + 6.0, rising[1])
    falling = (falling[0] - 6.0, falling[1])
    (threshold, _, _), _ = blocks.fit_threshold(rising, falling, (np.array([12.0]), np.array([4.0])))
    assert threshold == pytest.approx(((12.0 + 15.3) / 2 + (4.0 + 5.3) / 2) / 2)
    # a miss above the smallest rising flip: the rising threshold falls to that flip
    (threshold, _, _), _ = blocks.fit_threshold(rising, falling, (np.array([20.0]), np.array([4.0])))
    assert threshold == pytest.approx((15.3 + (4.0 + 5.3) / 2) / 2)
    with pytest.raises(blocks.BlockError):
        blocks.fit_threshold(rising, falling, (np.array([]), np.array([])))


def test_separating_threshold_counts_each_side():
    assert blocks.separating_threshold([9.0, 12.0], [5.0, 7.0]) == pytest.approx(8.0)
    assert blocks.separating_threshold([12.0, 9.0], [7.0, 5.0]) == pytest.approx(8.0)
    # one miss among the flips: two flips would fall below any higher threshold
    assert blocks.separating_threshold([9.0, 10.0, 14.0], [5.0, 11.0]) == pytest.approx(7.0)
    with pytest.raises(blocks.BlockError):
        blocks.separating_threshold([9.0], [])


# ------------------------------------------------------------------------------
# Launch timing, clock edges and the latch's recovery
# ------------------------------------------------------------------------------

def launch_table(bits, offsets, first=blocks.FIRST_LAUNCH):
    """txd crossing offsets[(rising, on_ck)] ps after each bit's bench edge, 10 ps ramps."""
    time = np.arange(0, first + (len(bits) + 2) * blocks.UI, 1e-12)
    level = np.full(time.size, float(bits[0]))
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = first + blocks.CLOCK_EDGE / 2 + index * blocks.UI + \
            offsets[(bits[index] == 1, index % 2 == 1)] * 1e-12
        ramp = np.clip((time - edge) / 10e-12 + 0.5, 0.0, 1.0)
        level = np.where(time >= edge - 5e-12, bits[index - 1] + (bits[index] - bits[index - 1]) * ramp,
                         level)
    return {"time": time, "v(txd)": level * VDD}


LAUNCH_BITS = np.array([0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1])
LAUNCH_OFFSETS = {(True, True): 240.0, (True, False): 220.0, (False, True): 200.0,
                  (False, False): 225.0}


def test_tx_launch_known_offsets():
    table = launch_table(LAUNCH_BITS, LAUNCH_OFFSETS)
    found = blocks.tx_launch(table, LAUNCH_BITS, VDD)
    np.testing.assert_allclose(found, (240.0, 220.0, 200.0, 225.0), atol=0.5)


def test_tx_launch_refuses_a_crossing_of_other_bits():
    table = launch_table(LAUNCH_BITS, LAUNCH_OFFSETS)
    other = LAUNCH_BITS.copy()
    other[4:6] = 0
    with pytest.raises(blocks.BlockError):
        blocks.tx_launch(table, other, VDD)


def test_tx_launch_needs_every_kind():
    bits = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0, 1])      # rising only on ck, falling only on ckb
    with pytest.raises(blocks.BlockError):
        blocks.tx_launch(launch_table(bits, LAUNCH_OFFSETS), bits, VDD)


def clock_table(ck_ps, ckb_ps, wander_ps=0.0):
    time = np.arange(0, 20e-9, 1e-12)
    table = {"time": time}
    for name, offset, first in (("v(ck)", ck_ps, blocks.UI * 1e12), ("v(ckb)", ckb_ps, 0.0)):
        rises = blocks.FIRST_LAUNCH + blocks.CLOCK_EDGE / 2 + (first + offset) * 1e-12 + \
            np.arange(-2, 18) * 2 * blocks.UI
        rises = rises + np.linspace(0, wander_ps, rises.size) * 1e-12
        phase = np.zeros(time.size)
        for rise in rises:
            phase[(time >= rise) & (time < rise + blocks.UI)] = 1.0
        table[name] = phase * VDD
    return table


def test_clock_edges_known_answer():
    ck, ckb = blocks.clock_edges(clock_table(87.0, 940.0), VDD)
    assert ck == pytest.approx(87.0, abs=1.0)
    assert ckb == pytest.approx(940.0, abs=1.0)
    ck, ckb = blocks.clock_edges(clock_table(940.0, 87.0), VDD)
    assert (ck, ckb) == (pytest.approx(940.0, abs=1.0), pytest.approx(87.0, abs=1.0))


def test_clock_edges_refuse_a_wandering_clock():
    with pytest.raises(blocks.BlockError):
        blocks.clock_edges(clock_table(87.0, 940.0, wander_ps=400.0), VDD)


def recovery_points(rise_saving=20.0, fall_saving=60.0, tau=200.0):
    peaks = np.tile([12.0, 20.0, 30.0, 40.0], 4)
    gaps = np.repeat([500.0, 1000.0, 1500.0, np.inf], 4)
    rise_law, fall_law = (700.0, 80.0), (720.0, 70.0)
    polarities = []
    for law, saving in ((rise_law, rise_saving), (fall_law, fall_saving)):
        delays = blocks.delay_law(peaks, *law) - blocks.recovery_term(gaps, saving, tau)
        polarities.append((peaks, delays, gaps))
    return polarities, (rise_law, fall_law)


def test_recovery_term_known_values():
    assert blocks.recovery_term(500.0, 30.0, 200.0) == pytest.approx(30.0)
    assert blocks.recovery_term(700.0, 30.0, 200.0) == pytest.approx(30.0 / np.e)
    assert blocks.recovery_term(np.inf, 30.0, 200.0) == 0.0


@pytest.mark.parametrize("savings", [(20.0, 60.0), (60.0, 20.0)])
def test_fit_recovery_finds_known_savings(savings):
    polarities, laws = recovery_points(*savings)
    (rise_law, fall_law, rise_saving, fall_saving, tau), error = \
        blocks.fit_recovery(polarities, ((650.0, 60.0), (650.0, 60.0)))
    assert tau == 200.0
    assert (rise_saving, fall_saving) == (pytest.approx(savings[0], abs=0.5),
                                          pytest.approx(savings[1], abs=0.5))
    np.testing.assert_allclose(rise_law, laws[0], rtol=1e-3)
    np.testing.assert_allclose(fall_law, laws[1], rtol=1e-3)
    assert error < 0.5


def test_fit_recovery_lends_a_saving_to_a_polarity_without_both_kinds():
    polarities, laws = recovery_points(30.0, 30.0)
    peaks, delays, gaps = polarities[0]
    soon = gaps == 500.0
    only_soon = (peaks[soon], delays[soon], gaps[soon])
    for pair in ((only_soon, polarities[1]), (polarities[1], only_soon)):
        (_, _, rise_saving, fall_saving, _), _ = blocks.fit_recovery(pair, laws)
        assert rise_saving == pytest.approx(30.0, abs=0.5)
        assert fall_saving == pytest.approx(30.0, abs=0.5)
    with pytest.raises(blocks.BlockError):
        blocks.fit_recovery((only_soon, only_soon), laws)


def test_front_end_source_reads_the_extraction_line():
    drawn = "* rx_frontend, extracted by the project\n.subckt rx_frontend inp inn\n"
    magic = "* rx_frontend, extracted by Magic\n.subckt rx_frontend inp inn\n"
    schematic = "* rx_frontend\n.subckt rx_frontend inp inn\n* the winding is extracted by no one\n"
    assert blocks.front_end_source(drawn) == "extracted front end"
    assert blocks.front_end_source(magic) == "extracted front end"
    assert blocks.front_end_source(schematic) == "schematic"
    assert blocks.front_end_source("") == "schematic"


def test_paths_run_at_the_sar_code_where_it_trims():
    code, trimmed = blocks.path_code_for(15.6, shrinking_table())
    assert (code, trimmed) == (blocks.sar_code(15.6, shrinking_table()), True)
    code, trimmed = blocks.path_code_for(-15.6, shrinking_table())
    assert (code, trimmed) == (-10, True)


def test_paths_leave_the_sar_code_of_a_reversed_dac():
    reversed_table = -shrinking_table()
    assert blocks.sar_code(15.6, reversed_table) == 63
    code, trimmed = blocks.path_code_for(15.6, reversed_table)
    assert not trimmed
    assert code < 0
    residual = abs(link.residual_offset_mv(15.6, code, reversed_table))
    assert residual <= min(abs(link.residual_offset_mv(15.6, other, reversed_table))
                           for other in range(-63, 64))


def test_paths_leave_the_sar_code_beyond_the_range():
    table = shrinking_table()
    reach = link.full_scale_mv(table)[1]
    code, trimmed = blocks.path_code_for(2 * reach, table)
    assert (code, trimmed) == (63, False)
