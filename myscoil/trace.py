# ==============================================================================
# trace.py                         training trace of both dies against time
# ==============================================================================

from __future__ import annotations

import argparse
import json
import pickle
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from myscoil import logic_bench
from myscoil.plan import CODE_LIMIT

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "link_parameters_tt.json"

LANES = logic_bench.LANES
RECEIVERS = logic_bench.RECEIVERS
SAMPLE_NS = 50
LIMIT_US = 50.0
AFTER_RUN_US = 2.0

# RX sequencer states, in the order of myscoil_pkg
RX_STATES = ("OFF", "CAL", "WAIT_CLOCK", "ALIGN", "CHECK", "RUN", "IDLE", "FAIL")
TX_STATES = ("OFF", "QUIET", "ALIGN", "PRBS", "START", "DATA", "IDLE")

# lane states drawn in the middle panel
LANE_STATES = ("waiting", "aligned", "locked", "run", "failed")

# schedule deadlines from reset (us)
DEADLINES = (
    ("CAL done", 4.0),
    ("TX clock on", 6.0),
    ("clock seen", 7.0),
    ("aligned", 15.0),
    ("locked", 16.0),
    ("checked", 32.0),
    ("training limit", 50.0),
)


# ==============================================================================
# Record
# ==============================================================================

@dataclass(frozen=True)
class Trace:
    time_us: np.ndarray          # from the release of reset
    codes: np.ndarray            # samples x 17 signed trim codes
    lanes: np.ndarray            # samples x 16 indices into LANE_STATES
    rx_state: np.ndarray         # index into RX_STATES
    tx_state: np.ndarray         # index into TX_STATES
    train_us: float              # all 16 lanes valid, inf if never

    def __post_init__(self):
        count = self.time_us.shape[0]
        if count < 2 or self.time_us.ndim != 1:
            raise ValueError("a trace needs at least two samples")
        if not np.all(np.diff(self.time_us) > 0):
            raise ValueError("trace times must rise")
        if self.codes.shape != (count, RECEIVERS):
            raise ValueError(f"codes must be {count} x {RECEIVERS}, got {self.codes.shape}")
        if self.lanes.shape != (count, LANES):
            raise ValueError(f"lanes must be {count} x {LANES}, got {self.lanes.shape}")
        if np.abs(self.codes).max() > CODE_LIMIT:
            raise ValueError(f"a trim code is outside -{CODE_LIMIT}..{CODE_LIMIT}")
        if self.lanes.min() < 0 or self.lanes.max() >= len(LANE_STATES):
            raise ValueError("a lane state is out of range")
        for name, states, values in (("rx_state", RX_STATES, self.rx_state),
                                     ("tx_state", TX_STATES, self.tx_state)):
            if values.shape != (count,) or values.min() < 0 or values.max() >= len(states):
                raise ValueError(f"{name} is garbled")
        if not (self.train_us > 0):
            raise ValueError(f"train_us must be positive or inf, got {self.train_us}")


def lane_state(aligned: int, locked: int, run: int, failed: int) -> np.ndarray:
    """Each lane's furthest state from the RX's per-lane flag words."""
    state = np.zeros(LANES, int)
    for index, word in enumerate((aligned, locked, run), start=1):
        bits = logic_bench.unpack_lanes(word, LANES, 1)[:, 0]
        state[bits == 1] = index
    state[logic_bench.unpack_lanes(failed, LANES, 1)[:, 0] == 1] = len(LANE_STATES) - 1
    return state


def save_trace(trace: Trace, path: Path) -> None:
    record = {"time_us": trace.time_us.tolist(), "codes": trace.codes.tolist(),
              "lanes": trace.lanes.tolist(), "rx_state": trace.rx_state.tolist(),
              "tx_state": trace.tx_state.tolist(),
              "train_us": None if np.isinf(trace.train_us) else trace.train_us}
    Path(path).write_text(json.dumps(record))


