# ==============================================================================
# test_code_bits.py           trim code bits of every deck, on stand-in cells
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from myscoil import blocks, netlist, plan

ROOT = Path(__file__).resolve().parent.parent
STUBS = ROOT / "tests" / "cases" / "stub_cells.sp"
VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

BITS = ("sgn", "c0", "c1", "c2", "c3", "c4", "c5")
EXPECTED = {40: {"c5", "c3"}, -40: {"sgn", "c5", "c3"}, 1: {"c0"}, -1: {"sgn", "c0"},
            63: {"c0", "c1", "c2", "c3", "c4", "c5"}, -63: set(BITS), 0: set()}
BENCHES = ("trim.sp", "frontend_trim.sp", "offset.sp", "rx_pulse.sp", "rx_clock.sp", "skew.sp")
ANALYSES = ("tran", "ac", "noise")
OPENERS = ("foreach", "while", "repeat", "dowhile", "if")


def subckt_ports(text, cell):
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*?)^(?!\+)", text + "\n", re.I | re.M | re.S)
    assert match, f"no .subckt {cell}"
    return match[1].replace("\n+", " ").split()


def test_stand_in_front_end_has_the_ports_of_the_circuit():
    ports = subckt_ports((ROOT / "circuits/rx_frontend.sp").read_text(), "rx_frontend")
    assert subckt_ports(STUBS.read_text(), "rx_frontend") == ports
    assert [port for port in ports if port in BITS] == list(BITS) == ["sgn"] + plan.CODE_BITS[1:]


# ---- reading the stand-in front ends ----------------------------------------------

def probes(instance):
    return [f"v({instance}.code)"] + [f"v({instance}.b_{bit})" for bit in BITS]


def read_records(path, instances):
    """Rows of a wrdata file of probes(): (scale, {instance: (code, set bits)})."""
    if not path.is_file():
        return []
    records = []
    for line in path.read_text().splitlines():
        values = [float(value) for value in line.split()]
        assert len(values) == 2 * len(instances) * (len(BITS) + 1), line
        found, columns = {}, values[1::2]
        for index, instance in enumerate(instances):
            chunk = columns[index * (len(BITS) + 1):(index + 1) * (len(BITS) + 1)]
            found[instance] = (chunk[0], {bit for bit, value in zip(BITS, chunk[1:]) if value > 0.5})
        records.append((values[0], found))
    return records


def run(tmp_path, deck):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


# ---- bench decks ------------------------------------------------------------------

def cut_control(control):
    """Lines of a control block up to its first transient, AC or noise analysis.

    Where that analysis is inside a loop or an if, the block that holds it
    is left out whole, so that the lines kept are a complete script.
    """
    kept, depth, outer = [], 0, 0
    for line in control:
        words = line.split()
        word = words[0] if words else ""
        if word in ANALYSES:
            return kept[:outer] if depth else kept
        if word in OPENERS:
            if depth == 0:
                outer = len(kept)
            depth += 1
        elif word == "end":
            depth -= 1
        kept.append(line)
    return kept


