import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from bench import CLOCK_NS, RX_STOPPED, STATUS, TRAINED, Lane, case_params, record

# the watchdog's limit in transmit cycles, and the cycles that its toggle, synchroniser and
# edge detector add before the count starts
WATCHDOG_LIMIT = 16
WATCHDOG_LAG = 8
WATCHDOG_CLEAR = 8

RELEASE_EDGES = 2
LAUNCH_CYCLES = 200

TX_BLOCKS = ("u_tx.rst_ni", "u_tx.u_sync.rst_ni", "u_watchdog.rst_tx_ni", "u_watchdog.u_sync.rst_ni")
RX_BLOCKS = ("u_rx_word.rst_ni", "u_check.rst_ni", "u_control.rst_ni", "u_trim_even.rst_ni", "u_trim_odd.rst_ni",
             "u_shift_even.rst_ni", "u_shift_odd.rst_ni", "u_sweep.rst_ni", "u_delay_walk.rst_ni", "u_align.rst_ni",
             "u_watchdog.rst_rx_ni")


class FlowLane(Lane):
    """Lane whose signals inside lane_logic are read by their paths."""

    def handle(self, path):
        handle = self.dut
        try:
            for name in path.split("."):
                handle = getattr(handle, name)
        except AttributeError:
            self.miss(f"no signal {path}")
            return None
        return handle

    def level(self, path):
        handle = self.handle(path)
        if handle is None:
            return None
        if not handle.value.is_resolvable:
            self.miss(f"{path} unknown")
            return None
        return int(handle.value)

    def status_now(self):
        """The status register as read at this instant, with whatever clocks are running."""
        return self.value("reg_rdata_o", None)


# half-period launch

@cocotb.test()
async def tx_half_period_launch(dut):
    # d0..d3 may change only on the rising edge and d4..d7 only on the falling edge
    lane = FlowLane(dut, case_params("align_short.json"))
    await lane.bring_up()
    result = await lane.train()
    period = CLOCK_NS * 1000
    await RisingEdge(dut.clk_tx_i)
    origin = get_sim_time("ps")
    previous = lane.value("tx_d_o")
    changes = {"low": 0, "high": 0}
    late = []
    end = origin + LAUNCH_CYCLES * period
    while get_sim_time("ps") < end:
        await First(ValueChange(dut.tx_d_o), Timer(end - get_sim_time("ps"), unit="ps"))
        await ReadOnly()
        now = get_sim_time("ps")
        phase = (now - origin) % period
        current = lane.value("tx_d_o")
        changed = previous ^ current
        previous = current
        if changed & 0x0F:
            changes["low"] += 1
            if phase != 0:
                late.append(f"d0..d3 at {phase} ps")
        if changed & 0xF0:
            changes["high"] += 1
            if phase != period // 2:
                late.append(f"d4..d7 at {phase} ps")
    for text in late[:4]:
        lane.miss(f"{text} after the rising edge")
    if min(changes.values()) < LAUNCH_CYCLES // 4:
        lane.miss(f"too few changes of tx_d_o to judge its edges: {changes}")
    record("tx_half_period_launch", lane, result, changes=changes)


# reset synchronisers

async def rise_time(handle):
    await RisingEdge(handle)
    return get_sim_time("ps")


async def release(lane, domain, clock, raw, sync, blocks, other):
    """Releases one domain's reset between edges and counts its clock's edges until the blocks see it."""
    dut = lane.dut
    await RisingEdge(clock)
    await Timer(1, unit="ns")
    rise = cocotb.start_soon(rise_time(lane.handle(sync)))
    getattr(dut, raw).value = 1
    await ReadOnly()
    if lane.level(sync) != 0:
        lane.miss(f"{domain} reset released at once, without its clock")
    early = [path for path in blocks if lane.level(path) != 0]
    if early:
        lane.miss(f"{domain} blocks out of reset before its synchroniser: {early}")

    # the release must land on the second edge of the domain's own clock, not between them
    edge_times = []
    for _ in range(2 * RELEASE_EDGES + 1):
        await RisingEdge(clock)
        edge_times.append(get_sim_time("ps"))
        await ReadOnly()
        if lane.level(other) != 0:
            lane.miss(f"the other domain's reset {other} released with {domain}")
        if rise.done():
            break
    edges = None
    if rise.done() and rise.result() in edge_times:
        edges = edge_times.index(rise.result()) + 1
    else:
        rise.cancel()
    if edges != RELEASE_EDGES:
        lane.miss(f"{domain} reset not released on edge {RELEASE_EDGES} of its clock (edge {edges})")
    held = [path for path in blocks if lane.level(path) != 1]
    if held:
        lane.miss(f"{domain} blocks still in reset after its release: {held}")

    # assert between edges
    await Timer(1, unit="ns")
    getattr(dut, raw).value = 0
    asserted = get_sim_time("ps")
    await ReadOnly()
    if get_sim_time("ps") != asserted or lane.level(sync) != 0:
        lane.miss(f"{domain} reset not asserted at once")
    free = [path for path in blocks if lane.level(path) != 0]
    if free:
        lane.miss(f"{domain} blocks not reset at once: {free}")
    return edges


