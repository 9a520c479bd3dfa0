import dataclasses
import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from lullground import link

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# registers
ROUTE, TX_EN, TRIM_EVEN, TRIM_ODD, DLY, STATUS, ERRORS, CONTROL = range(8)
TRIM_TIMEOUT_EVEN, TRIM_TIMEOUT_ODD, SWEEP_TIMEOUT, ALIGNED, TRAINED, BUSY = (1 << bit for bit in range(6))

CLOCK_NS = 4

# bounds in receive clock cycles, well above the logic's own phase limits
TRAIN_CYCLES = 40000
RESTART_CYCLES = 64
MISSION_WORDS = 40
MISSION_CYCLES = 4 * MISSION_WORDS + 200
RESET_CYCLES = 8
RESET_WATCH_CYCLES = 400

OUTPUTS = ("tx_d_o", "tx_en_o", "rx_word_o", "rx_valid_o", "rx_term_en_o", "trim_even_o", "trim_odd_o",
           "dly_row_o", "dly_fine_o", "reg_rdata_o")


def results_folder():
    folder = Path(os.environ.get("LULL_RESULTS", "results"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def case_params(name, **changes):
    params = link.read_params(CASES / name)
    return dataclasses.replace(params, **changes) if changes else params


def mission_words(count, seed):
    # random words with no marker and no repeat, so a slipped or rotated word cannot pass
    rng = np.random.default_rng(seed)
    words = []
    while len(words) < count:
        word = int(rng.integers(0, 1 << 16))
        if word != 0x00FF and (not words or word != words[-1]):
            words.append(word)
    return words


class Lane:
    """lane_logic with its transmit words carried to its receive words through the link."""

    def __init__(self, dut, params):
        self.dut = dut
        self.link = link.Link(params)
        self.route = params.route
        self.words = mission_words(4096, params.seed)
        self.sent = 0
        self.received = []
        self.unknown = set()
        self.misses = []
        self.term_mission = []
        self.collect = False
        self.mission_count = 0

    def use(self, params):
        self.link = link.Link(params)
        self.route = params.route

    def value(self, name, default=0):
        signal = getattr(self.dut, name).value
        if not signal.is_resolvable:
            self.unknown.add(name)
            return default
        return int(signal)

    def miss(self, text):
        if text not in self.misses:
            self.misses.append(text)

    async def start(self):
        dut = self.dut
        dut.rst_tx_ni.value = 0
        dut.rst_rx_ni.value = 0
        dut.tx_word_i.value = 0
        dut.rx_q_i.value = 0
        dut.reg_we_i.value = 0
        dut.reg_addr_i.value = STATUS
        dut.reg_wdata_i.value = 0

        # both clocks start low, so that every case sees its first rising edges at the same times
        dut.clk_tx_i.value = 0
        dut.clk_rx_i.value = 0
        await Timer(1, unit="ns")
        Clock(dut.clk_tx_i, CLOCK_NS, unit="ns").start()

        # the forwarded clock's word clock runs at the same rate, a fraction of a period later
        await Timer(1300, unit="ps")
        Clock(dut.clk_rx_i, CLOCK_NS, unit="ns").start()
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.receive())

    async def reset(self):
        self.dut.rst_tx_ni.value = 0
        self.dut.rst_rx_ni.value = 0
        await ClockCycles(self.dut.clk_rx_i, RESET_CYCLES)
        self.dut.rst_tx_ni.value = 1
        self.dut.rst_rx_ni.value = 1

    async def transmit(self):
        # tx_serializer takes d0..d3 on the falling edge and d4..d7 on the next rising edge
        dut = self.dut
        edge = 0
        while True:
            await FallingEdge(dut.clk_tx_i)
            low = self.value("tx_d_o") & 0x0F
            await RisingEdge(dut.clk_tx_i)
            self.link.send((self.value("tx_d_o") & 0xF0) | low, self.value("tx_en_o"))
            edge += 1
            if edge % 2 == 0:
                dut.tx_word_i.value = self.words[self.sent % len(self.words)]
                self.sent += 1

    async def receive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_rx_i)
            try:
                dly = link.delay_code(self.value("dly_row_o"), self.value("dly_fine_o"))
            except link.LinkError as error:
                self.miss(f"delay lines: {error}")
                dly = 0
            term = self.value("rx_term_en_o", 1)
            word = self.link.receive(dly, self.value("trim_even_o"), self.value("trim_odd_o"), term)
            dut.rx_q_i.value = word
            if self.collect:
                self.term_mission.append(term)
                if self.value("rx_valid_o"):
                    self.received.append(self.value("rx_word_o"))

    # register port

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_rx_i)
        dut.reg_addr_i.value = address
        dut.reg_wdata_i.value = data
        dut.reg_we_i.value = 1
        await RisingEdge(dut.clk_rx_i)
        dut.reg_we_i.value = 0
        dut.reg_addr_i.value = STATUS

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_rx_i)
        dut.reg_addr_i.value = address
        await RisingEdge(dut.clk_rx_i)
        await Timer(1, unit="ns")
        data = self.value("reg_rdata_o", None)
        dut.reg_addr_i.value = STATUS
        return data

    async def wait_idle(self, limit):
        """Receive clock cycles until busy falls, or None past limit."""
        for cycles in range(0, limit, 16):
            await ClockCycles(self.dut.clk_rx_i, 16)
            status = await self.read(STATUS)
            if status is not None and not status & BUSY:
                return cycles
        return None

    async def bring_up(self):
        await self.start()
        await self.reset()
        await ClockCycles(self.dut.clk_rx_i, 4)
        route = 1 if self.route == "long" else 0
        if await self.read(ROUTE) != route:
            await self.write(ROUTE, route)

    # checks against the link

    async def train(self, limit=TRAIN_CYCLES):
        cycles = await self.wait_idle(limit)
        result = {"cycles": cycles}
        if cycles is None:
            self.miss(f"training still busy after {limit} cycles")
            return result
        status = await self.read(STATUS)
        trim_even, trim_odd = self.value("trim_even_o"), self.value("trim_odd_o")
        dly = link.delay_code(self.value("dly_row_o"), self.value("dly_fine_o"))
        result.update(status=status, trim_even=link.trim_code(trim_even), trim_odd=link.trim_code(trim_odd), dly=dly)
        for address, output in ((TRIM_EVEN, trim_even), (TRIM_ODD, trim_odd), (DLY, dly)):
            if await self.read(address) != output:
                self.miss(f"register {address} differs from its output {output}")

        # trim
        params = self.link.params
        due = []
        for name, offset, code, flag in (("even", params.offset_even_mv, trim_even, TRIM_TIMEOUT_EVEN),
                                         ("odd", params.offset_odd_mv, trim_odd, TRIM_TIMEOUT_ODD)):
            expect = self.link.trim_timeout(offset)
            flagged = bool(status & flag)
            if expect is True:
                due.append(flagged)
                if not flagged:
                    self.miss(f"{name} trim at {offset} mV of offset not flagged as timed out")
            elif expect is False:
                if flagged:
                    self.miss(f"{name} trim flagged as timed out at {offset} mV of offset")
                elif link.trim_code(code) not in self.link.trim_expected(offset):
                    self.miss(f"{name} trim code {link.trim_code(code)} for {offset} mV of offset, "
                              f"{self.link.trim_expected(offset)} expected")
        if status & (TRIM_TIMEOUT_EVEN | TRIM_TIMEOUT_ODD):
            result.update(timeout_due=bool(due), timeout_flagged=bool(due) and all(due))
            if status & TRAINED:
                self.miss("trained after a trim time-out")
            return result

        # sweep
        expect = self.link.sweep_timeout(trim_even, trim_odd)
        flagged = bool(status & SWEEP_TIMEOUT)
        if expect is True:
            due.append(flagged)
            if not flagged:
                self.miss("sweep not flagged as timed out where no run is bounded")
        elif expect is False and flagged:
            self.miss("sweep flagged as timed out with a bounded passing run")
        result.update(timeout_due=bool(due), timeout_flagged=bool(due) and all(due))
        if flagged:
            if status & TRAINED:
                self.miss("trained after a sweep time-out")
            return result
        targets = self.link.delay_targets(trim_even, trim_odd)
        result["targets"] = targets
        if not any(low - 0.5 <= dly <= high + 0.5 for low, high in targets):
            self.miss(f"delay code {dly}, eye centres {targets} expected")
        if not status & TRAINED or not status & ALIGNED:
            self.miss(f"status {status:#04x} lacks trained or aligned")
        return result

    async def mission(self):
        """Mission words after alignment must be a run of the words sent, unrotated and in order."""
        self.received = []
        self.term_mission = []
        self.collect = True
        await ClockCycles(self.dut.clk_rx_i, MISSION_CYCLES)
        self.collect = False
        received = self.received[2:]
        self.mission_count = len(received)
        if len(received) < MISSION_WORDS // 2:
            self.miss(f"{len(received)} mission words received in {MISSION_CYCLES} cycles")
            return
        sent = self.words + self.words
        starts = [n for n, word in enumerate(self.words) if word == received[0]]
        if not any(sent[n:n + len(received)] == received for n in starts):
            self.miss(f"mission words {[hex(word) for word in received[:4]]}... are not the words sent")
        term = 1 if self.route == "long" else 0
        if any(level != term for level in self.term_mission):
            self.miss(f"termination not {term} on the {self.route} route in mission mode")


