"""Transistor lane bench: PRBS7 over one route at one corner, through the blocks of $SIGNOFF_NETLIST."""

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, prbs, waveform

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
EDGE = 50e-12
SOURCE_OHM = 50
PRBS7_PERIOD = 127

# settling and run length
SETTLE = 25e-9

# tx_serializer takes d0..d7 changing 0.5 to 1.5 ns after ck250 rises
D_AFTER_CK250 = 1.0e-9

# rx_demux holds q0..q7 from 1.4 ns before to 2.6 ns after each rising edge of ck250
Q_AFTER_CK250 = 0.6e-9
ENERGY_PERIODS = 2
TAIL = 20e-9

# clock_rx's coupling settles to 1 ps in this time
CLOCK_SETTLE = 18e-9

# codes a fraction of a UI apart at every corner
STEP_CODES = 24

# the slicer's own clock buffer, from the clock pin to the tail switch
SLICER_APERTURE = 40e-12

# below one PRBS7 period, so the latency is unique
ALIGN_SEARCH = 100

# every run starts from zero and ramps its supplies, since the ring and the dividers have no reset
POWER_UP = 1e-9
TRAN = ".tran 10p {stop:.6e} 0 10p uic"

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class LaneError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Route:
    name: str
    data_channel: str
    clock_channel: str
    terminated: bool
    aggressor: bool


ROUTES = {
    "long": Route("long", "channel_long", "channel_long_clock", True, True),
    "short": Route("short", "channel_short", "channel_short", False, False),
}


@dataclasses.dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vswing: float
    name: str

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VSWING"]), os.environ.get("SIGNOFF_CORNER", "?"))
        except KeyError as missing:
            raise LaneError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def pwl(times_levels):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in times_levels) + ")"


def nrz(bits, t0, high, low, edge=EDGE, period=UI):
    """Points of an NRZ waveform whose bit i starts its edge at t0 + i*period."""
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = t0 + index * period
            points += [(start, level(bits[index - 1])), (start + edge, level(bits[index]))]
    return points


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return done.stdout


def includes(corner, route):
    channels = dict.fromkeys(("lane", route.data_channel, route.clock_channel))
    return includes_models(corner) + [f'.include "{ROOT}/benches/{name}.spice"' for name in channels]


def ramp(level):
    return f"pwl(0 0 {POWER_UP:.3e} {level})"


def supplies(corner):
    return [f"v{name} {name} 0 {ramp(corner.vdd)}" for name in ("vdd_data", "vdd_clock", "vdd_clock_rx", "vdd_delay", "vdd_logic")]


def code_sources(prefix, bits, vdd):
    return [f"v{prefix}{k} {prefix}{k} 0 {vdd if bit else 0}" for k, bit in enumerate(bits)]


def trim_bits(code):
    """t0..t5 of a signed trim: t5 = 1 raises the threshold, t4..t0 the magnitude."""
    if not -31 <= code <= 31:
        raise LaneError(f"trim code {code} is outside -31..31")
    magnitude = abs(code)
    return [(magnitude >> k) & 1 for k in range(5)] + [int(code > 0)]


def delay_bits(code):
    if not 0 <= code <= 127:
        raise LaneError(f"delay code {code} is outside 0..127")
    return [(code >> k) & 1 for k in range(7)]


# stand-in codes until the logic trains on the model

def slicer_trim(corner):
    """Trim code that cancels the slicer's own offset at this corner.

    The testbench of benches/slicer_offset.sp is searched at codes 0, +16 and -16 only,
    which is enough for a lane without mismatch.
    """
    bench = (ROOT / "benches/slicer_offset.sp").read_text().split("\n", 1)[1]
    circuit = bench.split(".control", 1)[0]
    search = ["set num_threads=1", "let thr = vector(3)", "let n = 0"]
    for index, (sign, magnitude) in enumerate(((0, 0), (1, 16), (0, 16))):
        search += [f"alter vt{k} dc = {corner.vdd if (magnitude >> k) & 1 else 0}" for k in range(5)]
        search += [f"alter vt5 dc = {corner.vdd * sign}", "let lo = -0.2", "let hi = 0.2",
                   "repeat 12", "let mid = (lo + hi)/2", "alter vin dc = $&mid", "tran 5p 2.4n",
                   "let last = length(time) - 1", "let qend = v(q)[last] - v(qb)[last]", "set qsign = $&qend", "destroy all",
                   "if $qsign > 0", "let hi = mid", "else", "let lo = mid", "end", "end",
                   f"let thr[{index}] = 500*(lo + hi)"]
    search += ["let offset = thr[0]", "let plus = thr[1] - thr[0]", "let minus = thr[2] - thr[0]",
               'echo "offset_raw_mv = $&offset"', 'echo "trim_plus16_mv = $&plus"', 'echo "trim_minus16_mv = $&minus"']
    deck = "\n".join(["slicer offset for the lane", *includes_models(corner), f".param vdd={corner.vdd} vswing={corner.vswing}",
                      circuit, ".control", *search, ".endc", ".end"])
    text = run_ngspice(deck, corner.folder, "slicer_offset")
    values = waveform.parse_measures(text, ["offset_raw_mv", "trim_plus16_mv", "trim_minus16_mv"])
    offset = values["offset_raw_mv"]
    step = (values["trim_plus16_mv"] - values["trim_minus16_mv"]) / 32
    if not step > 0:
        raise LaneError(f"slicer trim step {step:.3f} mV is not positive, so t5 does not raise the threshold")
    return trim_code(offset, step), offset, step