def load_trace(path: Path) -> Trace:
    """Reads a trace written by the bench; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    expected = {"time_us", "codes", "lanes", "rx_state", "tx_state", "train_us"}
    if not isinstance(record, dict) or set(record) != expected:
        raise ValueError(f"{path} does not hold exactly the fields {sorted(expected)}")
    train_us = record["train_us"]
    try:
        return Trace(time_us=np.asarray(record["time_us"], dtype=float),
                     codes=np.asarray(record["codes"], dtype=int),
                     lanes=np.asarray(record["lanes"], dtype=int),
                     rx_state=np.asarray(record["rx_state"], dtype=int),
                     tx_state=np.asarray(record["tx_state"], dtype=int),
                     train_us=np.inf if train_us is None else float(train_us))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None


# ==============================================================================
# Bench, run inside the simulator
# ==============================================================================

try:
    import cocotb
except ImportError:                      # plotting a saved trace needs no simulator
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def training_trace(dut):
        import os
        from cocotb.triggers import Timer
        from logic_cases import Bench, now_us

        with open(os.environ["MYSCOIL_TRACE_SETUP"], "rb") as handle:
            setup = pickle.load(handle)
        bench = Bench(dut, setup)
        await bench.start()
        rx = dut.u_rx
        value = integer_of

        samples = {"time_us": [], "codes": [], "lanes": [], "rx_state": [], "tx_state": []}
        run_seen_us = None
        while True:
            await Timer(SAMPLE_NS, unit="ns")
            time_us = now_us() - bench.reset_us
            samples["time_us"].append(time_us)
            samples["codes"].append(logic_bench.decode_codes(value(dut.code)).tolist())
            samples["lanes"].append(lane_state(value(rx.aligned), value(rx.locked),
                                               value(rx.run_lanes), value(rx.fail)).tolist())
            samples["rx_state"].append(value(rx.state))
            samples["tx_state"].append(value(dut.u_tx.u_seq.state_q))
            if bench.run_us is not None and run_seen_us is None:
                run_seen_us = time_us
            if run_seen_us is not None and time_us > run_seen_us + AFTER_RUN_US:
                break
            if time_us > LIMIT_US + AFTER_RUN_US:
                break

        trace = Trace(**{name: np.asarray(column) for name, column in samples.items()},
                      train_us=bench.run_us if bench.run_us is not None else np.inf)
        save_trace(trace, Path(os.environ["MYSCOIL_TRACE_OUT"]))


def integer_of(handle) -> int:
    value = handle.value
    if hasattr(value, "to_unsigned"):
        return value.to_unsigned()
    return int(value)


# ==============================================================================
# Simulation
# ==============================================================================

def record_training(parameters_path: Path, workdir: Path) -> Trace:
    """Normal training of the logic bench's own case, sampled every SAMPLE_NS."""
    from cocotb_tools.runner import get_runner

    parameters_path = Path(parameters_path)
    if not parameters_path.is_file():
        raise FileNotFoundError(f"no parameter record at {parameters_path}")
    setup = dict(logic_bench.logic_setups(parameters_path)["normal_training"])
    setup["extended"] = False

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    setup_path = workdir / "trace_setup.pkl"
    with open(setup_path, "wb") as handle:
        pickle.dump(setup, handle)
    out = workdir / "trace.json"
    out.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    runner = get_runner("icarus")
    saved_path = list(sys.path)
    sys.path[:0] = [str(logic_bench.BENCH), str(ROOT)]
    try:
        runner.build(sources=logic_bench.rtl_sources(), hdl_toplevel="logic_top",
                     build_dir=workdir / "sim_build", timescale=("1ns", "1ps"),
                     build_args=["-g2012"], always=True, log_file=workdir / "build.log")
        runner.test(test_module="myscoil.trace", hdl_toplevel="logic_top",
                    build_dir=workdir / "sim_build", test_dir=workdir,
                    testcase="training_trace", seed=1,
                    extra_env={"MYSCOIL_TRACE_SETUP": str(setup_path),
                               "MYSCOIL_TRACE_OUT": str(out)},
                    results_xml=str(workdir / "results.xml"), log_file=workdir / "sim.log")
    except SystemExit as stop:
        raise RuntimeError(f"trace simulation failed (exit {stop.code}), see {workdir}") from stop
    finally:
        sys.path[:] = saved_path
    return load_trace(out)


