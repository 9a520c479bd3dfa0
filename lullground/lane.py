"""Transistor lane bench: PRBS7 over one route at one corner, through the blocks of $SIGNOFF_NETLIST."""

import argparse
import dataclasses
import json
import re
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

# Codes of the clock path's fit. The first two lie less than a clock period apart at every corner, so
# their step unwraps by itself, and the last is unwrapped against the line through them.
FIT_CODES = (0, 42, 127)

# An edge already inside the line when the code changes leaves with a mixture of both loads, and the
# line from ckr to ck takes about 4.1 ns at code 127 at slow, so each code is timed from 4.5 ns on.
CODE_SETTLE = 4.5e-9
CODE_SLOT = 8e-9

# the data step of the sampling-delay search, its range against the clock edge and its bisection
SAMPLING_LEVEL = 0.1
SAMPLING_EARLY = -0.3e-9
SAMPLING_LATE = 0.4e-9
SAMPLING_STEPS = 12
SAMPLING_BRACKET = 1e-12

# Each trial's offset, its delay from the clock's crossing to the data crossing less the step's own
# place, scatters by a few tenths of a ps between interpolated crossings, and the slicer's kickback
# moves the data crossing by about 2 ps with the place. The delay takes the offsets of the two trials
# nearest the flip, and a spread above 20 ps means a crossing on a wrong edge.
SAMPLING_SPREAD = 20e-12

# a code change reaches the logic's input after the retimer's 2 ns and up to two words in rx_demux and the capture register
RECEIVE_LATENCY = 12e-9

# both ways, so the 121 latencies stay within one PRBS7 period
ALIGN_SEARCH = 60
WORD_TOLERANCE = 50e-12


SUPPLIES = ("vdd_data", "vdd_clock", "vdd_clock_rx", "vdd_delay", "vdd_logic")


def supplies(corner):
    return [f"v{name} {name} 0 {ramp(corner.vdd)}" for name in SUPPLIES]


# seeded supply noise on the receive clock path, a first-order low-pass of white samples
NOISE_SUPPLIES = ("vdd_clock_rx", "vdd_delay")
NOISE_PEAK_TO_PEAK = 10e-3
NOISE_CORRELATION = 1e-9
NOISE_SAMPLE = 50e-12


def supply_noise(seed, start, stop, peak_to_peak=NOISE_PEAK_TO_PEAK, correlation=NOISE_CORRELATION, sample=NOISE_SAMPLE):
    """Times and values of a seeded noise that starts at 0 at start and spans exactly peak_to_peak up to stop.

    Gaussian samples every sample seconds pass a first-order low-pass whose autocorrelation falls to 1/e
    after correlation seconds.
    """
    if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool) or seed < 0:
        raise LaneError(f"noise seed {seed!r} is not a whole number of at least 0")
    if not 0 <= start < stop:
        raise LaneError(f"noise window {start!r} to {stop!r} s is empty")
    count = int(np.ceil((stop - start) / sample)) + 1
    white = np.random.default_rng(seed).standard_normal(count)
    keep = np.exp(-sample / correlation)
    values = np.empty(count)
    values[0] = 0.0
    for k in range(1, count):
        values[k] = keep * values[k - 1] + np.sqrt(1 - keep * keep) * white[k]
    values *= peak_to_peak / (values.max() - values.min())
    return start + sample * np.arange(count), values


def noisy_supply(name, level, seed, start, stop):
    times, values = supply_noise(seed, start, stop)
    points = [(0.0, 0.0), (POWER_UP, level), *zip(times, level + values)]
    return f"v{name} {name} 0 {pwl(points)}"


def trim_bits(code):
    """t0..t5 of a signed trim: t5 = 1 raises the threshold, t4..t0 the magnitude."""
    if not -31 <= code <= 31:
        raise LaneError(f"trim code {code} is outside -31..31")
    magnitude = abs(code)
    return [(magnitude >> k) & 1 for k in range(5)] + [int(code > 0)]