def trim_code(offset_mv, step_mv):
    """Signed code that cancels a threshold of offset_mv, for a trim that raises the threshold by step_mv a code."""
    if not step_mv > 0:
        raise LaneError(f"trim step {step_mv} mV must be positive")
    code = int(np.round(-offset_mv / step_mv))
    if abs(code) > 31:
        raise LaneError(f"offset {offset_mv:.1f} mV is beyond the trim range of 31 steps of {step_mv:.2f} mV")
    return code


def includes_models(corner):
    return [f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{os.path.expandvars(STDCELLS)}"']


def clock_path_delay(corner, route, codes):
    """Delay from the clock's zero crossing at the receiver pad to the rising edge of ck, for each code."""
    period = 2 * UI
    stop = CLOCK_SETTLE + 6e-9
    wave = nrz([k % 2 for k in range(int(stop / UI) + 2)], 0.3e-9, corner.vswing, -corner.vswing)
    lines = ["clock path delay for the lane", *includes_models(corner),
             f'.include "{ROOT}/benches/{route.clock_channel}.spice"',
             *supplies(corner),
             f"vroute route 0 {ramp(corner.vdd if route.terminated else 0)}",
             f"vclock clock_src 0 {pwl(wave)}",
             f"rclock clock_src pad_tx {SOURCE_OHM}",
             "cpad_tx pad_tx 0 200f",
             f"xchannel pad_tx pad_rx {route.clock_channel}",
             "xpad pad_rx vdd_clock_rx 0 pad_esd",
             "xterm pad_rx route 0 rx_term",
             "xclock_rx pad_rx ckr ckrb vdd_clock_rx 0 clock_rx",
             "xdelay ckr ck ckb d0 d1 d2 d3 d4 d5 d6 vdd_delay 0 delay_line",
             "cw_ck ck 0 15f", "cw_ckb ckb 0 15f",
             *[f"xload{k} 0 0 {'ck' if k % 2 == 0 else 'ckb'} 0 0 0 0 0 0 q{k} qb{k} vdd_delay 0 slicer" for k in range(2)],
             *[f"vd{k} d{k} 0 dc 0" for k in range(7)],
             TRAN.format(stop=stop), ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, code in enumerate(codes):
        lines += [f"alter vd{k} dc = {corner.vdd if bit else 0}" for k, bit in enumerate(delay_bits(code))]
        lines += ["run", f"wrdata clock_{index}.txt v(pad_rx) v(ck)", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines), corner.folder, "clock_path")

    delays = []
    for index, code in enumerate(codes):
        data = waveform.read_wrdata(corner.folder / f"clock_{index}.txt", ["v(pad_rx)", "v(ck)"])
        t = data[next(iter(data))]
        pad = measure.crossings(t, data["v(pad_rx)"], 0.0, "rise")
        ck = measure.crossings(t, data["v(ck)"], corner.vdd / 2, "rise")
        pad, ck = pad[pad > CLOCK_SETTLE], ck[ck > CLOCK_SETTLE]
        if len(pad) < 4 or len(ck) < 4:
            raise LaneError(f"the clock path gave no steady clock at code {code}")
        delay = np.median([ck[ck > edge][0] - edge for edge in pad[:-2]])
        delays.append(delay % period)
    return np.array(delays)


def delay_code(corner, route):
    """Lowest code that puts the even slicer's decision on a clock crossing at the pad, the middle of a data eye.

    Any whole number of UI serves, so only the delay modulo one UI matters. Codes 0 and 24 lie less than
    one UI apart at every corner, which fixes the step, and the lowest such code is reached within
    about 50 codes of code 0, where extrapolating the step costs little.
    """
    codes = [0, STEP_CODES]
    delays = clock_path_delay(corner, route, codes)
    step = ((delays[1] - delays[0]) % (2 * UI)) / STEP_CODES
    if not step > 0:
        raise LaneError("the delay line's delay does not rise with its code")
    return centred_code(delays[0] + SLICER_APERTURE, step), delays[0], step


def centred_code(delay, step):
    """Lowest code whose decision, delay + code*step after a pad crossing, lies within half a step of a whole UI."""
    if not step > 0:
        raise LaneError(f"delay step {step} must be positive")
    codes = np.arange(128)
    miss = (delay + codes * step + UI / 2) % UI - UI / 2
    centred = codes[np.abs(miss) <= step / 2 * (1 + 1e-9)]
    return int(centred[0]) if len(centred) else int(codes[np.argmin(np.abs(miss))])


# transmit word clock

def word_clock_phase(corner):
    """Phase of tx_clkgen's ck250 rising edge against the bench clock, from a short run of the transmitter alone."""
    stop = 24e-9
    lines = ["transmit word clock phase", *includes_models(corner),
             f"vvdd_data vdd_data 0 {ramp(corner.vdd)}",
             f"vck ck_src 0 pulse(0 {corner.vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})",
             f"rck ck_src ck2g {SOURCE_OHM}",
             "xclkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd_data 0 tx_clkgen",
             "xserializer 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd_data 0 tx_serializer",
             *[f"cph{k} ph{k} 0 60f" for k in range(8)],
             TRAN.format(stop=stop), ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata word_clock.txt v(ck250)", ".endc", ".end"]
    run_ngspice("\n".join(lines), corner.folder, "word_clock")
    data = waveform.read_wrdata(corner.folder / "word_clock.txt", ["v(ck250)"])
    t = data[next(iter(data))]
    edges = measure.crossings(t, data["v(ck250)"], corner.vdd / 2, "rise")
    edges = edges[edges > stop / 2]
    if len(edges) < 2 or abs(np.diff(edges).mean() - WORD) > 20e-12:
        raise LaneError("tx_clkgen gave no steady 250 MHz word clock")
    return float(edges[-1] % WORD)


# the lane

@dataclasses.dataclass
class Plan:
    route: Route
    corner: Corner
    words: int
    data_start: float
    trim: int
    delay: int

    @property
    def stop(self):
        return self.data_start + self.words * WORD

    def bits(self):
        return prbs.prbs7(self.words * 8)

    def aggressor_bits(self):
        return prbs.prbs9(int(self.stop / UI) + 2)


def lane_deck(plan):
    corner, route = plan.corner, plan.route
    vdd, swing = corner.vdd, corner.vswing
    streams = prbs.split_words(plan.bits())
    lines = [f"lull-ground lane, {route.name} route, corner {corner.name}", *includes(corner, route), *supplies(corner),
             f"vvswing_data vswing_data 0 {ramp(swing)}", f"vvswing_clock vswing_clock 0 {ramp(swing)}",
             f"ven en 0 {ramp(vdd)}", f"vroute route 0 {ramp(vdd if route.terminated else 0)}",
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})", f"rck ck_src ck2g {SOURCE_OHM}"]

    # word streams, each word held from mid-word to mid-word of ck250
    for k, stream in enumerate(streams):
        lines += [f"vd{k} d{k}_src 0 {pwl(nrz(stream, plan.data_start, vdd, 0.0, period=WORD))}", f"rd{k} d{k}_src d{k} {SOURCE_OHM}"]

    lines += code_sources("te", trim_bits(plan.trim), vdd) + code_sources("to", trim_bits(plan.trim), vdd)
    lines += code_sources("dly", delay_bits(plan.delay), vdd)
    lines += ["xtx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en pad_tx_data pad_tx_clock ck250_tx vswing_data vswing_clock vdd_data vdd_clock lane_tx",
              "xrx pad_rx_data pad_rx_clock route te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5",
              "+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd_data vdd_clock_rx vdd_delay vdd_logic lane_rx"]
    if route.aggressor:
        lines += [f"xdata pad_tx_data pad_rx_data agg_near agg_far {route.data_channel}",
                  f"vagg agg_src 0 {pwl(nrz(plan.aggressor_bits(), 0.0, swing, -swing))}", f"ragg agg_src agg_near {SOURCE_OHM}",
                  "cagg_near agg_near 0 200f", "ragg_far agg_far 0 68", "cagg_far agg_far 0 200f"]
    else:
        lines += [f"xdata pad_tx_data pad_rx_data {route.data_channel}"]
    lines += [f"xclock pad_tx_clock pad_rx_clock {route.clock_channel}"]

    vectors = ["v(pad_rx_data)", "v(pad_rx_clock)", "v(ck250_rx)", "v(ck250_tx)", *[f"v(q{k})" for k in range(8)],
               *[f"i(v{name})" for name in ("vdd_data", "vswing_data", "vdd_clock", "vswing_clock", "vdd_clock_rx", "vdd_delay")]]
    lines += [TRAN.format(stop=plan.stop), ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines), vectors


@dataclasses.dataclass
class Result:
    errors: int
    bits: int
    latency: int
    eye_height_mv: float
    eye_width_ui: float
    energy: dict
    t_first: float = 0.0
    settled_bits: int = 0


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


def analyse(plan, path, word_phase):
    corner = plan.corner
    data = waveform.read_wrdata(path)
    t = data[next(iter(data))]
    vdd, sent = corner.vdd, plan.bits()

    # transmit word clock where the sources expect it
    tx_edges = measure.crossings(t, data["v(ck250_tx)"], vdd / 2, "rise")
    tx_edges = tx_edges[tx_edges > SETTLE / 2]
    drift = (tx_edges - word_phase + WORD / 2) % WORD - WORD / 2
    if len(tx_edges) == 0 or np.max(np.abs(drift)) > 150e-12:
        raise LaneError("ck250 of the transmitter started in another phase than in its own run, so the word sources are mistimed")

    # bits at the demultiplexer, latency found on the first settled bits
    skip = int(np.ceil((SETTLE - plan.data_start) / UI))
    rx_edges = measure.crossings(t, data["v(ck250_rx)"], vdd / 2, "rise")
    rx_edges = rx_edges[(rx_edges > plan.data_start) & (rx_edges < t[-1] - WORD)]
    received = received_bits(t, data, vdd, rx_edges, Q_AFTER_CK250)
    latency = measure.align_bits(sent[skip:], received[skip:], ALIGN_SEARCH)
    errors, bits = measure.compare_bits(sent, received, latency, skip)

    # eye at the receiver pad over the settled bits
    pad = data["v(pad_rx_data)"]
    arrived = sent[:len(sent) - 24]
    t_first = measure.find_t_first(t, pad, arrived, UI, plan.data_start + WORD, WORD)
    window = (t >= t_first + (skip - 1) * UI) & (t <= t_first + (len(arrived) + 1) * UI)
    opened = measure.eye(t[window], pad[window], arrived[skip:], t_first + skip * UI, UI)

    # energy over whole PRBS periods after settling
    t_start = SETTLE
    t_stop = t_start + ENERGY_PERIODS * PRBS7_PERIOD * UI
    if t_stop > t[-1]:
        raise LaneError("the run is shorter than its energy window")
    levels = {"vdd_data": vdd, "vdd_clock": vdd, "vdd_clock_rx": vdd, "vdd_delay": vdd,
              "vswing_data": corner.vswing, "vswing_clock": corner.vswing}
    energy = {}
    for figure, sources in GROUPS.items():
        energy[figure] = sum(measure.energy_per_bit(t, np.full_like(t, levels[name]), data[f"i(v{name})"], t_start, t_stop, UI)
                             for name in sources) * 1e12
    return Result(errors, bits, latency, opened.height * 1e3, opened.width, energy, t_first, skip)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route", choices=sorted(ROUTES))
    parser.add_argument("--words", type=int, default=None, help="PRBS7 words of 8 bits (default: enough for the energy window)")
    args = parser.parse_args(argv)
    route, corner = ROUTES[args.route], Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    trim, offset, step = slicer_trim(corner)
    delay, clock_delay, step_delay = delay_code(corner, route)
    word_phase = word_clock_phase(corner)
    data_start = word_phase + D_AFTER_CK250
    words = args.words or int(np.ceil((SETTLE + ENERGY_PERIODS * PRBS7_PERIOD * UI + TAIL - data_start) / WORD))
    plan = Plan(route, corner, words, data_start, trim, delay)
    print(f"stand-in trim code {trim} from offset {offset:.2f} mV, step {step:.2f} mV")
    print(f"stand-in delay code {delay}, clock path {clock_delay * 1e12:.0f} ps modulo 1 ns at code 0, step {step_delay * 1e12:.2f} ps")

    deck, _ = lane_deck(plan)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, corner.folder, "lane")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    result = analyse(plan, corner.folder / "lane.txt", word_phase)

    figures = {"errors": result.errors, "bits": result.bits, "latency_bits": result.latency,
               "eye_height_mv": result.eye_height_mv, "eye_width_ui": result.eye_width_ui, **result.energy,
               "trim_code": trim, "delay_code": delay, "pad_bit0_ns": result.t_first * 1e9, "settled_from_bit": result.settled_bits, "bits_simulated": words * 8, "cpu_s_per_bit": cpu / (words * 8)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
