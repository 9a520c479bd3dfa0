import dataclasses
import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from lullground import link, model

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# registers
ROUTE, TX_EN, TRIM_EVEN, TRIM_ODD, DLY, STATUS, ERRORS, CONTROL, MARGIN, WINDOW, DUTY = range(11)
ADDRESSES = 16
(TRIM_TIMEOUT_EVEN, TRIM_TIMEOUT_ODD, SWEEP_TIMEOUT, ALIGNED, TRAINED, NARROW_EYE, RX_STOPPED,
 SATURATED) = (1 << bit for bit in range(8))
BUSY = 1

# register values while reset is held, training pending
RESET_VALUES = {ROUTE: 0, TX_EN: 1, TRIM_EVEN: 0, TRIM_ODD: 0, DLY: 0, STATUS: 0, ERRORS: 0, CONTROL: BUSY, MARGIN: 0,
                WINDOW: link.WINDOW_DEFAULT, DUTY: 0}

CLOCK_NS = 4

# bounds in receive clock cycles, well above the logic's own phase limits
TRAIN_CYCLES = 200000
RESTART_CYCLES = 64
MISSION_WORDS = 40
MISSION_CYCLES = 4 * MISSION_WORDS + 200
RESET_CYCLES = 8
RESET_WATCH_CYCLES = 400
POLL_CYCLES = 16

OUTPUTS = ("tx_d_o", "tx_en_o", "rx_word_o", "rx_valid_o", "rx_term_en_o", "trim_even_o", "trim_odd_o",
           "dly_th_o", "duty_o", "reg_rdata_o")

# outputs that the link reads, each kept from its last change since a read of a 127-bit vector on every edge
# costs more than the link itself
HELD = ("dly_th_o", "trim_even_o", "trim_odd_o", "rx_term_en_o")

# every output but the two that transmit() reads on each of its edges, checked at each change
WATCHED = ("rx_word_o", "rx_valid_o", "reg_rdata_o", "duty_o") + HELD

