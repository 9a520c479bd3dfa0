"""Transistor lane bench: PRBS7 over one route at one corner, through the blocks of $SIGNOFF_NETLIST."""

import argparse
import dataclasses
import json
import resource
import subprocess
import sys

import numpy as np

from . import blocks, measure, model, prbs, pulse, waveform
from .deck import (CONTROL_OHM, D_AFTER_CK250, EDGE, POWER_UP, ROOT, ROUTES, SOURCE_OHM, TRAN, UI, WORD, Corner, LaneError, Route,
                   includes, includes_models, mos_devices, nrz, print_figures, pwl, ramp, run_ngspice, static_sources,
                   steady_word_phase, word_clock_phase)

PRBS7_PERIOD = 127

# at the slow corner ck starts 14 ns after power-up and is within 1 ps of its phase at 22 ns,
# and every run is judged from then on
CLOCK_SETTLE = 22e-9
SETTLE = CLOCK_SETTLE
SETTLED_WITHIN = 5e-12
COMPARED_BITS = 254

# serializer, line, receiver and demultiplexer took 15 bits at typical, and the capture a word more
LATENCY_ALLOWANCE = 4 * WORD

# q0..q7 stood still from 1.0 ns before to 2.6 ns after each rising edge of ck250 in the lane runs at every corner
Q_AFTER_CK250 = 0.6e-9
ENERGY_PERIODS = 2

# codes a fraction of a UI apart at every corner
STEP_CODES = 24

# the slicer's own clock buffer, from the clock pin to the tail switch
SLICER_APERTURE = 40e-12

# a code change reaches the logic's input after the retimer's 2 ns and up to two words in rx_demux and the capture register
RECEIVE_LATENCY = 12e-9

# both ways, so the 121 latencies stay within one PRBS7 period
ALIGN_SEARCH = 60
WORD_TOLERANCE = 50e-12


SUPPLIES = ("vdd_data", "vdd_clock", "vdd_clock_rx", "vdd_delay", "vdd_logic")


def supplies(corner):
    return [f"v{name} {name} 0 {ramp(corner.vdd)}" for name in SUPPLIES]


def trim_bits(code):
    """t0..t5 of a signed trim: t5 = 1 raises the threshold, t4..t0 the magnitude."""
    if not -31 <= code <= 31:
        raise LaneError(f"trim code {code} is outside -31..31")
    magnitude = abs(code)
    return [(magnitude >> k) & 1 for k in range(5)] + [int(code > 0)]