def with_own_includes(path):
    """A deck's lines with each .include of a file beside it written in, as signoff does."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and (path.parent / match[1]).is_file():
            lines += [own for own in (path.parent / match[1]).read_text().splitlines()
                      if not own.startswith("*")]
        else:
            lines.append(line)
    return lines


def bench_run(tmp_path, bench, vflip_mv):
    """A bench's deck on the stand-in cells, with the code pins of every front end recorded.

    Returns the codes that the deck printed, the records after each operating
    point and those of each DC sweep point.
    """
    lines = with_own_includes(ROOT / "benches" / bench)
    start = lines.index(".control")
    stop = lines.index(".endc")
    circuit = [line for line in lines[1:start] if not re.match(r"^\s*\.(lib|include|inc)\b", line, re.I)]
    instances = [line.split()[0] for line in circuit
                 if line.lower().startswith("x") and line.split()[-1] == "rx_frontend"]
    assert instances, f"{bench} has no rx_frontend"
    written = " ".join(probe for instance in instances for probe in probes(instance))
    control = [".control", "set appendwrite"]
    for line in cut_control(lines[start + 1:stop]):
        control.append(line)
        word = line.split()[0] if line.split() else ""
        if word == "op":
            control.append(f"wrdata opbits.txt {written}")
        elif word == "dc":
            control.append(f"wrdata dcbits.txt {written}")
    deck = "\n".join([lines[0], f".param vflip={vflip_mv}m", f".include {STUBS}"] + circuit +
                     control + [".endc", ".end"]) + "\n"
    _, log = run(tmp_path, deck)
    printed = [int(value) for value in re.findall(r"^code = (-?\d+)\s*$", log, re.M)]
    for pair in re.findall(r"trim codes: data (-?\d+), clock (-?\d+)", log):
        printed += [int(value) for value in pair]
    return (printed, read_records(tmp_path / "opbits.txt", instances),
            read_records(tmp_path / "dcbits.txt", instances), log)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("code", [40, 1, -40])
def test_bench_sets_the_magnitude_bits_of_a_code(tmp_path, bench, code):
    """Magnitude 40 sets c5 and c3 alone and magnitude 1 sets c0 (the half unit) alone.

    A deck with a SAR must print the code that the stand-in's flip point
    gives, and have applied its bits at one read. A deck that sweeps a code
    voltage must apply each code at its own sweep point. A deck that walks
    the codes by operating points must apply every code from -63 to 63.
    """
    flip_mv = code + math.copysign(0.5, code)
    printed, ops, sweeps, log = bench_run(tmp_path, bench, flip_mv)
    expected = EXPECTED[code]
    if printed:
        assert set(printed) == {code}, log[-2000:]
        for instance in ops[0][1]:
            assert any(record[instance] == (code, expected) for _, record in ops), \
                f"{bench}: {instance} never had the bits {sorted(expected)}"
        return
    swept = [(scale, record) for scale, record in sweeps
             if scale != 0 and abs(scale) <= 63 and scale == round(scale)]
    if swept:
        assert any(scale == code for scale, _ in swept), f"{bench} sweeps no code {code}"
        for scale, record in swept:
            for instance, (found, bits) in record.items():
                assert found == scale and bits == EXPECTED.get(int(scale), bits), \
                    f"{bench}: code {scale:g} reached {instance} as {found:g} with {sorted(bits)}"
        return
    codes = {int(record[instance][0]) for _, record in ops for instance in record}
    problems = [line.strip() for line in log.splitlines() if re.search(r"error|too few", line, re.I)]
    assert codes >= set(range(-63, 64)), \
        f"{bench} applied {len(codes)} codes, from {min(codes, default=0)} to " \
        f"{max(codes, default=0)}; ngspice: {problems[:3]}"
    assert any(record[instance] == (code, expected) for _, record in ops for instance in record)


def test_cut_control_leaves_out_the_block_that_holds_an_analysis():
    control = ["op", "foreach trial 1 2", "  if $trial = 1", "    tran 1p 1n", "  end", "end",
               "echo late"]
    assert cut_control(control) == ["op"]
    assert cut_control(["op", "echo a", "tran 1p 1n", "op"]) == ["op", "echo a"]


# ---- decks that the model writes --------------------------------------------------

def stand_in_corner(tmp_path, flip_mv):
    header = tmp_path / "header.sp"
    header.write_text(f".param vflip={flip_mv}m\n")
    return plan.Corner(header, STUBS, tmp_path, VDD)


def operating_point(tmp_path, deck, instances):
    """The circuit part of a deck with one operating point, and each front end's code there."""
    circuit = deck[:deck.index("\n.control")]
    written = " ".join(probe for instance in instances for probe in probes(instance))
    status, log = run(tmp_path, f"{circuit}\n.control\nop\nwrdata opbits.txt {written}\n"
                                ".endc\n.end\n")
    assert status == 0, log[-2000:]
    (_, record), = read_records(tmp_path / "opbits.txt", instances)
    return record


@pytest.mark.parametrize("codes", [(40, -1), (1, -40), (-63, 63)])
def test_lane_deck_sets_the_code_bits_of_both_receivers(tmp_path, codes):
    corner = stand_in_corner(tmp_path, 0.5)
    deck = netlist.lane_deck(corner, np.zeros(plan.words_needed(), dtype=np.int64),
                             np.zeros(plan.aggressor_bits_needed(), dtype=np.int64), False, codes)
    record = operating_point(tmp_path, deck, ["xlane.xfed", "xlane.xfec"])
    for instance, code in zip(("xlane.xfed", "xlane.xfec"), codes):
        assert record[instance] == (code, EXPECTED[code])