# sequencer states for the training trace, in the order of their enumerations in the RTL
CONTROL_STATES = ("trim", "sweep", "align", "mission", "halt")
SWEEP_PASSES = ("zero", "plus", "minus")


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
        self.released = False
        self.dly = 0
        self.moved = None
        self.cycle = 0
        self.held = {}
        self.trace_path = os.environ.get("LULL_TRACE")
        self.trace = []

    def use(self, params):
        self.link = link.Link(params)
        self.route = params.route

    def value(self, name, default=0):
        signal = getattr(self.dut, name).value
        if not signal.is_resolvable:
            self.unknown.add(name)
            if self.released:
                self.miss(f"{name} unknown after reset")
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
        self.clock_tx = Clock(dut.clk_tx_i, CLOCK_NS, unit="ns")
        self.clock_tx.start()

        # the forwarded clock's word clock runs at the same rate, a fraction of a period later
        await Timer(1300, unit="ps")
        self.clock_rx = Clock(dut.clk_rx_i, CLOCK_NS, unit="ns")
        self.clock_rx.start()
        self.start_loops()

    def start_loops(self):
        for name in HELD:
            self.held[name] = self.value(name, 1 if name == "rx_term_en_o" else 0)
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.receive())
        for name in WATCHED:
            cocotb.start_soon(self.watch(name))
        if self.trace_path:
            for signal in (self.dut.u_control.state_q, self.dut.u_sweep.pass_q):
                cocotb.start_soon(self.watch_state(signal))
            self.note()

    async def reset(self):
        self.dut.rst_tx_ni.value = 0
        self.dut.rst_rx_ni.value = 0
        await ClockCycles(self.dut.clk_rx_i, RESET_CYCLES)
        self.dut.rst_tx_ni.value = 1
        self.dut.rst_rx_ni.value = 1
        self.released = True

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
            self.cycle += 1
            term = self.held["rx_term_en_o"]
            word = self.link.receive(self.dly, self.held["trim_even_o"], self.held["trim_odd_o"], term)
            dut.rx_q_i.value = word
            if self.collect:
                self.term_mission.append(term)
                if self.value("rx_valid_o"):
                    self.received.append(self.value("rx_word_o"))

    def step(self, lines):
        # a word is two receive clock cycles, and the code moves by one code a word at most
        try:
            dly = link.delay_code(lines)
        except link.LinkError as error:
            self.miss(f"delay lines: {error}")
            return
        if abs(dly - self.dly) > 1:
            self.miss(f"delay code moved from {self.dly} to {dly} at once")
        if self.moved is not None and self.cycle - self.moved < 2:
            self.miss(f"delay code moved twice within a word, to {dly} at cycle {self.cycle}")
        self.moved = self.cycle
        self.dly = dly

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            value = self.value(name, None)
            if name == "dly_th_o" and value is not None:
                self.step(value)
            if name in HELD and value is not None:
                self.held[name] = value
                if self.trace_path:
                    self.note()

    # training trace, only with LULL_TRACE set

    def state(self):
        control = self.dut.u_control.state_q.value
        if not control.is_resolvable:
            return "unknown"
        state = CONTROL_STATES[int(control)]
        if state == "sweep":
            sweep = self.dut.u_sweep.pass_q.value
            state += "_" + (SWEEP_PASSES[int(sweep)] if sweep.is_resolvable else "unknown")
        return state

    def note(self):
        try:
            trims = [link.trim_code(self.held[name]) for name in ("trim_even_o", "trim_odd_o")]
        except link.LinkError:
            trims = [None, None]
        row = (*trims, self.dly, self.state())
        if not self.trace or self.trace[-1][1:] != row:
            self.trace.append((get_sim_time(unit="ns"), *row))

    async def watch_state(self, signal):
        while True:
            await ValueChange(signal)
            self.note()

    def write_trace(self):
        lines = ["time_ns,trim_even,trim_odd,dly,state"]
        lines += [",".join("" if item is None else f"{item:.3f}" if isinstance(item, float) else str(item)
                           for item in row) for row in self.trace]
        Path(self.trace_path).write_text("\n".join(lines) + "\n")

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
        """Receive clock cycles from the call until busy falls, or None past limit."""
        start = self.cycle
        while self.cycle - start < limit:
            await ClockCycles(self.dut.clk_rx_i, POLL_CYCLES)
            control = await self.read(CONTROL)
            if control is not None and not control & BUSY:
                return self.cycle - start
        return None

    async def wait_until(self, ready, limit, what):
        """Polls ready() once a poll period until it holds; a miss past limit cycles."""
        start = self.cycle
        while self.cycle - start < limit:
            await ClockCycles(self.dut.clk_rx_i, POLL_CYCLES)
            if await ready():
                return True
        self.miss(f"{what} not seen within {limit} cycles")
        return False

    async def bring_up(self):
        await self.start()
        await self.reset()
        await ClockCycles(self.dut.clk_rx_i, 4)
        for name in OUTPUTS:
            self.value(name)

        # the window goes in before the margin search, which starts after the trims
        await self.write(WINDOW, self.link.params.window)
        route = 1 if self.route == "long" else 0
        if await self.read(ROUTE) != route:
            await self.write(ROUTE, route)

    # checks against the link

    def trim_limit_cycles(self):
        try:
            return 2 * int(self.dut.TrimLimitWords.value)
        except (AttributeError, ValueError, TypeError):
            self.miss("the trim's phase limit cannot be read from the toplevel's parameters")
            return 0

    async def train(self, limit=TRAIN_CYCLES):
        trim_dly = self.dly
        cycles = await self.wait_idle(limit)
        result = {"cycles": cycles}
        if cycles is None:
            self.miss(f"training still busy after {limit} cycles")
            return result
        status = await self.read(STATUS)
        margin = await self.read(MARGIN)
        window = await self.read(WINDOW)
        trim_even, trim_odd = self.value("trim_even_o"), self.value("trim_odd_o")
        dly = self.dly
        result.update(status=status, trim_even=link.trim_code(trim_even), trim_odd=link.trim_code(trim_odd), dly=dly,
                      margin=margin, window=window)
        if status is None or margin is None or window is None:
            self.miss("status, margin or window unknown after training")
            return result

        # the trimmed codes are back on the slicers, and the delay line stands at the register's code
        for address, output in ((TRIM_EVEN, trim_even), (TRIM_ODD, trim_odd), (DLY, dly)):
            if await self.read(address) != output:
                self.miss(f"register {address} differs from its output {output}")
        if status & RX_STOPPED:
            self.miss("receive clock flagged as stopped while it runs")
        if window != self.link.params.window:
            self.miss(f"window reads {window}, {self.link.params.window} written")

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
                elif link.trim_code(code) not in self.link.trim_expected(offset, trim_dly):
                    self.miss(f"{name} trim code {link.trim_code(code)} for {offset} mV of offset, "
                              f"{self.link.trim_expected(offset, trim_dly)} expected")
        if status & (TRIM_TIMEOUT_EVEN | TRIM_TIMEOUT_ODD):
            result.update(timeout_due=bool(due), timeout_flagged=bool(due) and all(due))

            # a trim beyond its range ends at its own end-of-range test, well before the phase limit
            if cycles >= self.trim_limit_cycles():
                self.miss(f"trim time-out after {cycles} cycles, not before the phase limit")
            if status & TRAINED:
                self.miss("trained after a trim time-out")
            return result

        # sweep at the zero threshold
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

        # margin search
        targets = dict(self.link.margin_targets(trim_even, trim_odd))
        result["targets"] = targets
        if margin not in targets:
            self.miss(f"margin {margin}, {sorted(targets)} expected")
        elif not any(low - 0.5 <= dly <= high + 0.5 for low, high in targets[margin]):
            self.miss(f"delay code {dly} at margin {margin}, eye centres {targets[margin]} expected")
        if bool(status & NARROW_EYE) != (margin == 0):
            self.miss(f"narrow eye bit {int(bool(status & NARROW_EYE))} with a margin of {margin}")
        saturation = self.link.margin_saturation(trim_even, trim_odd)
        if saturation is not None and bool(status & SATURATED) != saturation:
            self.miss(f"saturation bit {int(bool(status & SATURATED))}, {int(saturation)} expected")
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
    if lane.trace_path:
        lane.write_trace()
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