def record(name, lane, result, **extra):
    result = dict(result, case=name, misses=lane.misses, unknown=sorted(lane.unknown), mission_words=lane.mission_count,
                  **extra)
    (results_folder() / f"{name}.json").write_text(json.dumps(result, indent=1, default=str))
    assert not lane.misses, "; ".join(lane.misses)


async def training_case(dut, name, params, mission=True):
    lane = Lane(dut, params)
    await lane.bring_up()
    result = await lane.train()
    if mission and not lane.misses and result.get("status", 0) & ALIGNED:
        await lane.mission()

    # the aligner's rotation is printed for the record only, and judged by the mission words
    try:
        result["rotation"] = int(dut.u_align.rotation_q.value)
    except (AttributeError, ValueError):
        pass
    record(name, lane, result)


# trim sign on each slicer

@cocotb.test()
async def trim_even_high_odd_low(dut):
    await training_case(dut, "trim_even_high_odd_low", case_params("trim_even_high_odd_low.json"))


@cocotb.test()
async def trim_even_low_odd_high(dut):
    await training_case(dut, "trim_even_low_odd_high", case_params("trim_even_low_odd_high.json"))


# calibration that cannot succeed

@cocotb.test()
async def trim_beyond_range_even(dut):
    await training_case(dut, "trim_beyond_range_even", case_params("trim_beyond_range_even.json"))