def delay_lines(code):
    """row0..row6 and fine0..fine14 of delay_line for a code: row h while code[6:4] > h, fine l while code[3:0] > l."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise LaneError(f"delay code {code!r} is outside 0..127")
    rows = [int((code >> 4) > h) for h in range(7)]
    fines = [int((code & 15) > l) for l in range(15)]
    return rows, fines


# slicer threshold and trim step at the corner

def slicer_offset(corner):
    """Input threshold of a slicer at trim code 0 and its trim step, both in mV, without mismatch.

    The threshold is bisected at codes 0, +16 and -16 on the second decision of a short run,
    with the slicer's clock through 50 ohm and rx_retimer on q and qb.
    """
    vdd = corner.vdd
    lines = ["slicer threshold for the lane", *includes_models(corner),
             f"vvdd vdd 0 {vdd}",
             f"vck ck_src 0 pulse(0 {vdd} 0.45n {EDGE} {EDGE} {UI - EDGE} {2 * UI})", f"rck ck_src ck {SOURCE_OHM}",
             f"vckb ckb_src 0 pulse({vdd} 0 0.45n {EDGE} {EDGE} {UI - EDGE} {2 * UI})", f"rckb ckb_src ckb {SOURCE_OHM}",
             f"vin in_src 0 dc 0", f"rin in_src in {SOURCE_OHM}", "xpad in vdd 0 pad_esd",
             *[f"vt{k} t{k}_src 0 dc 0" for k in range(6)], *[f"rt{k} t{k}_src t{k} {CONTROL_OHM}" for k in range(6)],
             "xslicer in 0 ck t0 t1 t2 t3 t4 t5 q qb vdd 0 slicer",
             "xretimer q qb 0 vdd ck ckb re ro vdd 0 rx_retimer",
             "xcw_q q 0 cparasitic c=5f", "xcw_qb qb 0 cparasitic c=5f",
             ".control", "set num_threads=1", "let thr = vector(3)"]
    for index, (sign, magnitude) in enumerate(((0, 0), (1, 16), (0, 16))):
        lines += [f"alter vt{k} dc = {vdd if (magnitude >> k) & 1 else 0}" for k in range(5)]
        lines += [f"alter vt5 dc = {vdd * sign}", "let lo = -0.2", "let hi = 0.2",
                  "repeat 12", "let mid = (lo + hi)/2", "alter vin dc = $&mid", "tran 5p 2.4n",
                  "let last = length(time) - 1", "let qend = v(q)[last] - v(qb)[last]", "set qsign = $&qend", "destroy all",
                  "if $qsign > 0", "let hi = mid", "else", "let lo = mid", "end", "end",
                  f"let thr[{index}] = 500*(lo + hi)"]
    lines += ["let offset = thr[0]", "let plus = thr[1] - thr[0]", "let minus = thr[2] - thr[0]",
              'echo "threshold_mv = $&offset"', 'echo "trim_plus16_mv = $&plus"', 'echo "trim_minus16_mv = $&minus"',
              ".endc", ".end"]
    text = run_ngspice("\n".join(lines), corner.folder, "slicer_offset")
    values = waveform.parse_measures(text, ["threshold_mv", "trim_plus16_mv", "trim_minus16_mv"])
    threshold = values["threshold_mv"]
    if abs(threshold) > 190:
        raise LaneError(f"the slicer's threshold search ended at {threshold:.1f} mV, the end of its range")
    step = (values["trim_plus16_mv"] - values["trim_minus16_mv"]) / 32
    if not step > 0:
        raise LaneError(f"slicer trim step {step:.3f} mV is not positive, so t5 does not raise the threshold")
    return threshold, step


# clock path with the lane's own loads

@dataclasses.dataclass(frozen=True)
class ClockPath:
    pad_delay: float
    launch_phase: float
    step: float
    duty_error: float
    word_phase: float


def clock_path(corner, route):
    """Clock path at delay codes 0 and STEP_CODES, in one run of the transmitter and the receiver.

    Returns the delay from a rising clock crossing at the receiver pad to the rising edge of ck
    at code 0 (modulo one clock period), the even slicer's decision at code 0 after the launch
    edge of a data bit (a rising edge of ph2, modulo one UI), the step per code, the larger
    difference at the two codes between ck's high time and half its period, and the phase of
    tx_clkgen's ck250 against the bench clock, as word_clock_phase gives it.
    """
    vdd, swing = corner.vdd, corner.vswing
    switch = CLOCK_SETTLE + 4e-9
    stop = switch + 6e-9
    rows0, fines0 = delay_lines(0)
    rows1, fines1 = delay_lines(STEP_CODES)

    def stepped(prefix, before, after):
        lines = []
        for k, (low, high) in enumerate(zip(before, after)):
            points = [(0.0, 0.0), (POWER_UP, vdd * low), (switch, vdd * low), (switch + EDGE, vdd * high)]
            lines += [f"v{prefix}{k} {prefix}{k}_src 0 {pwl(points)}", f"r{prefix}{k} {prefix}{k}_src {prefix}{k} {CONTROL_OHM}"]
        return lines

    lines = [f"clock path for the lane, {route.name} route, corner {corner.name}", *includes(corner, route), *supplies(corner),
             f"vvswing_data vswing_data 0 {ramp(swing)}", f"vvswing_clock vswing_clock 0 {ramp(swing)}",
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})", f"rck ck_src ck2g {SOURCE_OHM}",
             *[f"rd{k} d{k} 0 {SOURCE_OHM}" for k in range(8)],
             *static_sources("en", [1], vdd), *static_sources("route", [int(route.terminated)], vdd),
             *static_sources("te", trim_bits(0), vdd), *static_sources("to", trim_bits(0), vdd),
             *stepped("row", rows0, rows1), *stepped("fine", fines0, fines1),
             f"vdata data_src 0 {ramp(swing / 2)}", f"rdata data_src pad_rx_data {SOURCE_OHM}",
             "xtx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en0 pad_tx_data pad_tx_clock ck250_tx vswing_data vswing_clock vdd_data vdd_clock vdd_logic lane_tx",
             f"xclock pad_tx_clock pad_rx_clock {route.clock_channel}",
             "xrx pad_rx_data pad_rx_clock route0 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5",
             "+ row0 row1 row2 row3 row4 row5 row6",
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14",
             "+ q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd_data vdd_clock_rx vdd_delay vdd_logic lane_rx",
             TRAN.format(stop=stop), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata clock_path.txt v(pad_rx_clock) v(xrx.ck) v(xtx.ph2) v(ck250_tx)", ".endc", ".end"]
    run_ngspice("\n".join(lines), corner.folder, "clock_path")

    data = waveform.read_wrdata(corner.folder / "clock_path.txt", ["v(pad_rx_clock)", "v(xrx.ck)", "v(xtx.ph2)", "v(ck250_tx)"])
    t = data[next(iter(data))]
    pad = measure.crossings(t, data["v(pad_rx_clock)"], 0.0, "rise")
    ck = measure.crossings(t, data["v(xrx.ck)"], vdd / 2, "rise")
    launch = measure.crossings(t, data["v(xtx.ph2)"], vdd / 2, "rise")

    def delay(edges, reference, start, end, period):
        edges = edges[(edges > start) & (edges < end)]
        reference = reference[reference < end]
        if len(edges) < 3 or len(reference) < 3:
            raise LaneError(f"the clock path gave no steady clock between {start * 1e9:.0f} and {end * 1e9:.0f} ns")
        return float(np.median([(edge - reference[reference < edge][-1]) % period for edge in edges]))

    pad0 = delay(ck, pad, CLOCK_SETTLE, switch, 2 * UI)
    pad1 = delay(ck, pad, switch + 2e-9, stop - 0.1e-9, 2 * UI)
    step = ((pad1 - pad0) % (2 * UI)) / STEP_CODES
    if not step > 0:
        raise LaneError("the delay line's delay does not rise with its code")
    launch_phase = (delay(ck, launch, CLOCK_SETTLE, switch, 2 * UI) + SLICER_APERTURE) % UI
    falls = measure.crossings(t, data["v(xrx.ck)"], vdd / 2, "fall")
    duty = max(abs(delay(falls, ck, CLOCK_SETTLE, switch, 2 * UI) - UI), abs(delay(falls, ck, switch + 2e-9, stop - 0.1e-9, 2 * UI) - UI))
    return ClockPath(pad0, launch_phase, step, duty, steady_word_phase(t, data["v(ck250_tx)"], vdd, stop))


def receiver(corner, route):
    """Slicer threshold and trim step in mV and the clock path, from the receiver's own runs one after the other."""
    threshold, trim_step = slicer_offset(corner)
    return threshold, trim_step, clock_path(corner, route)