async def retrain(lane, params, address, data):
    """Writes a register that restarts training on the link of params, then trains and runs mission words."""
    await lane.write(address, data)
    lane.use(params)
    busy = False
    for _ in range(RESTART_CYCLES):
        control = await lane.read(CONTROL)
        if control is not None and control & BUSY:
            busy = True
            break
    if not busy:
        lane.miss(f"no training after the write of {data} to register {address}")
    result = await lane.train()
    if not lane.misses:
        await lane.mission()
    return result


@cocotb.test()
async def route_change(dut):
    long, short = case_params("lane_tt_long.json"), case_params("lane_tt_short.json")
    lane = Lane(dut, long)
    await lane.bring_up()
    first = await lane.train()
    if not lane.misses:
        await lane.mission()

    # the register picks the short route, and the link becomes the short channel with it
    second = await retrain(lane, short, ROUTE, 0)
    record("route_change", lane, {"long": first, "short": second})


async def trims_shifted(lane):
    even = await lane.read(TRIM_EVEN)
    return even is not None and lane.value("trim_even_o") != even and lane.dly >= 64


@cocotb.test()
async def route_change_in_sweep(dut):
    long, short = case_params("lane_tt_long.json"), case_params("lane_tt_short.json")
    lane = Lane(dut, long)
    await lane.bring_up()

    # half way through the zero-threshold sweep, since the trims leave the delay code at 0
    async def half_way():
        return lane.dly >= 64
    reached = await lane.wait_until(half_way, TRAIN_CYCLES, "the middle of the first sweep")
    if reached:
        await lane.write(ROUTE, 0)
    lane.use(short)
    result = await lane.train()
    if not lane.misses:
        await lane.mission()
    record("route_change_in_sweep", lane, result)