def delay_lines(code):
    """th0..th126 of delay_line for a code, line k high while the code is above k."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise LaneError(f"delay code {code!r} is outside 0..127")
    return [int(code > k) for k in range(127)]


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


# slicer sampling delay

def slicer_sampling_deck(corner):
    """A data step across the even slicer's clock edge, bisected for the step time at which its decision flips.

    Decisions come on four rising edges of ck, 1 ns apart. The first and third are kicks at a full
    level of the old sign, the second sees a rising step and the fourth a falling one, each placed
    against its own edge and bisected on its own. Every trial prints whether the step was seen, whether
    the kick before it decided right, the crossings of ck at half the supply and of the input at 0 V,
    and the step's place against the nominal edge.
    """
    vdd, level = corner.vdd, SAMPLING_LEVEL
    first = 0.45e-9 + EDGE / 2
    rise_edge, fall_edge = first + 1e-9, first + 3e-9
    stop = fall_edge + 0.95e-9
    lines = ["slicer sampling delay for the lane", *includes_models(corner),
             f"vvdd vdd 0 {vdd}",

             # clocks through 50 ohm into inverters sized as delay_line's outputs, with the lane's spines
             f"vck ck_src 0 pulse({vdd} 0 0.45n {EDGE} {EDGE} {UI - EDGE} {2 * UI})", f"rck ck_src ck_drive {SOURCE_OHM}",
             "xmnck ck ck_drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1", "xmpck ck ck_drive vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1",
             f"vckb ckb_src 0 pulse(0 {vdd} 0.45n {EDGE} {EDGE} {UI - EDGE} {2 * UI})", f"rckb ckb_src ckb_drive {SOURCE_OHM}",
             "xmnckb ckb ckb_drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1", "xmpckb ckb ckb_drive vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1",
             "xcw_ck ck 0 cparasitic c=15f", "xcw_ckb ckb 0 cparasitic c=15f",

             # data through 50 ohm to the pad
             f"vin in_src 0 pwl(0 {-level} 1 {-level})", f"rin in_src in {SOURCE_OHM}", "xpad in vdd 0 pad_esd",
             "xcw_in in 0 cparasitic c=10f",
             *static_sources("t", trim_bits(0), vdd),
             "xslicer in 0 ck t0 t1 t2 t3 t4 t5 q qb vdd 0 slicer",
             "xretimer q qb 0 vdd ck ckb re ro vdd 0 rx_retimer",
             "xcw_q q 0 cparasitic c=5f", "xcw_qb qb 0 cparasitic c=5f",

             ".control", "set num_threads=1",
             f"let rise_early = {SAMPLING_EARLY}", f"let rise_late = {SAMPLING_LATE}",
             f"let fall_early = {SAMPLING_EARLY}", f"let fall_late = {SAMPLING_LATE}",
             f"repeat {SAMPLING_STEPS}",
             "let rise_mid = (rise_early + rise_late)/2", "let fall_mid = (fall_early + fall_late)/2",
             f"let rise_start = {rise_edge - EDGE / 2} + rise_mid", f"let rise_end = rise_start + {EDGE}",
             f"let fall_start = {fall_edge - EDGE / 2} + fall_mid", f"let fall_end = fall_start + {EDGE}",
             f"alter @vin[pwl] = [ 0 {-level} $&rise_start {-level} $&rise_end {level} $&fall_start {level} $&fall_end {-level} ]",

             # a 5 ps step gave the figures of a 2 ps one within 0.15 ps at tt, in a third of the time
             f"tran 5p {stop}"]

    # crossings and decisions of each trial
    for name, edge, direction in (("rise", rise_edge, "rise"), ("fall", fall_edge, "fall")):
        kick, sign = (first, 1) if name == "rise" else (rise_edge + 1e-9, -1)
        lines += ["let tck = -1", "let tin = -1",
                  f"meas tran tck when v(ck)={vdd / 2} rise=1 td={edge - 0.25e-9}",
                  f"meas tran tin when v(in)=0 {direction}=1 td={kick + 0.6e-9}",
                  f"meas tran q_kick find v(q) at={kick + 0.9e-9}", f"meas tran qb_kick find v(qb) at={kick + 0.9e-9}",
                  f"meas tran q_trial find v(q) at={edge + 0.9e-9}", f"meas tran qb_trial find v(qb) at={edge + 0.9e-9}",
                  f"let seen = {sign}*(q_trial - qb_trial) gt 0", f"let kicked = {sign}*(q_kick - qb_kick) lt 0",
                  f'echo "trial {name} $&seen $&kicked $&tck $&tin $&{name}_mid"', f"set {name}_seen = $&seen"]
    lines += ["destroy all",
              "if $rise_seen > 0.5", "let rise_early = rise_mid", "else", "let rise_late = rise_mid", "end",
              "if $fall_seen > 0.5", "let fall_early = fall_mid", "else", "let fall_late = fall_mid", "end",
              "end", ".endc", ".end"]
    return "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class SamplingDelay:
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


TRIAL = re.compile(r"(?m)^trial (\w+) (.*)$")


def sampling_delay(text, steps=SAMPLING_STEPS):
    """Time from the clock's crossing to the data crossing at which the decision flips, for each step direction.

    A seen step came early enough to be sampled. Every seen trial must have its step placed earlier
    than every trial that was not seen, both kinds must be there, and the two nearest must be within
    SAMPLING_BRACKET, so a search whose flip lay outside its range, or that read the wrong sign, fails.
    The flip's place is turned into a delay with the mean measured offset of the last seen and the
    last missed trial. Every offset must lie within SAMPLING_SPREAD of the others, so a crossing taken
    on a wrong edge fails.
    """
    trials = {"rise": [], "fall": []}
    for match in TRIAL.finditer(text):
        name, fields = match[1], match[2].split()
        if name not in trials or len(fields) != 5:
            raise LaneError(f"sampling trial line is garbled: {match[0]!r}")
        try:
            seen, kicked, tck, tin, place = (float(field) for field in fields)
        except ValueError:
            raise LaneError(f"sampling trial line is garbled: {match[0]!r}") from None
        if seen not in (0, 1) or kicked != 1:
            raise LaneError(f"the kick before a {name} trial did not decide the old level, or its decision is not 0 or 1")
        if not (tck > 0 and tin > 0):
            raise LaneError(f"a {name} trial missed the clock's or the data's crossing")
        trials[name].append((bool(seen), place, tin - tck - place))

    delays = {}
    for name, rows in trials.items():
        if len(rows) != steps:
            raise LaneError(f"the sampling search gave {len(rows)} {name} trials, not {steps}")
        early = [(place, offset) for seen, place, offset in rows if seen]
        late = [(place, offset) for seen, place, offset in rows if not seen]
        if not early or not late:
            raise LaneError(f"the {name} step was {'always' if early else 'never'} sampled, so the flip lies outside the search")
        (early_place, early_offset), (late_place, late_offset) = max(early), min(late)
        if early_place >= late_place:
            raise LaneError(f"a {name} step was sampled later against the clock than one that was missed")
        if late_place - early_place > SAMPLING_BRACKET:
            raise LaneError(f"the {name} search ended {1e12 * (late_place - early_place):.2f} ps wide")
        offsets = [offset for _, _, offset in rows]
        if max(offsets) - min(offsets) > SAMPLING_SPREAD:
            raise LaneError(f"the {name} trials' crossings scatter by {1e12 * (max(offsets) - min(offsets)):.2f} ps, so one was taken on a wrong edge")
        delays[name] = (early_place + late_place) / 2 + (early_offset + late_offset) / 2
    return SamplingDelay(delays["rise"], delays["fall"])


def slicer_sampling(corner):
    return sampling_delay(run_ngspice(slicer_sampling_deck(corner), corner.folder, "slicer_sampling"))


# clock path with the lane's own loads

@dataclasses.dataclass(frozen=True)
class ClockPath:
    pad_delay: float
    launch_phase: float
    step: float
    duty_error: float
    word_phase: float
    sampling_delay: float
    fit_residual: float

    def phase(self, code):
        """The model's sampling phase at a delay code, after the launch of the sampled bit and modulo one UI."""
        return (self.launch_phase + code * self.step) % UI


