# ==============================================================================
# logic_bench.py                     cocotb logic bench against the link model
# ==============================================================================

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import pickle
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from myscoil.plan import CLOCK_RECEIVER, CODE_LIMIT, LANES, RECEIVERS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = RTL / "tb"

CODE_BITS = 7                  # {sgn, c5..c0} of each receiver on code_o
TRAIN_GIVE_UP_US = 60.0        # normal training's wait, past the 50 us limit
HISTORY_BITS = 256

BYTE_PERIOD_PS = 4000          # clk_byte period, the ck250_rx delay that puts both rises together

CASES = ("normal_training", "overrange", "clock_never", "idle_wake",
         "ck250_early_drift", "ck250_late_jitter")


# ---- bit and code packing ------------------------------------------------------

def unpack_lanes(value: int, lanes: int, width: int) -> np.ndarray:
    """Split a packed bus into a (lanes, width) bit array, bit 0 of each lane first."""
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
        raise TypeError(f"bus value must be an integer, not {type(value).__name__}")
    value = int(value)
    if value < 0 or value >> (lanes * width):
        raise ValueError(f"bus value {value:#x} does not fit {lanes} x {width} bits")
    raw = value.to_bytes((lanes * width + 7) // 8, "little")
    bits = np.unpackbits(np.frombuffer(raw, np.uint8), bitorder="little")
    return bits[: lanes * width].reshape(lanes, width).astype(np.int8)


def pack_lanes(bits: np.ndarray) -> int:
    """Inverse of unpack_lanes."""
    bits = np.asarray(bits)
    if bits.ndim != 2:
        raise ValueError(f"expected a (lanes, width) array, got shape {bits.shape}")
    if bits.size and (bits.min() < 0 or bits.max() > 1):
        raise ValueError("bits must be 0 or 1")
    packed = np.packbits(bits.reshape(-1).astype(np.uint8), bitorder="little")
    return int.from_bytes(packed.tobytes(), "little")


def decode_codes(vector: int) -> np.ndarray:
    """Signed trim codes of the 17 receivers from code_o ({sgn, c5..c0} each)."""
    fields = unpack_lanes(vector, RECEIVERS, CODE_BITS)
    weights = 1 << np.arange(CODE_BITS - 1)
    magnitude = fields[:, : CODE_BITS - 1].astype(int) @ weights
    sign = np.where(fields[:, CODE_BITS - 1] == 1, -1, 1)
    return sign * magnitude


# ---- ck250_rx delay of each edge ------------------------------------------------

def _edge_count(edges) -> int:
    if not isinstance(edges, (int, np.integer)) or isinstance(edges, bool) or edges < 1:
        raise ValueError(f"edge count must be a positive integer, not {edges!r}")
    return int(edges)


def _whole_ps(value, name: str) -> int:
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
        raise ValueError(f"{name} must be whole picoseconds, not {value!r}")
    return int(value)


def check_delays(delays) -> np.ndarray:
    """A per-edge delay sequence that the bench top can apply, as integers.

    Every delay must be positive, and two edges in a row may differ by less
    than half a byte period, so that no edge of the delayed clock passes
    the one before it.
    """
    delays = np.asarray(delays)
    if delays.ndim != 1 or delays.size == 0:
        raise ValueError(f"expected a non-empty list of delays, got shape {delays.shape}")
    if not np.issubdtype(delays.dtype, np.integer):
        raise ValueError(f"delays must be whole picoseconds, got {delays.dtype}")
    if delays.min() <= 0:
        raise ValueError(f"delays must be positive, the least is {delays.min()} ps")
    if delays.size > 1 and np.abs(np.diff(delays)).max() >= BYTE_PERIOD_PS // 2:
        raise ValueError("two edges in a row differ by half a byte period or more")
    return delays.astype(np.int64)


def drift_delays(start_ps: int, end_ps: int, edges: int) -> np.ndarray:
    """Delays moving evenly from start_ps on the first edge to end_ps on the last."""
    start_ps = _whole_ps(start_ps, "start_ps")
    end_ps = _whole_ps(end_ps, "end_ps")
    edges = _edge_count(edges)
    if edges == 1:
        return check_delays([start_ps])
    return check_delays(np.rint(np.linspace(start_ps, end_ps, edges)).astype(np.int64))


def jitter_delays(centre_ps: int, spread_ps: int, edges: int, seed: int) -> np.ndarray:
    """Delays drawn evenly and independently from centre_ps - spread_ps to centre_ps + spread_ps."""
    centre_ps = _whole_ps(centre_ps, "centre_ps")
    spread_ps = _whole_ps(spread_ps, "spread_ps")
    edges = _edge_count(edges)
    if spread_ps < 1:
        raise ValueError(f"spread must be at least 1 ps, not {spread_ps}")
    rng = np.random.default_rng(_whole_ps(seed, "seed"))
    return check_delays(rng.integers(centre_ps - spread_ps, centre_ps + spread_ps + 1, edges))


# ---- channel between ser_o and rx_byte_i ---------------------------------------

class Channel:
    """Bits launched by the TX lanes, decided by the analog side, delayed per lane.

    Bit positions are absolute and advance by 8 on every 250 MHz edge, so the
    receiving side reads by time: a byte that no word-clock edge takes is lost,
    as it is in des8. Bytes are handed to the analog side in batches as long
    as the shortest lane delay allows, because each call has a fixed cost.
    """

    def __init__(self, analog_side, latency_bits):
        latency = np.asarray(latency_bits, dtype=int)
        if latency.shape != (LANES,):
            raise ValueError(f"need {LANES} lane latencies, got shape {latency.shape}")
        if (latency < 8).any() or (latency > HISTORY_BITS - 16).any():
            raise ValueError(f"lane latency out of range: {latency}")
        self.analog_side = analog_side
        self.latency = latency.copy()
        self.batch = int(latency.min()) // 8
        self.received = np.zeros((LANES, HISTORY_BITS), np.int8)
        self.held = np.zeros(LANES, np.int8)
        self.pending = []
        self.pending_key = None
        self.pending_start = 0
        self.driving = False
        self.position = 0

    def shift(self, bits: int) -> None:
        """Move every lane's delay, as a flipped clock latch does."""
        latency = self.latency + int(bits)
        if (latency < 8 * self.batch).any() or (latency > HISTORY_BITS - 16).any():
            raise ValueError(f"lane latency out of range: {latency}")
        self.latency = latency

    def launch(self, byte_bits: np.ndarray, codes: np.ndarray, half: bool, driving: bool) -> None:
        """One byte of every lane, sent on one 250 MHz edge."""
        codes = np.asarray(codes)
        if codes.shape != (RECEIVERS,):
            raise ValueError(f"expected {RECEIVERS} codes, got {codes.shape}")

        # Without a running clock receiver nothing is sampled either.
        if driving:
            driving = self.analog_side.clock_runs(int(codes[CLOCK_RECEIVER]), bool(half))
        key = (tuple(int(code) for code in codes), bool(half), bool(driving))
        if key != self.pending_key:
            self.flush()
            self.pending_key = key
            self.pending_start = self.position

        # Released drivers send no pulse, so each latch holds its last level,
        # and the line starts afresh when they come back.
        if self.driving and not driving:
            self.analog_side.reset()
        self.driving = bool(driving)
        if driving:
            byte_bits = np.asarray(byte_bits)
            if byte_bits.shape != (LANES, 8):
                raise ValueError(f"expected ({LANES}, 8) bits, got {byte_bits.shape}")
            self.pending.append(byte_bits)
        else:
            index = (self.position + np.arange(8)) % HISTORY_BITS
            self.received[:, index] = self.held[:, None]
        self.position += 8
        if len(self.pending) >= self.batch:
            self.flush()
            self.pending_start = self.position

    def flush(self) -> None:
        """Decide the bytes held back."""
        if not self.pending:
            return
        codes, half, _ = self.pending_key
        bits = np.concatenate(self.pending, axis=1)
        decided = np.asarray(self.analog_side.receive_lanes(
            bits, list(codes[:LANES]), half, clock_code=codes[CLOCK_RECEIVER]))
        if decided.shape != bits.shape:
            raise ValueError(f"receive_lanes returned shape {decided.shape}")
        index = (self.pending_start + np.arange(bits.shape[1])) % HISTORY_BITS
        self.received[:, index] = decided
        self.held = decided[:, -1].astype(np.int8)
        self.pending = []

    def byte_out(self) -> np.ndarray:
        """The (16, 8) bits that des8 presents at the next word-clock edge."""
        start = self.position - 8 - self.latency
        index = (start[:, None] + np.arange(8)) % HISTORY_BITS
        return np.take_along_axis(self.received, index, axis=1)


# ---- results -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TrainResult:
    train_us: float              # reset to all 16 lanes valid, inf if never
    codes: tuple                 # signed code of receivers 0 to 16
    overrange: tuple             # over-range flag of receivers 0 to 16
    run_lanes: int               # lanes valid at the end of the run
    failed_checks: tuple         # names of the bench's checks that failed
    simulation_cpu_s: float      # CPU time of Icarus and the bench's Python


def count_failures(results: dict, cases) -> int:
    """Failed checks over the cases run; a case that left no record counts once."""
    failures = 0
    for case in cases:
        record = results.get(case)
        if record is None or not record.get("finished", False):
            failures += 1
        if record is not None:
            failures += sum(1 for check in record["checks"] if not check["passed"])
    return failures


def parse_figure(text: str, name: str) -> int:
    """The integer printed as 'name = N'; a missing or garbled line raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"'{name}' is not a count: {found[0]!r}")
    return int(found[0])


# ---- simulation ----------------------------------------------------------------

def rtl_sources(rtl: Path = RTL) -> list[Path]:
    """The design files of rtl/sources.f in its order, then the bench top.

    The flow reads the same list, so a design file left out of it, or a
    listed file that is not there, stops the bench.
    """
    listing = rtl / "sources.f"
    names = []
    for line in listing.read_text().splitlines():
        names += line.split("//", 1)[0].split()
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{listing} names {', '.join(repeated)} more than once")
    missing = [name for name in names if not (rtl / name).is_file()]
    if missing:
        raise FileNotFoundError(f"{listing} names missing files: {', '.join(missing)}")
    unlisted = [path.name for path in sorted(rtl.glob("*.sv"))
                if not path.stem.endswith("_tb") and path.name not in names]
    if unlisted:
        raise ValueError(f"design files missing from {listing}: {', '.join(unlisted)}")
    return [rtl / name for name in names] + [rtl / "tb" / "logic_top.sv"]


def simulate(setups: dict, workdir: Path) -> dict:
    """Build once and run the named cases; returns each case's record."""
    from cocotb_tools.runner import get_runner

    # The simulator runs in its own folder, so every path handed to it is absolute.
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    setup_path = workdir / "setups.pkl"
    with open(setup_path, "wb") as handle:
        pickle.dump(setups, handle)
    output_dir = workdir / "results"
    output_dir.mkdir(exist_ok=True)

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    runner = get_runner("icarus")
    saved_path = list(sys.path)
    sys.path[:0] = [str(BENCH), str(ROOT)]
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel="logic_top",
                     build_dir=workdir / "sim_build", timescale=("1ns", "1ps"),
                     build_args=["-g2012"], always=True, log_file=workdir / "build.log")
        runner.test(test_module="logic_cases", hdl_toplevel="logic_top",
                    build_dir=workdir / "sim_build", test_dir=workdir,
                    testcase=list(setups), seed=1,
                    extra_env={"MYSCOIL_BENCH_SETUPS": str(setup_path),
                               "MYSCOIL_BENCH_RESULTS": str(output_dir)},
                    results_xml=str(workdir / "results.xml"), log_file=workdir / "sim.log")
    except SystemExit as stop:
        raise RuntimeError(f"logic simulation failed (exit {stop.code}), see {workdir}") from stop
    except subprocess.CalledProcessError as error:
        raise RuntimeError(f"logic build failed, see {workdir / 'build.log'}") from error
    finally:
        sys.path[:] = saved_path
    if not (workdir / "results.xml").is_file():
        raise RuntimeError(f"logic simulation left no results, see {workdir / 'sim.log'}")

    results = {}
    for case in setups:
        path = output_dir / f"{case}.json"
        if path.is_file():
            results[case] = json.loads(path.read_text())
    return results