@cocotb.test()
async def route_change_in_margin(dut):
    short, long = case_params("lane_tt_short.json"), case_params("lane_tt_long.json")
    lane = Lane(dut, short)
    await lane.bring_up()

    # a margin sweep moves the slicers' codes away from the trimmed codes that their registers hold
    reached = await lane.wait_until(lambda: trims_shifted(lane), TRAIN_CYCLES, "a margin sweep")
    if reached:
        await lane.write(ROUTE, 1)
    lane.use(long)
    result = await lane.train()
    if not lane.misses:
        await lane.mission()
    record("route_change_in_margin", lane, result)


# margin search

def codes_from_best_phase(params, dly):
    """Codes from the trained code to the nearest phase of the model's best, one UI apart."""
    best = (model.budget(params.pulse).phase - params.phase0_s) / params.step_s
    per_ui = params.ui / params.step_s
    return min(abs(dly - (best + turn * per_ui)) for turn in range(-4, 5))


@cocotb.test()
async def lopsided_slow(dut):
    params = case_params("lopsided_slow.json")
    lane = Lane(dut, params)
    await lane.bring_up()
    result = await lane.train()
    if "dly" in result:
        result["codes_from_best"] = codes_from_best_phase(params, result["dly"])
        if result["codes_from_best"] > 2:
            lane.miss(f"delay code {result['dly']} is {result['codes_from_best']:.2f} codes from the model's best phase")
    if not lane.misses:
        await lane.mission()
    record("lopsided_slow", lane, result)


@cocotb.test()
async def short_tall_eye(dut):
    lane = Lane(dut, case_params("lane_tt_short.json"))
    await lane.bring_up()
    result = await lane.train()
    if result.get("margin") != link.TRIM_MAGNITUDE:
        lane.miss(f"margin {result.get('margin')} on the short route, {link.TRIM_MAGNITUDE} expected")
    if not lane.misses:
        await lane.mission()

    # a write of the delay register walks there one code a word, which the harness checks on the way
    await lane.write(DLY, 0)
    async def arrived():
        return lane.dly == 0 and await lane.read(DLY) == 0
    await lane.wait_until(arrived, 2 * link.CODES + 8 * POLL_CYCLES, "the walk to a written delay code of 0")
    result["walked_from"] = result.get("dly")
    record("short_tall_eye", lane, result)


@cocotb.test()
async def narrow_eye(dut):
    lane = Lane(dut, case_params("narrow_eye.json"))
    await lane.bring_up()
    result = await lane.train()
    if not result.get("status", 0) & NARROW_EYE or result.get("margin") != 0:
        lane.miss(f"no narrow eye flagged (status {result.get('status')}, margin {result.get('margin')})")
    if not lane.misses:
        await lane.mission()
    record("narrow_eye", lane, result)


@cocotb.test()
async def trimmed_far_slow(dut):
    far = case_params("lopsided_trimmed_far.json")
    lane = Lane(dut, far)
    await lane.bring_up()
    first = await lane.train()
    if (first.get("trim_even"), first.get("trim_odd")) != (-12, 20):
        lane.miss(f"trimmed to {first.get('trim_even')} and {first.get('trim_odd')}, -12 and +20 expected")
    if not first.get("status", 0) & SATURATED:
        lane.miss("no slicer flagged as saturated with trims of -12 and +20")

    # the same pulse with no offset, retrained from the control register
    # the eyes of successive bits lie one UI apart and are alike, so either may be the widest run
    second = await retrain(lane, dataclasses.replace(far, offset_even_mv=0.0, offset_odd_mv=0.0), CONTROL, 1)
    if "dly" in first and "dly" in second:
        per_ui = far.ui / far.step_s
        apart = min(abs(first["dly"] - second["dly"] - turn * per_ui) for turn in range(-4, 5))
        if apart > 1:
            lane.miss(f"delay code {first['dly']} with the offsets, {second['dly']} without, "
                      f"{apart:.2f} codes apart within the UI")
    record("trimmed_far_slow", lane, {"offsets": first, "none": second})


@cocotb.test()
async def trim_nearer_short(dut):
    await training_case(dut, "trim_nearer_short", case_params("trim_nearer_short.json"))


# duty-cycle corrector code

def duty_word(code):
    """The sign-extended word that the duty register reads for a code of -16 to +15."""
    return code & 0xFFFF