@cocotb.test()
async def trim_beyond_range_odd(dut):
    await training_case(dut, "trim_beyond_range_odd", case_params("trim_beyond_range_odd.json"))


@cocotb.test()
async def driver_disabled(dut):
    await training_case(dut, "driver_disabled", case_params("driver_disabled.json"))


# sweep edges

@cocotb.test()
async def window_at_code_zero(dut):
    await training_case(dut, "window_at_code_zero", case_params("window_at_code_zero.json"))


@cocotb.test()
async def short_crossing_between_codes(dut):
    await training_case(dut, "short_crossing_between_codes", case_params("short_crossing_between_codes.json"))


@cocotb.test()
async def narrow_eye_latency(dut):
    await training_case(dut, "narrow_eye_latency", case_params("narrow_eye_latency.json"))


# word alignment from every rotation of the 16-bit word

def rotation_case(rotation):
    name = f"align_rotation_{rotation:02d}"

    async def case(dut):
        await training_case(dut, name, case_params("align_short.json", tx_latency_bits=rotation))

    return cocotb.test(name=name)(case)


for _rotation in range(16):
    globals()[f"align_rotation_{_rotation:02d}"] = rotation_case(_rotation)


@cocotb.test()
async def route_change(dut):
    long, short = case_params("lane_tt_long.json"), case_params("lane_tt_short.json")
    lane = Lane(dut, long)
    await lane.bring_up()
    first = await lane.train()
    if not lane.misses:
        await lane.mission()

    # the register picks the short route, and the link becomes the short channel with it
    await lane.write(ROUTE, 0)
    lane.use(short)
    busy = False
    for _ in range(RESTART_CYCLES):
        status = await lane.read(STATUS)
        if status is not None and status & BUSY:
            busy = True
            break
    if not busy:
        lane.miss("no training after the route changed")
    second = await lane.train()
    if not lane.misses:
        await lane.mission()
    record("route_change", lane, {"long": first, "short": second})


@cocotb.test()
async def reset_outputs_known(dut):
    lane = Lane(dut, case_params("lane_tt_long.json"))
    await lane.start()
    await ClockCycles(dut.clk_rx_i, RESET_CYCLES)
    unknown = set()

    # during reset, then after it for a while with the loops running
    for name in OUTPUTS:
        if not getattr(dut, name).value.is_resolvable:
            unknown.add(name)
    dut.rst_tx_ni.value = 1
    dut.rst_rx_ni.value = 1
    for _ in range(RESET_WATCH_CYCLES):
        await RisingEdge(dut.clk_rx_i)
        await Timer(1, unit="ns")
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
    for name in sorted(unknown):
        lane.miss(f"{name} unknown after reset")
    record("reset_outputs_known", lane, {}, unknown_outputs=len(unknown))


# one training on given link parameters, for the lane bench

@cocotb.test(skip=os.environ.get("LULL_TRAIN_PARAMS") is None)
async def train(dut):
    params = link.read_params(os.environ["LULL_TRAIN_PARAMS"])
    await training_case(dut, "train", params, mission=False)