def child_cpu_s() -> float:
    """CPU time of finished child processes; the simulator runs as one."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def work_directory(tag: str) -> Path:
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=base))


def train(analog_side, latency_bits=None, ck250_offset_ps: int = 1300,
          workdir: Path | None = None) -> TrainResult:
    """Normal training of both dies from reset against the analog side."""
    setup = {"analog_side": analog_side, "latency_bits": latency_bits,
             "ck250_offset_ps": ck250_offset_ps, "extended": False}
    before = child_cpu_s()
    results = simulate({"normal_training": setup}, workdir or work_directory("train"))
    cpu_s = child_cpu_s() - before
    record = results.get("normal_training")
    if record is None or not record.get("finished", False):
        raise RuntimeError("training left no record")
    failed = tuple(check["name"] for check in record["checks"] if not check["passed"])
    train_us = float(record["train_us"])
    return TrainResult(train_us=train_us if train_us > 0 else math.inf,
                       codes=tuple(record["codes"]), overrange=tuple(record["overrange"]),
                       run_lanes=int(record["run_lanes"]), failed_checks=failed,
                       simulation_cpu_s=cpu_s)


# ---- logic command -------------------------------------------------------------

# Receivers 1 to 6 of the over-range case, each at a multiple of the full
# scale of one side: its factor, and the code that side ends at.
OVERRANGE_CASES = ((1, 2.0, CODE_LIMIT), (2, 2.0, -CODE_LIMIT), (3, 1.05, CODE_LIMIT),
                   (4, 1.05, -CODE_LIMIT), (5, 0.9, CODE_LIMIT), (6, 0.9, -CODE_LIMIT))


def case_offsets(full_scale_mv, seed: int) -> dict:
    """Receiver offsets of each case, in mV at the amplifier input.

    full_scale_mv is the correction at code -CODE_LIMIT and at +CODE_LIMIT
    against code 0, so the two have opposite signs. An offset beyond the
    correction of a side is out of reach of that side's codes.
    """
    try:
        down, up = (float(value) for value in full_scale_mv)
    except (TypeError, ValueError) as error:
        raise ValueError(f"full scale must be two numbers, not {full_scale_mv!r}") from error
    if not (math.isfinite(down) and math.isfinite(up)) or down * up >= 0:
        raise ValueError(f"full scale must be finite and of opposite signs, not {down}, {up}")
    rng = np.random.default_rng(seed)
    normal = rng.normal(0.0, 8.0, RECEIVERS)
    overrange = normal.copy()
    for receiver, factor, code in OVERRANGE_CASES:
        overrange[receiver] = factor * (up if code > 0 else down)
    return {"normal": normal, "overrange": overrange}


def logic_setups(parameters_path: Path) -> dict:
    from myscoil import link

    parameters = link.load_parameters(parameters_path)
    offsets = case_offsets(link.full_scale_mv(parameters.dac_mv), seed=7)
    latency = 40 + (np.arange(LANES) * 7) % 16

    def side(name):
        return link.AnalogSide(parameters, offsets[name])

    # ck250_rx 20 ps either side of clk_byte through training; once in RUN
    # each case holds that for 1000 edges, crosses the edge for 2000 and
    # ends 20 ps after it for 1000
    early, late = BYTE_PERIOD_PS - 20, BYTE_PERIOD_PS + 20
    hold = 1000
    drift = np.concatenate([np.full(hold, early), drift_delays(early, late, 2 * hold),
                            np.full(hold, late)])
    jitter = np.concatenate([np.full(hold, late),
                             jitter_delays(BYTE_PERIOD_PS, 30, 2 * hold, seed=5),
                             np.full(hold, late)])

    return {
        "normal_training": {"analog_side": side("normal"), "latency_bits": latency,
                            "ck250_offset_ps": 1300, "extended": True},
        "overrange":       {"analog_side": side("overrange"), "latency_bits": latency[::-1],
                            "ck250_offset_ps": 700,
                            "overrange_codes": {receiver: code for receiver, factor, code
                                                in OVERRANGE_CASES if factor > 1},
                            "inrange_receivers": [receiver for receiver, factor, _
                                                  in OVERRANGE_CASES if factor < 1]},
        "clock_never":     {"analog_side": side("normal"), "latency_bits": latency,
                            "ck250_offset_ps": 1300, "forward_dead": True},
        "idle_wake":       {"analog_side": side("normal"), "latency_bits": latency,
                            "ck250_offset_ps": 2900, "wake_delay_us": 12.0},
        "ck250_early_drift": {"analog_side": side("normal"), "latency_bits": latency,
                              "ck250_offset_ps": early, "ck250_run_delays_ps": drift},
        "ck250_late_jitter": {"analog_side": side("normal"), "latency_bits": latency,
                              "ck250_offset_ps": late, "ck250_run_delays_ps": jitter},
    }


def reset_unknowns() -> int:
    """Run the reset test of both dies in Icarus and read its count."""
    script = ROOT / "tests" / "test_reset.py"
    if not script.is_file():
        raise FileNotFoundError(f"missing reset test {script}")
    # Run as a module from the root, so that the test imports this package.
    done = subprocess.run([sys.executable, "-m", "tests.test_reset"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 and "reset_unknowns" not in done.stdout:
        raise RuntimeError(f"reset test failed:\n{done.stdout}\n{done.stderr}")
    return parse_figure(done.stdout, "reset_unknowns")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="logic bench of both dies against the link model")
    parser.add_argument("--parameters", type=Path,
                        default=ROOT / "tests" / "cases" / "link_parameters_tt.json")
    parser.add_argument("--cases", nargs="*", default=list(CASES), choices=CASES)
    args = parser.parse_args(argv)

    setups = logic_setups(args.parameters)
    setups = {case: setups[case] for case in args.cases}
    results = simulate(setups, work_directory("logic"))

    for case in args.cases:
        record = results.get(case, {"checks": [], "finished": False})
        for check in record["checks"]:
            mark = "pass" if check["passed"] else "FAIL"
            print(f"# {mark} {case}: {check['name']} {check['detail']}")
        if not record.get("finished", False):
            print(f"# FAIL {case}: did not finish")

    overrange = results.get("overrange", {}).get("overrange_flagged", 0)
    unknowns = reset_unknowns()
    print(f"failures = {count_failures(results, args.cases)}")
    print(f"overrange_flagged = {overrange}")
    print(f"reset_unknowns = {unknowns}")
    print(f"# CPU seconds of the simulations and the reset test: {child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