# ==============================================================================
# Plot
# ==============================================================================

def plot(trace: Trace, path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap
    from matplotlib.patches import Patch

    figure, (codes_axis, lanes_axis, state_axis) = plt.subplots(
        3, 1, figsize=(10, 9), sharex=True, gridspec_kw={"height_ratios": [3, 2, 1.4]})
    time = trace.time_us

    # trim codes
    for receiver in range(RECEIVERS):
        clock = receiver == RECEIVERS - 1
        codes_axis.step(time, trace.codes[:, receiver], where="post",
                        color="black" if clock else plt.cm.viridis(receiver / LANES),
                        linewidth=1.6 if clock else 0.9,
                        label="clock receiver" if clock else None)
    codes_axis.set_ylabel("trim code")
    codes_axis.set_ylim(-CODE_LIMIT - 1, CODE_LIMIT + 1)
    codes_axis.legend(loc="lower right", fontsize=8)

    # lane states
    colours = ListedColormap(["#dddddd", "#9ecae1", "#3182bd", "#31a354", "#de2d26"])
    edges = np.append(time, time[-1] + (time[-1] - time[-2]))
    mesh = lanes_axis.pcolormesh(edges, np.arange(LANES + 1) - 0.5, trace.lanes.T,
                                 cmap=colours, vmin=-0.5, vmax=len(LANE_STATES) - 0.5,
                                 shading="flat")
    lanes_axis.set_ylabel("data lane")
    lanes_axis.set_yticks([0, 5, 10, 15])
    lanes_axis.legend(handles=[Patch(color=colour, label=label) for colour, label
                               in zip(colours.colors, LANE_STATES)],
                      loc="upper left", fontsize=8, ncols=len(LANE_STATES))
    lanes_axis.set_ylim(-0.5, LANES + 3.5)

    # sequencer states
    state_axis.step(time, trace.rx_state, where="post", color="tab:blue", label="RX sequencer")
    state_axis.step(time, trace.tx_state, where="post", color="tab:orange", linestyle="--",
                    label="TX sequencer")
    state_axis.set_yticks(range(len(RX_STATES)))
    state_axis.set_yticklabels([f"{rx} / {tx}" for rx, tx in
                                zip(RX_STATES, TX_STATES + ("",))], fontsize=7)
    state_axis.set_ylabel("state (RX / TX)")
    state_axis.set_xlabel("time from reset (us)")
    state_axis.legend(loc="center right", fontsize=8)

    # deadlines on every panel
    for label, deadline in DEADLINES:
        if deadline > time[-1]:
            continue
        for axis in (codes_axis, lanes_axis, state_axis):
            axis.axvline(deadline, color="grey", linestyle=":", linewidth=0.8)
        codes_axis.text(deadline, CODE_LIMIT, f" {label}", rotation=90, va="top", fontsize=7)
    if np.isfinite(trace.train_us):
        for axis in (codes_axis, lanes_axis, state_axis):
            axis.axvline(trace.train_us, color="tab:green", linewidth=1.0)

    codes_axis.set_title(title, fontsize=10)
    figure.savefig(path, dpi=110, bbox_inches="tight")
    plt.close(figure)


# ==============================================================================
# Command
# ==============================================================================

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m myscoil.trace",
                                     description="training trace of both dies on the link model")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--trace", type=Path,
                        help="plot a trace saved by an earlier run instead of simulating")
    arguments = parser.parse_args(argv)

    if arguments.trace:
        trace = load_trace(arguments.trace)
    else:
        trace = record_training(arguments.parameters, logic_bench.work_directory("trace"))
    train = f"{trace.train_us:.2f} us" if np.isfinite(trace.train_us) else "never"
    plot(trace, arguments.out,
         f"Normal training on the link model ({arguments.parameters.name}), "
         f"all lanes valid at {train}")
    print(f"train_us = {trace.train_us:.4g}" if np.isfinite(trace.train_us)
          else "train_us = inf")
    return 0


if __name__ == "__main__":
    sys.exit(main())