def edge_delay(edges, reference, start, end, period):
    """Median delay from each edge between start and end back to the reference edge before it, modulo period."""
    edges = np.asarray(edges)
    reference = np.asarray(reference)
    edges = edges[(edges > start) & (edges < end)]
    reference = reference[reference < end]
    if len(edges) < 3 or len(reference) < 3 or not np.all(edges > reference[0]):
        raise LaneError(f"no steady clock between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.median([(edge - reference[reference < edge][-1]) % period for edge in edges]))


def unwrap_codes(codes, delays, period):
    """Delays of increasing codes made continuous.

    The first step is taken as the least positive one modulo period. Every later delay is taken within
    half a period of the line through the delays before it, so a step of more than a period unwraps too.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if len(codes) < 2 or len(delays) != len(codes) or np.any(np.diff(codes) <= 0):
        raise LaneError("the clock path's codes must rise, one delay a code")
    unwrapped = [delays[0], delays[0] + (delays[1] - delays[0]) % period]
    for index in range(2, len(codes)):
        slope = (unwrapped[-1] - unwrapped[0]) / (codes[index - 1] - codes[0])
        predicted = unwrapped[0] + slope * (codes[index] - codes[0])
        unwrapped.append(delays[index] + period * np.round((predicted - delays[index]) / period))
    return np.array(unwrapped)


def fit_codes(codes, delays):
    """Least-squares line through the delays of the codes, as (delay at code 0, step per code, worst residual)."""
    slope, intercept = np.polyfit(codes, delays, 1)
    residual = np.asarray(delays) - (intercept + slope * np.asarray(codes))
    return float(intercept), float(slope), float(np.max(np.abs(residual)))


def clock_path(corner, route, sampling_delay):
    """Clock path at the delay codes FIT_CODES, in one run of the transmitter and the receiver.

    Returns the delay from a rising clock crossing at the receiver pad to the rising edge of ck at
    code 0 (modulo one clock period), the even slicer's sampling instant at code 0 after the launch
    edge of a data bit (a rising edge of ph2, plus the slicer's sampling delay, modulo one UI) and the
    step per code, both from a line through every code, the larger difference between ck's high time
    and half its period, the phase of tx_clkgen's ck250 against the bench clock, as word_clock_phase
    gives it, and the largest distance of a code from the line.
    """
    vdd, swing = corner.vdd, corner.vswing
    switches = [CLOCK_SETTLE + 4e-9 + k * CODE_SLOT for k in range(len(FIT_CODES) - 1)]
    stop = switches[-1] + CODE_SLOT
    windows = list(zip([CLOCK_SETTLE] + [time + CODE_SETTLE for time in switches], switches + [stop - 0.1e-9]))
    levels = np.array([delay_lines(code) for code in FIT_CODES])

    code_lines = []
    for k in range(127):
        points = [(0.0, 0.0), (POWER_UP, vdd * levels[0, k])]
        for time, before, after in zip(switches, levels[:-1, k], levels[1:, k]):
            points += [(time, vdd * before), (time + EDGE, vdd * after)]
        code_lines += [f"vth{k} th{k}_src 0 {pwl(points)}", f"rth{k} th{k}_src th{k} {CONTROL_OHM}"]

    lines = [f"clock path for the lane, {route.name} route, corner {corner.name}", *includes(corner, route), *supplies(corner),
             f"vvswing_data vswing_data 0 {ramp(swing)}", f"vvswing_clock vswing_clock 0 {ramp(swing)}",
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})", f"rck ck_src ck2g {SOURCE_OHM}",
             *[f"rd{k} d{k} 0 {SOURCE_OHM}" for k in range(8)],
             *static_sources("en", [1], vdd), *static_sources("route", [int(route.terminated)], vdd),
             *static_sources("te", trim_bits(0), vdd), *static_sources("to", trim_bits(0), vdd), *code_lines,
             f"vdata data_src 0 {ramp(swing / 2)}", f"rdata data_src pad_rx_data {SOURCE_OHM}",
             "xtx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en0 pad_tx_data pad_tx_clock ck250_tx vswing_data vswing_clock vdd_data vdd_clock vdd_logic lane_tx",
             f"xclock pad_tx_clock pad_rx_clock {route.clock_channel}",
             *RECEIVER_INSTANCE, TRAN.format(stop=stop), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata clock_path.txt v(pad_rx_clock) v(xrx.ck) v(xtx.ph2) v(ck250_tx)", ".endc", ".end"]
    run_ngspice("\n".join(lines), corner.folder, "clock_path")

    data = waveform.read_wrdata(corner.folder / "clock_path.txt", ["v(pad_rx_clock)", "v(xrx.ck)", "v(xtx.ph2)", "v(ck250_tx)"])
    t = data[next(iter(data))]
    pad = measure.crossings(t, data["v(pad_rx_clock)"], 0.0, "rise")
    ck = measure.crossings(t, data["v(xrx.ck)"], vdd / 2, "rise")
    falls = measure.crossings(t, data["v(xrx.ck)"], vdd / 2, "fall")
    launch = measure.crossings(t, data["v(xtx.ph2)"], vdd / 2, "rise")

    after_launch = unwrap_codes(FIT_CODES, np.array([edge_delay(ck, launch, start, end, 2 * UI) for start, end in windows]), 2 * UI)
    start, step, residual = fit_codes(FIT_CODES, after_launch)
    if not step > 0:
        raise LaneError("the delay line's delay does not rise with its code")
    pad_delay = edge_delay(ck, pad, *windows[0], 2 * UI)
    duty = max(abs(edge_delay(falls, ck, begin, end, 2 * UI) - UI) for begin, end in windows)
    return ClockPath(pad_delay, (start + sampling_delay) % UI, step, duty, steady_word_phase(t, data["v(ck250_tx)"], vdd, stop),
                     sampling_delay, residual)


RECEIVER_INSTANCE = ["xrx pad_rx_data pad_rx_clock route0 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5",
                     *["+ " + " ".join(f"th{k}" for k in range(first, min(first + 16, 127))) for first in range(0, 127, 16)],
                     "+ q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd_data vdd_clock_rx vdd_delay vdd_logic lane_rx"]


def receiver(corner, route):
    """Slicer threshold and trim step in mV, and the clock path with the slicer's measured sampling delay."""
    threshold, trim_step = slicer_offset(corner)
    delays = slicer_sampling(corner)
    return threshold, trim_step, clock_path(corner, route, delays.mean)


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
    noise_seed: int | None = None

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


SAVED = ["v(pad_rx_data)", "v(pad_rx_clock)", "v(ck250_rx)", "v(ck250_tx)", "v(xrx.ck)", "v(xtx.ph2)", *[f"v(q{k})" for k in range(8)],
         *[f"i(v{name})" for name in ("vdd_data", "vswing_data", "vdd_clock", "vswing_clock", "vdd_clock_rx", "vdd_delay")]]


def lane_deck(plan):
    corner, route = plan.corner, plan.route
    vdd, swing = corner.vdd, corner.vswing
    streams = prbs.split_words(plan.bits())
    rails = supplies(corner)
    if plan.noise_seed is not None:
        # each noisy rail takes a seed of its own, so the rails are not correlated
        rails = [noisy_supply(name, vdd, plan.noise_seed + k, SETTLE, plan.stop) if name in NOISE_SUPPLIES else line
                 for k, (name, line) in enumerate(zip(SUPPLIES, rails))]
    lines = [f"lull-ground lane, {route.name} route, corner {corner.name}", *includes(corner, route), *rails,
             f"vvswing_data vswing_data 0 {ramp(swing)}", f"vvswing_clock vswing_clock 0 {ramp(swing)}",
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})", f"rck ck_src ck2g {SOURCE_OHM}"]

    # word streams, each word held from mid-word to mid-word of ck250
    for k, stream in enumerate(streams):
        lines += [f"vd{k} d{k}_src 0 {pwl(nrz(stream, plan.data_start, vdd, 0.0, period=WORD))}", f"rd{k} d{k}_src d{k} {SOURCE_OHM}"]

    # static controls from the logic
    lines += static_sources("en", [1], vdd) + static_sources("route", [int(route.terminated)], vdd)
    lines += static_sources("te", trim_bits(plan.trim_even), vdd) + static_sources("to", trim_bits(plan.trim_odd), vdd)
    lines += static_sources("th", delay_lines(plan.delay), vdd)

    lines += ["xtx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en0 pad_tx_data pad_tx_clock ck250_tx vswing_data vswing_clock vdd_data vdd_clock vdd_logic lane_tx",
              *RECEIVER_INSTANCE]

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
    sampling_phase_ps: float | None = None
    phase_error_ps: float | None = None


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


def sampling_phase(t, ck, launch, vdd, sampling_delay, start):
    """The even slicer's sampling instant after the launch of the bit it samples, modulo one UI.

    ck's rising crossings of half the supply after start, each against the rising crossing of ph2 before
    it, plus the slicer's own sampling delay.
    """
    rises = measure.crossings(t, ck, vdd / 2, "rise")
    launches = measure.crossings(t, launch, vdd / 2, "rise")
    return (edge_delay(rises, launches, start, t[-1], 2 * UI) + sampling_delay) % UI


def phase_error(measured, modelled):
    """measured less modelled, wrapped to within half a UI."""
    return (measured - modelled + UI / 2) % UI - UI / 2


def analyse(plan, path, word_phase, clock):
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

    # sampling instant at the trained code against the model's map
    try:
        measured = sampling_phase(t, data["v(xrx.ck)"], data["v(xtx.ph2)"], vdd, clock.sampling_delay, SETTLE)
        result.sampling_phase_ps = measured * 1e12
        result.phase_error_ps = phase_error(measured, clock.phase(plan.delay)) * 1e12
    except (LaneError, measure.MeasureError) as error:
        result.failure = "; ".join(filter(None, (result.failure, f"sampling phase: {error}")))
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


def continued_pulse(samples, count, record_ui):
    """A pulse record continued to record_ui UI with the geometric decay of its last model.TAIL_UI.

    The decay is model.tail_fit's, pooled over the phases as the budget's tail's remainder takes it, and
    every phase of the last whole UI is carried on with it. A record at least record_ui long is returned
    as it is.
    """
    samples = np.asarray(samples, dtype=float)
    whole = len(samples) // count
    if whole >= record_ui:
        return samples
    try:
        whole, _, ratio = model.tail_fit(samples, count)
    except model.ModelError as error:
        raise LaneError(str(error)) from error
    last = samples[(whole - 1) * count:whole * count]
    tail = last[None, :] * (ratio ** (1 / (model.TAIL_UI // 2))) ** np.arange(1, record_ui - whole + 2)[:, None]
    return np.concatenate((samples[:whole * count], tail.ravel()))[:record_ui * count + 1]


# the lone one of the model bench's pulse runs is serial bit 16
LONE_BIT = 8 * blocks.SETTLE_WORDS + blocks.LONE_STREAM


def model_pad_eye(plan, shape, launch):
    """The model's PRBS7 eye at the receiver pad, without jitter or noise, on the lane's own bits and aggressor.

    The victim's bits are launched from the pulse run's own launch of its lone one, and the aggressor's
    at the lane bench's times, and the eye is measured as the lane bench measures the transistor pad.
    """
    count = model.samples_per_ui(shape.step, shape.ui)
    record = max(model.MIN_RECORD_UI + 1, len(shape.victim) // count)
    victim = continued_pulse(shape.victim, count, record)
    aggressor = None if shape.aggressor is None else continued_pulse(shape.aggressor, count, record)
    shape = dataclasses.replace(shape, victim=victim, aggressor=aggressor)
    t = np.arange(0.0, plan.stop, 1e-12)
    wave = model.superpose(t, shape, plan.bits(), launch - LONE_BIT * UI, plan.aggressor_bits() if plan.route.aggressor else None, 0.0)
    eye = pad_eye(plan, t, wave)
    return measure.eye(eye.t, eye.pad, eye.bits[eye.start:], eye.t_first + eye.start * UI, UI)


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
    opening = model.opening_at(shape, path.phase(training.delay), model.Assumptions(), slicer)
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

    # the model's estimate of the pad eye that the lane bench measures on transistors
    data_start = path.word_phase + D_AFTER_CK250
    plan = Plan(route, corner, words_needed(data_start), data_start, 0, 0, 0)
    eye = model_pad_eye(plan, shape, figures["launch_ns"] * 1e-9)
    print_figures({"pad_eye_mv": eye.height * 1e3, "pad_eye_ui": eye.width})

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
    parser.add_argument("--supply-noise", type=int, default=None, metavar="SEED",
                        help="seeded noise of 10 mV peak to peak and 1 ns correlation on the receive clock path's two input supplies from the settling time on")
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
             "delay_fit_residual_ps": path.fit_residual * 1e12, "slicer_sampling_delay_ps": path.sampling_delay * 1e12,
             "clock_duty_error_ps": path.duty_error * 1e12}
    print_figures(notes)
    training = trained_codes(corner, route, shape, threshold, trim_step, path)
    trim_even, trim_odd, delay = training.trim_even, training.trim_odd, training.delay

    word_phase = path.word_phase
    data_start = word_phase + D_AFTER_CK250
    words = args.words or words_needed(data_start)
    plan = Plan(route, corner, words, data_start, trim_even, trim_odd, delay, args.supply_noise)
    if args.supply_noise is not None:
        print_figures({"noise_seed": args.supply_noise, "noise_peak_to_peak_mv": NOISE_PEAK_TO_PEAK * 1e3,
                       "noise_corner_mhz": 1e-6 / (2 * np.pi * NOISE_CORRELATION)})

    deck, _ = lane_deck(plan)
    devices = mos_devices(deck, corner.folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, corner.folder, "lane")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    result = analyse(plan, corner.folder / "lane.txt", word_phase, path)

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
               "sampling_phase_ps": result.sampling_phase_ps, "model_phase_ps": path.phase(delay) * 1e12,
               "phase_error_ps": result.phase_error_ps, "pad_bit0_ns": result.t_first * 1e9, "settled_from_bit": result.settled_bits, "clock_settled_ns": result.clock_settled_ns,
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
