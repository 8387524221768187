# ==============================================================================
# logic_cases.py                     cocotb cases of both dies against the model
# ==============================================================================

import json
import os
import pickle
from pathlib import Path

import numpy as np

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, Timer

from myscoil.logic_bench import (BYTE_PERIOD_PS, CLOCK_RECEIVER, CODE_BITS, CODE_LIMIT, LANES,
                                 RECEIVERS, TRAIN_GIVE_UP_US, Channel, check_delays,
                                 decode_codes, pack_lanes, unpack_lanes)

# ---- register maps -------------------------------------------------------------
TX_CTRL = 0x00
TX_STATUS = 0x01
TX_ENABLE = 0x1
TX_HALF = 0x2
TX_IDLE = 0x4
TX_STATE_OFF = 0
TX_STATE_DATA = 5
TX_STATE_IDLE = 6

TRAIN_LIMIT_US = 50.0

RX_CTRL = 0x00
RX_ENABLE = 0x1
RX_IDLE = 0x2
RX_STATE = 0x01
RX_NO_CLOCK = 0x80
RX_CLOCK_RANGE = 0x100
RX_STATE_RUN = 5
RX_TRAINED = 0x02
RX_RUN = 0x03
RX_FAIL = 0x04
RX_RANGE = 0x05
RX_SLIP_BASE = 0x08
RX_CODE_BASE = 0x10

ALL_LANES = (1 << LANES) - 1
DEFAULT_LATENCY = 40 + (np.arange(LANES) * 7) % 16
POLL_WORDS = 100


def value_of(handle) -> int:
    value = handle.value
    if hasattr(value, "to_unsigned"):
        return value.to_unsigned()
    return int(value)


def signed_value_of(handle) -> int:
    value = handle.value
    if hasattr(value, "to_signed"):
        return value.to_signed()
    return int(value)


def now_us() -> float:
    return get_sim_time(unit="ns") / 1000.0


class Record:
    """Checks of one case, written out whether or not the case finishes."""

    def __init__(self, case: str):
        self.case = case
        self.checks = []
        self.figures = {}

    def check(self, name: str, passed: bool, detail: str = "") -> bool:
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        cocotb.log.info("%s %s: %s %s", "pass" if passed else "FAIL", self.case, name, detail)
        return bool(passed)

    def save(self, finished: bool) -> None:
        path = Path(os.environ["MYSCOIL_BENCH_RESULTS"]) / f"{self.case}.json"
        path.write_text(json.dumps({"checks": self.checks, "finished": finished,
                                    **self.figures}, indent=1))


def load_setup(case: str) -> dict:
    with open(os.environ["MYSCOIL_BENCH_SETUPS"], "rb") as handle:
        return pickle.load(handle)[case]


# ---- bench -----------------------------------------------------------------------