async def check_duty(lane, code, written):
    data = await lane.read(DUTY)
    lines = lane.value("duty_o", None)
    if data != duty_word(code):
        shown = "unknown" if data is None else f"{data:#06x}"
        lane.miss(f"duty reads {shown} after a write of {written:#06x}, {duty_word(code):#06x} expected")
    if lines != code & 0x1F:
        lane.miss(f"duty_o is {lines} after a write of {written:#06x}, {code & 0x1F} expected")
    return data


async def other_registers(lane):
    # errors is left out, because it counts the bench's mission words, which are not prbs7
    return {address: await lane.read(address) for address in range(ADDRESSES) if address not in (DUTY, ERRORS)}


async def write_duty(lane, writes):
    """Writes each (word, code) to duty and returns each check of duty_o and the read-back, and checks that no
    other register moved."""
    before = await other_registers(lane)
    readings = []
    for written, code in writes:
        await lane.write(DUTY, written)
        readings.append(await check_duty(lane, code, written))
    if await other_registers(lane) != before:
        lane.miss("a write of duty changed another register")
    return readings


@cocotb.test()
async def duty_codes(dut):
    lane = Lane(dut, case_params("lane_tt_short.json"))
    await lane.bring_up()

    # dropped while training runs, as a write of the trims or the delay code is
    control = await lane.read(CONTROL)
    if control is None or not control & BUSY:
        lane.miss("training not busy after bring-up")
    await lane.write(DUTY, duty_word(7))
    await check_duty(lane, 0, duty_word(7))

    result = await lane.train()
    if not (result.get("status") or 0) & TRAINED:
        record("duty_codes", lane, result)
        return

    # both ends of the range and the codes either side of zero, each followed by duty_o
    codes = (-16, -1, 0, 15, -16)
    readings = await write_duty(lane, [(duty_word(code), code) for code in codes])
    record("duty_codes", lane, dict(result, duty=list(zip(codes, readings))))


@cocotb.test()
async def duty_upper_bits(dut):
    # training halts at the even trim's end of range, which leaves the port idle within a few hundred words
    lane = Lane(dut, case_params("trim_beyond_range_even.json"))
    await lane.bring_up()
    result = await lane.train()
    if result.get("cycles") is None:
        record("duty_upper_bits", lane, result)
        return

    # only bits 4 to 0 are taken, so +16 lands on -16, -17 on +15, and the rest of a word is dropped
    writes = [(0x0010, -16), (0xFFEF, 15), (0xA5A9, 9), (0x5A56, -10)]
    readings = await write_duty(lane, writes)
    record("duty_upper_bits", lane, dict(result, duty=[(written, reading) for (written, _), reading in zip(writes, readings)]))


@cocotb.test()
async def reset_outputs_known(dut):
    lane = Lane(dut, case_params("lane_tt_long.json"))
    await lane.start()
    await ClockCycles(dut.clk_rx_i, RESET_CYCLES)
    unknown = set()

    # every register's reset value, read while reset is held
    values = {}
    for address in range(ADDRESSES):
        values[address] = await lane.read(address)
        if values[address] != RESET_VALUES.get(address, 0):
            lane.miss(f"register {address} reads {values[address]} in reset, {RESET_VALUES.get(address, 0)} expected")

    # during reset, then after it for a while with the loops running
    for name in OUTPUTS:
        if not getattr(dut, name).value.is_resolvable:
            unknown.add(name)
    dut.rst_tx_ni.value = 1
    dut.rst_rx_ni.value = 1
    lane.released = True
    for _ in range(RESET_WATCH_CYCLES):
        await RisingEdge(dut.clk_rx_i)
        await Timer(1, unit="ns")
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
    for name in sorted(unknown):
        lane.miss(f"{name} unknown after reset")
    record("reset_outputs_known", lane, {"registers": values}, unknown_outputs=len(unknown))


# one training on given link parameters, for the lane bench

@cocotb.test(skip=os.environ.get("LULL_TRAIN_PARAMS") is None)
async def train(dut):
    params = link.read_params(os.environ["LULL_TRAIN_PARAMS"])
    await training_case(dut, "train", params, mission=False)