# the lane

@dataclasses.dataclass
class Plan:
    route: Route
    corner: Corner
    words: int
    data_start: float
    trim_even: int
    trim_odd: int
    delay: int

    @property
    def stop(self):
        return self.data_start + self.words * WORD

    @property
    def skip(self):
        """Bits sent before the lane has settled."""
        return max(0, int(np.ceil((SETTLE - self.data_start) / UI)))

    def bits(self):
        return prbs.prbs7(self.words * 8)

    def aggressor_bits(self):
        return prbs.prbs9(int(self.stop / UI) + 2)


def words_needed(data_start):
    """Words that leave COMPARED_BITS after settling and the path's latency, and the energy window."""
    skip = max(0, int(np.ceil((SETTLE - data_start) / UI)))
    stop = max(data_start + (skip + COMPARED_BITS) * UI + LATENCY_ALLOWANCE, SETTLE + ENERGY_PERIODS * PRBS7_PERIOD * UI)
    return int(np.ceil((stop - data_start) / WORD))


SAVED = ["v(pad_rx_data)", "v(pad_rx_clock)", "v(ck250_rx)", "v(ck250_tx)", "v(xrx.ck)", *[f"v(q{k})" for k in range(8)],
         *[f"i(v{name})" for name in ("vdd_data", "vswing_data", "vdd_clock", "vswing_clock", "vdd_clock_rx", "vdd_delay")]]