@cocotb.test()
async def reset_synchronisers(dut):
    lane = FlowLane(dut, case_params("lane_tt_short.json"))
    await lane.start()
    await ClockCycles(dut.clk_rx_i, 4)
    for path in ("u_reset_tx.rst_no", "u_reset_rx.rst_no") + TX_BLOCKS + RX_BLOCKS:
        if lane.level(path) != 0:
            lane.miss(f"{path} not held in reset")
    tx_edges = await release(lane, "transmit", dut.clk_tx_i, "rst_tx_ni", "u_reset_tx.rst_no", TX_BLOCKS,
                             "u_reset_rx.rst_no")
    await Timer(1, unit="ns")
    rx_edges = await release(lane, "receive", dut.clk_rx_i, "rst_rx_ni", "u_reset_rx.rst_no", RX_BLOCKS,
                             "u_reset_tx.rst_no")
    record("reset_synchronisers", lane, {}, tx_edges=tx_edges, rx_edges=rx_edges)


# receive clock watchdog

async def tx_cycles_until(lane, wanted, limit):
    """Transmit cycles until the stopped bit reads wanted, or None past limit."""
    for cycle in range(1, limit + 1):
        await RisingEdge(lane.dut.clk_tx_i)
        await Timer(1, unit="ns")
        status = lane.status_now()
        if status is not None and bool(status & RX_STOPPED) == wanted:
            return cycle
    return None


@cocotb.test()
async def rx_clock_stopped(dut):
    lane = FlowLane(dut, case_params("lane_tt_short.json"))
    await lane.bring_up()
    result = await lane.train()
    status = await lane.read(STATUS)
    if status is None or status & RX_STOPPED:
        lane.miss(f"receive clock flagged as stopped while it runs (status {status})")

    # stop it low, with the status register addressed
    dut.reg_addr_i.value = STATUS
    await FallingEdge(dut.clk_rx_i)
    lane.clock_rx.stop()
    stopped = await tx_cycles_until(lane, True, WATCHDOG_LIMIT + WATCHDOG_LAG + 16)
    if stopped is None or not WATCHDOG_LIMIT <= stopped <= WATCHDOG_LIMIT + WATCHDOG_LAG:
        lane.miss(f"stopped bit set {stopped} transmit cycles after the receive clock stopped, "
                  f"{WATCHDOG_LIMIT} to {WATCHDOG_LIMIT + WATCHDOG_LAG} expected")
    await Timer(200, unit="ns")
    status = lane.status_now()
    if status is None or not status & RX_STOPPED:
        lane.miss(f"stopped bit not held while the receive clock is stopped (status {status})")
    elif not status & TRAINED:
        lane.miss(f"trained lost while the receive clock is stopped (status {status:#06x})")

    # start again in its old phase
    await RisingEdge(dut.clk_tx_i)
    await Timer(1300, unit="ps")
    lane.clock_rx.start()
    cleared = await tx_cycles_until(lane, False, 4 * WATCHDOG_CLEAR)
    if cleared is None or cleared > WATCHDOG_CLEAR:
        lane.miss(f"stopped bit cleared {cleared} transmit cycles after the receive clock returned, "
                  f"{WATCHDOG_CLEAR} at most")
    if not lane.misses:
        await lane.mission()
    record("rx_clock_stopped", lane, result, stopped_cycles=stopped, cleared_cycles=cleared)