def test_paths_decks_set_the_code_bits_of_every_receiver(tmp_path):
    corner = stand_in_corner(tmp_path, 0.5)
    bits = np.array([1, 0, 0, 1, 1, 1, 1, 0])
    shared, _ = blocks.paths_deck(corner, bits, False, True, "paths", 40)
    assert operating_point(tmp_path, shared, ["xfed", "xfec"]) == \
        {"xfed": (40, EXPECTED[40]), "xfec": (40, EXPECTED[40])}
    codes = {"d": -40, "s1": 1, "s2": 40, "s3": -1}
    own, _ = blocks.paths_deck(corner, bits, True, False, "paths", codes)
    record = operating_point(tmp_path, own, [f"xfe{receiver}" for receiver in codes])
    assert record == {f"xfe{receiver}": (code, EXPECTED[code]) for receiver, code in codes.items()}


def swept_bits(tmp_path, name, instances):
    """A code sweep that the model wrote, run again with each front end's code pins recorded."""
    deck = (tmp_path / f"{name}.sp").read_text()
    written = " ".join(probe for instance in instances for probe in probes(instance))
    deck = deck.replace("\n.endc", f"\nwrdata dcbits.txt {written}\n.endc")
    status, log = run(tmp_path, deck)
    assert status == 0, log[-2000:]
    return read_records(tmp_path / "dcbits.txt", instances)


@pytest.mark.parametrize("flip_mv", [40.5, -3.25])
def test_chain_sweep_reads_sp_minus_sn_at_every_code(tmp_path, flip_mv):
    corner = stand_in_corner(tmp_path, flip_mv)
    dac, offset = blocks.trim_and_offset(corner)
    np.testing.assert_allclose(dac, np.arange(-63, 64), atol=1e-6)
    assert offset == pytest.approx(flip_mv, abs=1e-6)
    records = swept_bits(tmp_path, "chain_dc", ["xfe"])
    assert [scale for scale, _ in records] == list(range(127))
    for scale, record in records:
        code = blocks.SWEEP_ORDER[int(scale)]
        assert record["xfe"][0] == code
        if code in EXPECTED:
            assert record["xfe"][1] == EXPECTED[code]


def test_lane_sweep_reads_both_receivers_at_every_code(tmp_path):
    corner = stand_in_corner(tmp_path, -40.5)
    offsets, tables = blocks.lane_trims(corner)
    assert offsets == (pytest.approx(-40.5, abs=1e-6), pytest.approx(-40.5, abs=1e-6))
    for table in tables:
        np.testing.assert_allclose(table, np.arange(-63, 64), atol=1e-6)
    records = swept_bits(tmp_path, "lane_dc", ["xlane.xfed", "xlane.xfec"])
    assert [scale for scale, _ in records] == list(range(127))
    for scale, record in records:
        code = blocks.SWEEP_ORDER[int(scale)]
        for instance in record:
            assert record[instance][0] == code
            if code in EXPECTED:
                assert record[instance][1] == EXPECTED[code]


@pytest.mark.parametrize("flip_mv, code", [(40.5, 40), (1.5, 1), (-40.5, -40), (70.0, 63)])
def test_trimmed_path_codes_reach_the_bits(tmp_path, flip_mv, code):
    corner = stand_in_corner(tmp_path, flip_mv)
    bits = np.array([1, 0, 0, 1, 1, 1, 1, 0])
    codes, signs, sense = blocks.trimmed_path_codes(corner, bits, False, True, "paths")
    assert codes == {"d": code, "c": code}
    assert signs == {"d": flip_mv < 0, "c": flip_mv < 0}
    assert sense == {"d": pytest.approx(code * 1e-3, abs=1e-9),
                     "c": pytest.approx(code * 1e-3, abs=1e-9)}


def test_own_includes_are_written_in_and_others_kept(tmp_path):
    (tmp_path / "part.sp").write_text("* a comment\nvpart a 0 1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include part.sp\n.include missing.sp\nr1 a 0 1k\n")
    assert with_own_includes(deck) == ["title", "vpart a 0 1", ".include missing.sp", "r1 a 0 1k"]