class Bench:
    """The analog side and the user of both dies, stepped on every 250 MHz edge."""

    def __init__(self, dut, setup: dict):
        self.dut = dut
        self.side = setup["analog_side"]
        latency = setup.get("latency_bits")
        self.channel = Channel(self.side, DEFAULT_LATENCY if latency is None else latency)
        self.setup = setup
        self.rng = np.random.default_rng(11)

        # ck250_rx delay of each edge from RUN on, one value a clk_byte cycle
        delays = setup.get("ck250_run_delays_ps")
        self.run_delays = None if delays is None else check_delays(delays)
        self.delay_index = None
        self.offset_ps = int(setup.get("ck250_offset_ps", 1300))

        self.code_vector = None
        self.codes = np.zeros(RECEIVERS, int)
        self.q_codes = None
        self.clock_key = None
        self.clock_was_on = False
        self.flip_on_return = False
        self.rx_byte = 0

        self.words = np.zeros(LANES, np.int64)
        self.ready_before = False
        self.epoch_open = False
        self.sent = []
        self.received = np.zeros(LANES, int)
        self.compared = 0
        self.mismatches = 0
        self.first_mismatch = ""
        self.split_words = 0
        self.early_valid = 0
        self.valid_ever = 0
        self.expected_mask = ALL_LANES
        self.run_event = Event()
        self.run_us = None
        self.run_gaps = 0
        self.first_gap = ""
        self.reset_us = 0.0
        self.drivers_on_us = None
        self.ready_us = None
        self.released_driving = 0
        self.released_clocked = 0

    # ---- start -----------------------------------------------------------------
    async def start(self) -> None:
        dut = self.dut
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.q.value = 0
        dut.rx_byte_next.value = 0
        dut.forward_dead.value = int(self.setup.get("forward_dead", False))
        dut.clock_stopped.value = 0
        dut.ck250_offset_ps.value = self.offset_ps
        dut.edges_watch.value = 0
        for prefix in ("tx", "rx"):
            getattr(dut, f"{prefix}_reg_addr").value = 0
            getattr(dut, f"{prefix}_reg_we").value = 0
            getattr(dut, f"{prefix}_reg_wdata").value = 0

        await Timer(50, unit="ns")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.reset_us = now_us()
        cocotb.start_soon(self.analog_loop())

    # ---- analog side, every 250 MHz cycle --------------------------------------
    # The loop runs on the falling edge, halfway between the edges that the
    # logic uses, so it reads settled outputs and its writes are taken at the
    # next rising edge. Both clocks rise inside one blocking step of the top,
    # where a rising-edge callback would see clk half updated.
    async def analog_loop(self) -> None:
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_byte)
            if self.delay_index is not None:
                offset = int(self.run_delays[min(self.delay_index, len(self.run_delays) - 1)])
                self.delay_index += 1
                if offset != self.offset_ps:
                    self.offset_ps = offset
                    dut.ck250_offset_ps.value = offset

            code_vector = value_of(dut.code)
            if code_vector != self.code_vector:
                self.code_vector = code_vector
                self.codes = decode_codes(code_vector)

            # released latches follow the chain's sign, a held latch keeps its level
            released = value_of(dut.rel)
            if released and code_vector != self.q_codes:
                self.q_codes = code_vector
                dut.q.value = sum(int(self.side.sign(receiver, int(self.codes[receiver]))) << receiver
                                  for receiver in range(RECEIVERS))

            # a clock latch that wakes on the other phase swaps even and odd bits
            clock_on = bool(value_of(dut.clk_en))
            if clock_on and not self.clock_was_on and self.flip_on_return:
                self.channel.shift(1)
                self.flip_on_return = False
            self.clock_was_on = clock_on

            # the forwarded clock needs a clock receiver that follows its pulses
            half = bool(value_of(dut.half))
            clock_key = (int(self.codes[CLOCK_RECEIVER]), half)
            if clock_key != self.clock_key:
                self.clock_key = clock_key
                dut.clock_stopped.value = int(not self.side.clock_runs(*clock_key))

            driving = bool(value_of(dut.drv_en))
            if driving and self.drivers_on_us is None:
                self.drivers_on_us = now_us() - self.reset_us
            if released:
                self.released_driving += driving
                self.released_clocked += value_of(dut.clken)
            byte_bits = unpack_lanes(value_of(dut.ser), LANES, 8) if driving else None
            self.channel.launch(byte_bits, self.codes, half, driving)
            rx_byte = pack_lanes(self.channel.byte_out())
            if rx_byte != self.rx_byte:
                self.rx_byte = rx_byte
                dut.rx_byte_next.value = rx_byte

            if not value_of(dut.clk):
                self.word_edge()

    # ---- user side, before every 125 MHz edge ----------------------------------
    def word_edge(self) -> None:
        dut = self.dut
        self.words = self.rng.integers(0, 1 << 16, LANES)
        dut.data.value = pack_words(self.words)
        ready = bool(value_of(dut.ready))
        if ready and self.ready_us is None:
            self.ready_us = now_us() - self.reset_us
        if ready:
            if not self.ready_before:
                self.epoch_open = True
                self.sent = []
                self.received[:] = 0
            self.sent.append(self.words.copy())
        self.ready_before = ready

        valid = value_of(dut.valid)
        self.valid_ever |= valid
        if valid and not self.epoch_open:
            self.early_valid += 1
        elif valid:
            lanes = np.flatnonzero(unpack_lanes(valid, LANES, 1)[:, 0])
            words = unpack_lanes(value_of(dut.rx_data), LANES, 16).astype(np.int64) @ (1 << np.arange(16))
            index = self.received[lanes]
            if len(set(index.tolist())) > 1:
                self.split_words += 1
            for lane, position in zip(lanes, index):
                if position >= len(self.sent) or words[lane] != self.sent[position][lane]:
                    self.mismatches += 1
                    if not self.first_mismatch:
                        nearby = [f"{int(word[lane]):04x}" for word in self.sent[max(0, position - 2):position + 3]]
                        self.first_mismatch = (f"lane {lane} word {position} got {int(words[lane]):04x}, "
                                               f"sent {' '.join(nearby)} from word {max(0, position - 2)}")
            self.received[lanes] += 1
            self.compared += len(lanes)
        if self.run_us is None and valid == self.expected_mask:
            self.run_us = now_us() - self.reset_us
            self.run_event.set()
            if self.run_delays is not None and self.delay_index is None:
                self.delay_index = 0
        elif self.run_us is not None and valid != self.expected_mask:
            self.run_gaps += 1
            if not self.first_gap:
                self.first_gap = f"first at {now_us() - self.reset_us:.3f} us, valid {valid:#06x}"

    def close_epoch(self) -> None:
        self.epoch_open = False

    async def wait_run(self, mask: int, limit_us: float) -> bool:
        self.expected_mask = mask
        self.run_us = None
        self.run_event = Event()
        await First(self.run_event.wait(), Timer(limit_us, unit="us"))
        return self.run_us is not None

    async def run_words(self, count: int) -> None:
        await Timer(8 * count, unit="ns")

    # ---- register ports --------------------------------------------------------
    async def write(self, die: str, address: int, data: int) -> None:
        dut = self.dut
        await FallingEdge(dut.clk)
        getattr(dut, f"{die}_reg_addr").value = address
        getattr(dut, f"{die}_reg_wdata").value = data
        getattr(dut, f"{die}_reg_we").value = 1
        await FallingEdge(dut.clk)
        getattr(dut, f"{die}_reg_we").value = 0

    async def read(self, die: str, address: int) -> int:
        dut = self.dut
        await FallingEdge(dut.clk)
        getattr(dut, f"{die}_reg_addr").value = address
        await FallingEdge(dut.clk)
        return value_of(getattr(dut, f"{die}_reg_rdata"))

    async def rx_codes(self) -> np.ndarray:
        fields = [await self.read("rx", RX_CODE_BASE + receiver) for receiver in range(RECEIVERS)]
        # Bits above the code must read zero, so the whole field is compared.
        if any(field >> CODE_BITS for field in fields):
            return None
        return decode_codes(sum(field << (CODE_BITS * receiver)
                                for receiver, field in enumerate(fields)))

    async def rx_slips(self) -> np.ndarray:
        groups = [await self.read("rx", RX_SLIP_BASE + group) for group in range(LANES // 4)]
        return np.array([(groups[lane // 4] >> (4 * (lane % 4))) & 0xf for lane in range(LANES)])

    async def rx_overrange(self) -> int:
        lanes = await self.read("rx", RX_RANGE)
        state = await self.read("rx", RX_STATE)
        return lanes | (int(bool(state & RX_CLOCK_RANGE)) << LANES)


def pack_words(words: np.ndarray) -> int:
    return sum(int(word) << (16 * lane) for lane, word in enumerate(words))


def flip_points(side, codes) -> list:
    """Receivers whose code does not sit where the latch flips within one step."""
    wrong = []
    for receiver, code in enumerate(codes):
        below = side.sign(receiver, max(int(code) - 1, -CODE_LIMIT))
        above = side.sign(receiver, min(int(code) + 1, CODE_LIMIT))
        if abs(int(code)) < CODE_LIMIT and below == above:
            wrong.append(receiver)
    return wrong


async def run_registers_check(record: Record, bench: Bench, name: str) -> None:
    state = await bench.read("rx", RX_STATE)
    trained = await bench.read("rx", RX_TRAINED)
    running = await bench.read("rx", RX_RUN)
    failed = await bench.read("rx", RX_FAIL)
    record.check(name, (state & 0x7) == RX_STATE_RUN and trained == ALL_LANES
                 and running == ALL_LANES and failed == 0,
                 f"state {state:#x} trained {trained:#x} run {running:#x} fail {failed:#x}")


def data_checks(record: Record, bench: Bench, words: int) -> None:
    record.check("data_i equals data_o on every valid lane", bench.mismatches == 0
                 and bench.compared >= words, f"{bench.mismatches} of {bench.compared} words differ {bench.first_mismatch}")
    record.check("all lanes of one word arrive together", bench.split_words == 0,
                 f"{bench.split_words} words split across cycles")
    record.check("no valid before the start word", bench.early_valid == 0,
                 f"{bench.early_valid} early valid words")


# ---- cases -----------------------------------------------------------------------

@cocotb.test()
async def normal_training(dut):
    record = Record("normal_training")
    setup = load_setup("normal_training")
    finished = False
    try:
        bench = Bench(dut, setup)
        await bench.start()
        # The wait runs past the 50 us limit, so a late training still reads
        # as a time over the limit and not as a time-out at it.
        reached = await bench.wait_run(ALL_LANES, TRAIN_GIVE_UP_US)
        record.check("all 16 lanes in RUN within 50 us",
                     reached and bench.run_us <= TRAIN_LIMIT_US, f"train_us {bench.run_us}")
        await bench.run_words(200)
        data_checks(record, bench, 200 * LANES)

        # Both times are taken before a clk_i edge, and the data checks tie the
        # first valid word to the first word taken, so this is the word latency.
        latency_ns = -1.0
        if reached and bench.ready_us is not None:
            latency_ns = (bench.run_us - bench.ready_us) * 1000.0
        cycles = latency_ns / 8.0
        lane_latency = bench.channel.latency
        record.check("word latency from data_i to data_o in whole clk_i cycles",
                     latency_ns > 0 and abs(cycles - round(cycles)) < 0.01,
                     f"{round(cycles)} clk_i cycles ({latency_ns:.1f} ns), channel "
                     f"{int(lane_latency.min())} to {int(lane_latency.max())} bits")

        record.check("TX drivers idle until 6 us, user data from 33 us",
                     bench.drivers_on_us is not None and abs(bench.drivers_on_us - 6.0) < 0.02
                     and bench.ready_us is not None and abs(bench.ready_us - 33.0) < 0.02,
                     f"drivers on at {bench.drivers_on_us} us, ready at {bench.ready_us} us")
        record.check("latches released only with drivers idle and clock tree held",
                     bench.released_driving == 0 and bench.released_clocked == 0,
                     f"{bench.released_driving} cycles driving, {bench.released_clocked} clocked")

        codes = bench.codes.copy()
        wrong = flip_points(bench.side, codes)
        record.check("every code within one step of the flip", not wrong, f"receivers {wrong}")
        flags = await bench.rx_overrange()
        record.check("no receiver flagged", flags == 0, f"flags {flags:#x}")
        record.figures.update(train_us=bench.run_us or -1.0, codes=codes.tolist(),
                              overrange=[(flags >> r) & 1 for r in range(RECEIVERS)],
                              run_lanes=bin(value_of(dut.valid)).count("1"))

        if setup.get("extended", False):
            read_codes = await bench.rx_codes()
            record.check("RX code registers equal code_o",
                         read_codes is not None and (read_codes == codes).all(),
                         f"{None if read_codes is None else read_codes.tolist()}")
            await run_registers_check(record, bench, "RX registers read RUN on every lane")
            await bench.write("rx", RX_CTRL, RX_ENABLE)
            control = await bench.read("rx", RX_CTRL)
            record.check("RX control reads back", control == RX_ENABLE, f"{control:#x}")
            ctrl = await bench.read("tx", TX_CTRL)
            status = await bench.read("tx", TX_STATUS)
            record.check("TX control resets to enable", ctrl == TX_ENABLE, f"{ctrl:#x}")
            record.check("TX status reads data state, drivers on",
                         status == (TX_STATE_DATA | 0x70), f"{status:#x}")

            # half drive on a running link
            before = bench.compared
            await bench.write("tx", TX_CTRL, TX_ENABLE | TX_HALF)
            ctrl = await bench.read("tx", TX_CTRL)
            record.check("TX half drive reads back and reaches half_o",
                         ctrl == TX_ENABLE | TX_HALF and value_of(dut.half) == 1, f"{ctrl:#x}")
            await bench.run_words(250)
            record.check("half drive carries data", bench.compared - before >= 250 * LANES,
                         f"{bench.compared - before} words")
            data_checks(record, bench, before + 250 * LANES)

            # enable low stops every driver and the user data
            await bench.write("tx", TX_CTRL, TX_HALF)
            status = await bench.read("tx", TX_STATUS)
            record.check("TX enable low stops the drivers and the data",
                         status == TX_STATE_OFF and value_of(dut.drv_en) == 0
                         and value_of(dut.clk_en) == 0 and value_of(dut.ready) == 0,
                         f"{status:#x}")
        finished = True
    finally:
        record.save(finished)
    assert all(check["passed"] for check in record.checks)


@cocotb.test()
async def overrange(dut):
    record = Record("overrange")
    setup = load_setup("overrange")
    finished = False
    try:
        bench = Bench(dut, setup)
        full_scale = setup["overrange_codes"]
        flagged_lanes = sorted(full_scale)
        mask = ALL_LANES & ~sum(1 << lane for lane in flagged_lanes)
        await bench.start()
        reached = await bench.wait_run(mask, 50.0)
        record.check("in-range lanes in RUN within 50 us", reached, f"train_us {bench.run_us}")
        await bench.run_words(200)
        data_checks(record, bench, 200 * (LANES - len(flagged_lanes)))

        flags = await bench.rx_overrange()
        codes = bench.codes
        flagged = [r for r in flagged_lanes if (flags >> r) & 1]
        record.figures["overrange_flagged"] = len(flagged)
        record.check("2x and 1.05x receivers flagged", len(flagged) == len(flagged_lanes),
                     f"flags {flags:#x}")
        inrange = [r for r in setup["inrange_receivers"] if not (flags >> r) & 1]
        record.check("0.9x receivers not flagged", len(inrange) == len(setup["inrange_receivers"]),
                     f"flags {flags:#x}")
        record.check("flagged receivers keep the full-scale code of their own side",
                     all(int(codes[r]) == full_scale[r] for r in flagged_lanes),
                     f"codes {[int(codes[r]) for r in flagged_lanes]}, "
                     f"expected {[full_scale[r] for r in flagged_lanes]}")
        record.check("flagged lanes never valid",
                     not any((bench.valid_ever >> r) & 1 for r in flagged_lanes),
                     f"valid seen {bench.valid_ever:#x}")
        finished = True
    finally:
        record.save(finished)
    assert all(check["passed"] for check in record.checks)


@cocotb.test()
async def clock_never(dut):
    record = Record("clock_never")
    setup = load_setup("clock_never")
    finished = False
    try:
        bench = Bench(dut, setup)
        await bench.start()
        reported_us = None
        while now_us() - bench.reset_us < 12.0:
            state = await bench.read("rx", RX_STATE)
            if state & RX_NO_CLOCK:
                reported_us = now_us() - bench.reset_us
                break
            await Timer(100, unit="ns")
        record.check("RX reports the clock time-out at its 7 us deadline",
                     reported_us is not None and 7.0 <= reported_us <= 7.5,
                     f"reported at {reported_us} us")
        await Timer(2, unit="us")
        record.check("no valid without the forwarded clock", bench.valid_ever == 0,
                     f"valid seen {bench.valid_ever:#x}")
        finished = True
    finally:
        record.save(finished)
    assert all(check["passed"] for check in record.checks)


@cocotb.test()
async def idle_wake(dut):
    record = Record("idle_wake")
    setup = load_setup("idle_wake")
    delay_us = setup.get("wake_delay_us", 20.0)
    finished = False
    try:
        bench = Bench(dut, setup)
        await bench.start()
        reached = await bench.wait_run(ALL_LANES, 50.0)
        record.check("RUN before IDLE", reached, f"train_us {bench.run_us}")
        await bench.run_words(100)
        trained = bench.codes.copy()
        slips = await bench.rx_slips()

        for order in ("tx_first", "rx_first"):
            await bench.write("rx", RX_CTRL, RX_ENABLE | RX_IDLE)
            await Timer(500, unit="ns")
            bench.close_epoch()
            await bench.write("tx", TX_CTRL, TX_ENABLE | TX_IDLE)
            await Timer(2, unit="us")
            status = await bench.read("tx", TX_STATUS)
            record.check(f"{order}: drivers and clock lane stopped in IDLE",
                         status == TX_STATE_IDLE and value_of(dut.drv_en) == 0
                         and value_of(dut.clk_en) == 0, f"{status:#x}")

            bench.flip_on_return = True
            if order == "tx_first":
                await bench.write("tx", TX_CTRL, TX_ENABLE)
                await Timer(delay_us, unit="us")
                await bench.write("rx", RX_CTRL, RX_ENABLE)
            else:
                await bench.write("rx", RX_CTRL, RX_ENABLE)
                await Timer(delay_us, unit="us")
                await bench.write("tx", TX_CTRL, TX_ENABLE)
            start_us = now_us()
            reached = await bench.wait_run(ALL_LANES, 40.0)
            record.check(f"{order}: back in RUN on all lanes", reached,
                         f"{now_us() - start_us:.2f} us after the second wake")
            await bench.run_words(100)
            record.check(f"{order}: every code unchanged",
                         (bench.codes == trained).all(), f"{bench.codes.tolist()}")
            moved = await bench.rx_slips()
            steps = set(((moved - slips) % 16).tolist())
            record.check(f"{order}: every lane slipped one more bit after the clock flip",
                         len(steps) == 1 and steps != {0}, f"slips {moved.tolist()}")
            slips = moved
            data_checks(record, bench, 100 * LANES)
        finished = True
    finally:
        record.save(finished)
    assert all(check["passed"] for check in record.checks)


# ---- ck250_rx edge next to clk_byte_i's --------------------------------------------

def edge_tally(dut) -> dict:
    return {"before": value_of(dut.edges_before), "together": value_of(dut.edges_together),
            "after": value_of(dut.edges_after), "lag_min_ps": signed_value_of(dut.edge_lag_min_ps),
            "lag_max_ps": signed_value_of(dut.edge_lag_max_ps)}


def tally_text(tally: dict) -> str:
    return (f"{tally['before']} before, {tally['together']} together, {tally['after']} after, "
            f"lag {tally['lag_min_ps']} to {tally['lag_max_ps']} ps")


async def restart_tally(bench: Bench) -> None:
    bench.dut.edges_watch.value = 0
    await FallingEdge(bench.dut.clk_byte)
    bench.dut.edges_watch.value = 1


async def edge_case(dut, case: str) -> None:
    record = Record(case)
    setup = load_setup(case)
    finished = False
    try:
        bench = Bench(dut, setup)
        await bench.start()
        await restart_tally(bench)

        # training with the edge held on one side
        reached = await bench.wait_run(ALL_LANES, TRAIN_GIVE_UP_US)
        record.check("all 16 lanes in RUN within 50 us",
                     reached and bench.run_us <= TRAIN_LIMIT_US, f"train_us {bench.run_us}")
        training = edge_tally(dut)
        lag = bench.offset_ps - BYTE_PERIOD_PS
        side = "before" if lag < 0 else "after"
        record.check(f"ck250_rx {abs(lag)} ps {side} clk_byte_i at every edge of training",
                     training[side] > 0 and training["lag_min_ps"] == lag
                     and training["lag_max_ps"] == lag, tally_text(training))
        await restart_tally(bench)

        # user data while the edge moves, with the state polled
        delays = bench.run_delays
        words = len(delays) // 2
        states = []
        for _ in range(words // POLL_WORDS):
            await bench.run_words(POLL_WORDS)
            states.append(await bench.read("rx", RX_STATE) & 0x7)
        moving = edge_tally(dut)

        data_checks(record, bench, words * LANES)
        record.check("valid on all 16 lanes at every word once in RUN", bench.run_gaps == 0,
                     f"{bench.run_gaps} words short {bench.first_gap}")
        record.check("RX state reads RUN at every poll, never IDLE",
                     len(states) == words // POLL_WORDS and all(state == RX_STATE_RUN for state in states),
                     f"{len(states)} polls, states seen {sorted(set(states))}")
        await run_registers_check(record, bench, "RX registers read RUN on every lane after the data")

        # the edges that the data saw, against the sequence applied
        low, high = int(delays.min()) - BYTE_PERIOD_PS, int(delays.max()) - BYTE_PERIOD_PS
        record.check(f"ck250_rx from {low} to {high} ps of clk_byte_i on both sides during the data",
                     bench.delay_index is not None and bench.delay_index >= len(delays)
                     and moving["before"] > 0 and moving["after"] > 0
                     and moving["lag_min_ps"] == low and moving["lag_max_ps"] == high,
                     f"{bench.delay_index} of {len(delays)} delays applied, {tally_text(moving)}")
        record.figures.update(train_us=bench.run_us or -1.0, training_edges=training,
                              data_edges=moving)
        finished = True
    finally:
        record.save(finished)
    assert all(check["passed"] for check in record.checks)


@cocotb.test()
async def ck250_early_drift(dut):
    await edge_case(dut, "ck250_early_drift")


@cocotb.test()
async def ck250_late_jitter(dut):
    await edge_case(dut, "ck250_late_jitter")