def lane_deck(plan):
    corner, route = plan.corner, plan.route
    vdd, swing = corner.vdd, corner.vswing
    streams = prbs.split_words(plan.bits())
    rows, fines = delay_lines(plan.delay)
    lines = [f"lull-ground lane, {route.name} route, corner {corner.name}", *includes(corner, route), *supplies(corner),
             f"vvswing_data vswing_data 0 {ramp(swing)}", f"vvswing_clock vswing_clock 0 {ramp(swing)}",
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})", f"rck ck_src ck2g {SOURCE_OHM}"]

    # word streams, each word held from mid-word to mid-word of ck250
    for k, stream in enumerate(streams):
        lines += [f"vd{k} d{k}_src 0 {pwl(nrz(stream, plan.data_start, vdd, 0.0, period=WORD))}", f"rd{k} d{k}_src d{k} {SOURCE_OHM}"]

    # static controls from the logic
    lines += static_sources("en", [1], vdd) + static_sources("route", [int(route.terminated)], vdd)
    lines += static_sources("te", trim_bits(plan.trim_even), vdd) + static_sources("to", trim_bits(plan.trim_odd), vdd)
    lines += static_sources("row", rows, vdd) + static_sources("fine", fines, vdd)

    lines += ["xtx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en0 pad_tx_data pad_tx_clock ck250_tx vswing_data vswing_clock vdd_data vdd_clock vdd_logic lane_tx",
              "xrx pad_rx_data pad_rx_clock route0 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5",
              "+ row0 row1 row2 row3 row4 row5 row6",
              "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14",
              "+ q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd_data vdd_clock_rx vdd_delay vdd_logic lane_rx"]

    # neighbouring lane as a bench source with the driver's levels, source resistance and edges
    if route.aggressor:
        lines += [f"xdata pad_tx_data pad_rx_data agg_near agg_far {route.data_channel}",
                  f"vagg agg_src 0 {pwl(nrz(plan.aggressor_bits(), 0.0, swing, -swing))}", f"ragg agg_src agg_near {SOURCE_OHM}",
                  f"vvdd_neighbour vdd_neighbour 0 {ramp(vdd)}", *static_sources("agg_en", [1], vdd),
                  "xneighbour agg_near agg_far agg_en0 vdd_neighbour lane_neighbour"]
    else:
        lines += [f"xdata pad_tx_data pad_rx_data {route.data_channel}"]
    lines += [f"xclock pad_tx_clock pad_rx_clock {route.clock_channel}"]

    lines += [TRAN.format(stop=plan.stop), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.txt " + " ".join(SAVED), ".endc", ".end"]
    return "\n".join(lines), SAVED


@dataclasses.dataclass
class Result:
    eye_height_mv: float
    eye_width_ui: float
    eye_centre_mv: float
    energy: dict
    t_first: float
    settled_bits: int
    errors: int | None = None
    bits: int | None = None
    latency: int | None = None
    clock_settled_ns: float | None = None
    failure: str | None = None
    pad: "PadEye | None" = None


def received_bits(t, data, vdd, edges, offset):
    """q0..q7 sampled after each rising edge of the receive word clock, in serial order."""
    times = edges + offset
    words = [measure.sample(t, data[f"v(q{k})"], times, vdd / 2) for k in range(8)]
    return prbs.join_words(words)


GROUPS = {
    "energy_data_pj": ("vdd_data", "vswing_data"),
    "energy_clock_driver_pj": ("vdd_clock", "vswing_clock"),
    "energy_clock_rx_pj": ("vdd_clock_rx",),
    "energy_delay_line_pj": ("vdd_delay",),
}


@dataclasses.dataclass
class PadEye:
    t: np.ndarray
    pad: np.ndarray
    bits: np.ndarray
    t_first: float
    start: int
    record_t: np.ndarray


def pad_eye(plan, t, pad):
    """Bits that reached the receiver pad after settling, and where bit 0 arrived."""
    sent = plan.bits()
    arrived = sent[:len(sent) - 24]
    t_first = measure.find_t_first(t, pad, arrived, UI, plan.data_start + WORD, WORD)
    start = plan.skip
    window = (t >= t_first + (start - 1) * UI) & (t <= t_first + (len(arrived) + 1) * UI)
    return PadEye(t[window], pad[window], arrived, t_first, start, t)


def clock_settled(t, ck, vdd, period, tolerance=SETTLED_WITHIN):
    """Time from which every rising edge of ck stays within tolerance of its final phase."""
    edges = measure.crossings(t, ck, vdd / 2, "rise")
    if len(edges) < 12:
        raise LaneError("ck has too few edges to judge its settling")
    phase = edges % period
    final = np.median(phase[-8:])
    miss = np.abs((phase - final + period / 2) % period - period / 2)
    late = np.flatnonzero(miss > tolerance)
    return float(edges[0] if len(late) == 0 else edges[min(late[-1] + 1, len(edges) - 1)])


def analyse(plan, path, word_phase):
    corner = plan.corner
    data = waveform.read_wrdata(path, SAVED)
    t = data[next(iter(data))]
    vdd, sent = corner.vdd, plan.bits()

    # eye at the receiver pad over the settled bits
    eye = pad_eye(plan, t, data["v(pad_rx_data)"])
    opened = measure.eye(eye.t, eye.pad, eye.bits[eye.start:], eye.t_first + eye.start * UI, UI)

    # energy over whole PRBS periods after settling, two in a full run
    periods = min(ENERGY_PERIODS, int((t[-1] - SETTLE) // (PRBS7_PERIOD * UI)))
    levels = {"vdd_data": vdd, "vdd_clock": vdd, "vdd_clock_rx": vdd, "vdd_delay": vdd,
              "vswing_data": corner.vswing, "vswing_clock": corner.vswing}
    energy = {}
    for figure, sources in GROUPS.items():
        if periods > 0:
            energy[figure] = sum(measure.energy_per_bit(t, levels[name], data[f"i(v{name})"], SETTLE, SETTLE + periods * PRBS7_PERIOD * UI, UI)
                                 for name in sources) * 1e12
    result = Result(opened.height * 1e3, opened.width, opened.centre * 1e3, energy, eye.t_first, plan.skip, pad=eye)
    if periods == 0:
        result.failure = "the run is shorter than one PRBS7 period after settling, so it has no energy window"

    try:
        settled = clock_settled(t, data["v(xrx.ck)"], vdd, 2 * UI)
        result.clock_settled_ns = settled * 1e9
        if settled > SETTLE:
            raise LaneError(f"ck moved by more than {SETTLED_WITHIN * 1e12:.0f} ps until {settled * 1e9:.1f} ns, after the settling time")

        # transmit word clock where the sources expect it, leaving out tx_clkgen's edges at power-up
        tx_edges = measure.crossings(t, data["v(ck250_tx)"], vdd / 2, "rise")
        tx_edges = tx_edges[tx_edges > plan.data_start]
        drift = (tx_edges - word_phase + WORD / 2) % WORD - WORD / 2
        if len(tx_edges) == 0 or np.max(np.abs(drift)) > 150e-12:
            raise LaneError("ck250 of the transmitter started in another phase than in its own run, so the word sources are mistimed")

        # bits on the receive word clock's own edges, numbered in words from the first data word
        first = plan.data_start + plan.skip * UI
        rx_edges = measure.regular_edges(t, data["v(ck250_rx)"], vdd / 2, WORD, WORD_TOLERANCE, first)
        rx_edges = rx_edges[rx_edges + Q_AFTER_CK250 < t[-1]]
        received = received_bits(t, data, vdd, rx_edges, Q_AFTER_CK250)
        shift = measure.align_bits(sent[plan.skip:], received, ALIGN_SEARCH)
        result.errors, result.bits = measure.compare_bits(sent[plan.skip:], received, shift)
        result.latency = 8 * int(np.floor((rx_edges[0] - plan.data_start) / WORD)) + shift - plan.skip
    except (LaneError, measure.MeasureError) as error:
        result.failure = "; ".join(filter(None, (result.failure, str(error))))
    return result


# model against transistors

def model_eye(plan, eye, shape):
    """Eye of the model's superposition on the run's own bits, measured as the transistor pad eye is.

    The aggressor's bits are launched at the run's own times. The victim's first bit is placed
    where the run's pad waveform puts it, found by correlating the model's waveform with the bits.
    """
    bits = plan.bits()
    aggressor = plan.aggressor_bits() if plan.route.aggressor else None
    base = np.arange(-4 * UI, (len(bits) + 4) * UI, 1e-12)
    alone = model.superpose(base, shape, bits, 0.0)
    peak = float(np.argmax(shape.victim)) * shape.step
    start = eye.t_first - measure.find_t_first(base, alone, eye.bits, UI, peak - UI / 2, UI)

    # the aggressor moves the correlation's peak a little, so the victim is placed again with it
    wave = model.superpose(eye.record_t, shape, bits, start, aggressor, 0.0)
    start += eye.t_first - measure.find_t_first(eye.record_t, wave, eye.bits, UI, eye.t_first, UI / 4)
    wave = model.superpose(eye.t, shape, bits, start, aggressor, 0.0)
    return measure.eye(eye.t, wave, eye.bits[eye.start:], eye.t_first + eye.start * UI, UI)


def error_pct(modelled, transistor):
    if not transistor > 0:
        raise LaneError(f"the transistor eye is closed ({transistor:.4g}), so the model cannot be compared with it")
    return 100 * abs(modelled - transistor) / transistor


# codes and figures

# the narrowest run accepted at +-h, held in a 4-bit register
WINDOW_CODES = (1, 15)


def window_codes(step, assumptions=model.Assumptions()):
    """Delay codes that span the total jitter at the target error rate, rounded up."""
    if not step > 0:
        raise LaneError(f"delay step {step!r} s is not positive")
    codes = int(np.ceil(model.total_jitter_ui(assumptions, UI) * UI / step - 1e-9))
    if not WINDOW_CODES[0] <= codes <= WINDOW_CODES[1]:
        raise LaneError(f"the jitter window of {codes} codes of {step * 1e12:.2f} ps is outside the window register's "
                        f"{WINDOW_CODES[0]}..{WINDOW_CODES[1]}")
    return codes


@dataclasses.dataclass(frozen=True)
class Training:
    trim_even: int
    trim_odd: int
    delay: int
    margin: int
    window: int
    narrow_eye: int
    saturated: int


TRAINED = ["trim_even", "trim_odd", "dly", "margin", "window", "trim_timeout_even", "trim_timeout_odd", "sweep_timeout",
           "aligned", "trained", "narrow_eye", "saturated"]


def training_result(text, window):
    """Codes and status that the train command printed, checked against the window it was given."""
    values = waveform.parse_measures(text, TRAINED)
    for name, value in values.items():
        if value != int(value):
            raise LaneError(f"training printed {name} = {value}, not a whole number")
    if values["trained"] != 1:
        raise LaneError("the logic did not finish training; see train.log")
    if values["window"] != window:
        raise LaneError(f"training ran with a window of {values['window']:.0f} codes, not the {window} given")
    if not (0 <= values["dly"] <= 127 and 0 <= values["margin"] <= 31):
        raise LaneError(f"training ended at delay code {values['dly']:.0f} with a margin of {values['margin']:.0f} steps")
    return Training(int(values["trim_even"]), int(values["trim_odd"]), int(values["dly"]), int(values["margin"]),
                    int(values["window"]), int(values["narrow_eye"]), int(values["saturated"]))


def trained_codes(corner, route, shape, threshold, trim_step, path):
    """Codes and margin that the logic trains in Icarus on the model of this corner's blocks."""
    pulse_file = corner.folder / f"pulse_{route.name}.txt"
    pulse.write(pulse_file, shape)
    window = window_codes(path.step)
    params = {"pulse": pulse_file.name, "route": route.name, "tx_enabled": True,
              "offset_even_mv": -threshold, "offset_odd_mv": -threshold, "trim_step_mv": trim_step,
              "phase0_s": path.launch_phase, "step_s": path.step, "latency_s": RECEIVE_LATENCY, "window": window}
    params_file = corner.folder / "train.json"
    params_file.write_text(json.dumps(params, indent=1) + "\n")
    done = subprocess.run([sys.executable, "-m", "lullground.train", str(params_file), "--build", str(corner.folder / "train")],
                          cwd=ROOT, capture_output=True, text=True)
    (corner.folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or [""])[-1]
        raise LaneError(f"training failed (exit {done.returncode}): {last}; see train.log")
    return training_result(done.stdout, window)


def trained_figures(shape, training, path, slicer):
    """Model opening at the trained delay code, whose phase is the clock path's at code 0 plus a step a code."""
    opening = model.opening_at(shape, path.launch_phase + training.delay * path.step, model.Assumptions(), slicer)
    return {"opening_trained_mv": opening.height * 1e3, "opening_trained_ui": opening.margin,
            "trained_phase_ps": opening.phase * 1e12, "margin_steps": training.margin, "window_codes": training.window}


def block_pulse(corner, route, jobs):
    """Victim and aggressor pulses at this corner from the model's own block runs, the slicer's band and the jobs' results.

    jobs run beside the pulse runs, so that no more than two runs share the machine at once.
    """
    shape, _, _, outputs = blocks.pulses(corner, route, {"slicer_resolution": blocks.slicer_deck(corner), **jobs})
    band, _ = blocks.slicer_resolution(outputs["slicer_resolution"])
    return shape, band, {name: outputs[name] for name in jobs}


def model_main(corner):
    route = ROUTES["long"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures, shape, band, done = blocks.model_bench(corner, {"receiver": lambda: receiver(corner, route)})
    threshold, trim_step, path = done["receiver"]
    figures.pop("cpu_s")
    print_figures(figures)

    # the logic trained on this model
    receiver_figures = {"trim_zero_threshold_mv": threshold, "trim_step_mv": trim_step,
                        "clock_launch_phase_ps": path.launch_phase * 1e12, "delay_step_ps": path.step * 1e12}
    print_figures(receiver_figures)
    training = trained_codes(corner, route, shape, threshold, trim_step, path)
    trained = trained_figures(shape, training, path, band)
    print_figures({"opening_trained_mv": trained["opening_trained_mv"], "opening_trained_ui": trained["opening_trained_ui"],
                   "trained_code": training.delay, "trim_even": training.trim_even, "trim_odd": training.trim_odd,
                   "margin_steps": training.margin, "window_codes": training.window, "narrow_eye": training.narrow_eye,
                   "saturated": training.saturated, "trained_phase_ps": trained["trained_phase_ps"],
                   "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route", choices=[*sorted(ROUTES), "model"])
    parser.add_argument("--words", type=int, default=None, help="PRBS7 words of 8 bits (default: enough for the compared bits and the energy window)")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if args.route == "model":
        return model_main(corner)
    route = ROUTES[args.route]

    # The receiver's runs go beside the transmitter's pulse runs, because the slow corner's
    # lane sets the wall time of the whole sign-off run.
    shape, band, done = block_pulse(corner, route, {"receiver": lambda: receiver(corner, route)})
    threshold, trim_step, path = done["receiver"]
    notes = {"slicer_threshold_mv": threshold, "trim_step_mv": trim_step, "clock_pad_to_ck_ps": path.pad_delay * 1e12,
             "clock_launch_phase_ps": path.launch_phase * 1e12, "delay_step_ps": path.step * 1e12,
             "clock_duty_error_ps": path.duty_error * 1e12}
    print_figures(notes)
    training = trained_codes(corner, route, shape, threshold, trim_step, path)
    trim_even, trim_odd, delay = training.trim_even, training.trim_odd, training.delay

    word_phase = path.word_phase
    data_start = word_phase + D_AFTER_CK250
    words = args.words or words_needed(data_start)
    plan = Plan(route, corner, words, data_start, trim_even, trim_odd, delay)

    deck, _ = lane_deck(plan)
    devices = mos_devices(deck, corner.folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, corner.folder, "lane")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    result = analyse(plan, corner.folder / "lane.txt", word_phase)

    # model against transistors on the same bits
    agreement = {}
    if route.aggressor:
        try:
            modelled = model_eye(plan, result.pad, shape)
            agreement = {"model_eye_height_mv": modelled.height * 1e3, "model_eye_width_ui": modelled.width,
                         "height_error_pct": error_pct(modelled.height * 1e3, result.eye_height_mv),
                         "width_error_pct": error_pct(modelled.width, result.eye_width_ui)}
        except (LaneError, measure.MeasureError, ValueError) as error:
            result.failure = "; ".join(filter(None, (result.failure, f"model comparison: {error}")))

    # model opening at the trained code, from this bench's own pulse
    trained = {}
    try:
        trained = trained_figures(shape, training, path, band)
    except model.ModelError as error:
        result.failure = "; ".join(filter(None, (result.failure, f"opening at the trained code: {error}")))

    figures = {"errors": result.errors, "bits": result.bits, "latency_bits": result.latency,
               "eye_height_mv": result.eye_height_mv, "eye_width_ui": result.eye_width_ui, "eye_centre_mv": result.eye_centre_mv,
               **agreement, **result.energy, "trim_even": trim_even, "trim_odd": trim_odd, "delay_code": delay, **trained,
               "pad_bit0_ns": result.t_first * 1e9, "settled_from_bit": result.settled_bits, "clock_settled_ns": result.clock_settled_ns,
               "bits_simulated": words * 8, "mos_devices": devices, "cpu_s_per_bit": cpu / (words * 8),
               "cpu_s_bench": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime}
    print_figures(figures)
    if result.failure:
        raise LaneError(result.failure)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, model.ModelError, pulse.PulseError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
