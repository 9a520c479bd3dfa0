"""Block simulations for the budget model at one corner, and the model bench."""

import argparse
import concurrent.futures
import resource
import sys

import numpy as np

from . import measure, model, pulse, waveform
from .deck import (CONTROL_OHM, D_AFTER_CK250, EDGE, ROOT, ROUTES, SOURCE_OHM, TRAN, UI, WORD, Corner, LaneError, includes_models,
                   mos_devices, nrz, print_figures, pwl, ramp, run_ngspice, static_sources, steady_word_phase,
                   word_clock_phase)

# lone bit and record length
SETTLE_WORDS = 2
LATENCY_WORDS = 2
TAIL_UI = 101
STEP = 1e-12

# the budget adds the cursors past its 71 UI as the tail's remainder, while superposition and training
# in the lane benches sum the 101 UI record as it is
BUDGET_TAIL_UI = 71

# the lone one rides on d0, so it leaves through slot 0, whose drive window opens on ph2
LONE_STREAM = 0

# the aggressor's lone one, in a run of its own
AGGRESSOR_LAUNCH = 1e-9

PARALLEL = 2


def receiver_pad(enable):
    """The victim's receiver pad as in the lane, both slicers resting as its load."""
    return ["xpad_rx pad_rx vdd_rx 0 pad_esd", "xcw_pad_rx pad_rx 0 cparasitic c=10f", f"xterm pad_rx {enable} 0 rx_term",
            *static_sources("slicer_ck", [0], 0.0), *static_sources("trim", [0] * 6, 0.0),
            *[f"xslicer{k} pad_rx 0 slicer_ck0 trim0 trim1 trim2 trim3 trim4 trim5 q{k} qb{k} vdd_rx 0 slicer" for k in range(2)]]


def neighbour(enable):
    """The aggressor's own far end, with its termination and pad."""
    return ["xpad_agg_far agg_far vdd_rx 0 pad_esd", f"xterm_agg agg_far {enable} 0 rx_term"]


def pulse_deck(corner, route, word_phase, one, name, record_ui=TAIL_UI):
    """Transmitter, channel and receiver pad, sending all zeros or a lone one on d0."""
    vdd, swing = corner.vdd, corner.vswing
    data_start = word_phase + D_AFTER_CK250
    lone_word = data_start + SETTLE_WORDS * WORD
    stop = lone_word + LATENCY_WORDS * WORD + record_ui * UI
    words = int(np.ceil((stop - data_start) / WORD)) + 1

    lines = [f"{name}, {route.name} route, corner {corner.name}", *includes_models(corner),
             f'.include "{ROOT}/benches/{route.data_channel}.spice"',
             f"vvdd vdd 0 {ramp(vdd)}", f"vvdd_rx vdd_rx 0 {ramp(vdd)}", f"vvswing vswing 0 {ramp(swing)}",
             *static_sources("en", [1], vdd), *static_sources("route", [int(route.terminated)], vdd),
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})", f"rck ck_src ck2g {SOURCE_OHM}"]

    # word streams, zeros but for one word of d0
    for k in range(8):
        stream = [0] * words
        if one and k == LONE_STREAM:
            stream[SETTLE_WORDS] = 1
        lines += [f"vd{k} d{k}_src 0 {pwl(nrz(stream, data_start, vdd, 0.0, period=WORD))}", f"rd{k} d{k}_src d{k} {SOURCE_OHM}"]

    # transmitter as in the lane
    lines += ["xclkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd 0 tx_clkgen",
              "xserializer d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd 0 tx_serializer",
              *[f"xcw_ph{k} ph{k} 0 cparasitic c=25f" for k in range(8)],
              *[f"xcw_s{k} s{k} 0 cparasitic c=10f" for k in range(4)], "xcw_ck250 ck250 0 cparasitic c=30f",
              "xdriver s0 s1 s2 s3 ph0 ph2 ph4 ph6 en0 pad_tx vswing vdd 0 gr_driver",
              "xpad_tx pad_tx vdd 0 pad_esd", "xcw_pad_tx pad_tx 0 cparasitic c=5f"]

    # the clock driver is left out, as the data pulse does not pass through it, but its window gates stay
    # on the odd phases because they are all the load that its phase inputs put on tx_clkgen's ring
    lines += [f"xclock_window{k} ph{2 * k + 1} ph{(2 * k + 3) % 8} vdd clock_windowb{k} vdd 0 gr_driver_nand3 wn=3u wp=2u"
              for k in range(4)]
    lines += receiver_pad("route0")

    # the neighbouring lane sends zeros here
    if route.aggressor:
        lines += [f"xchannel pad_tx pad_rx agg_near agg_far {route.data_channel}",
                  f"vagg agg_src 0 {ramp(-swing)}", f"ragg agg_src agg_near {SOURCE_OHM}",
                  *neighbour("route0")]
    else:
        lines += [f"xchannel pad_tx pad_rx {route.data_channel}"]

    vectors = "v(pad_rx) v(s0) v(ph2) v(ck250)"
    lines += [TRAN.format(stop=stop), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines), lone_word, stop


def aggressor_deck(corner, route, name, record_ui=TAIL_UI):
    """The neighbouring lane's lone one, seen at the victim's receiver pad.

    The victim's driver holds slot 0's drive window open on a zero with its capacitor empty, which gives
    the line the driver's own source impedance at 0 V. The run starts from its operating point, so the
    difference between a lone one and all zeros is the response itself. It keeps the default solver,
    because under KLU that operating point met a singular matrix at the slicers' set_n before gmin
    stepping found it.
    """
    vdd, swing = corner.vdd, corner.vswing
    stop = AGGRESSOR_LAUNCH + record_ui * UI + UI
    source = f"pulse({-swing} {swing} {AGGRESSOR_LAUNCH:.6e} {EDGE} {EDGE} {UI - EDGE} {10 * stop:.6e})"
    lines = [f"{name}, corner {corner.name}", *includes_models(corner), f'.include "{ROOT}/benches/{route.data_channel}.spice"',
             f"vvdd vdd 0 {vdd}", f"vvdd_rx vdd_rx 0 {vdd}", f"vvswing vswing 0 {swing}",
             *[f"v{net}_src {net}_src 0 {level}" for net, level in (("window", vdd), ("closed", 0.0), ("enable", vdd), ("route", vdd))],
             *[f"r{net} {net}_src {net} {CONTROL_OHM}" for net in ("window", "closed", "enable", "route")],
             "xdriver closed closed closed closed window window closed closed enable pad_tx vswing vdd 0 gr_driver",
             "xpad_tx pad_tx vdd 0 pad_esd", "xcw_pad_tx pad_tx 0 cparasitic c=5f",
             *receiver_pad("route"),
             f"xchannel pad_tx pad_rx agg_near agg_far {route.data_channel}",
             f"vagg agg_src 0 {source}", f"ragg agg_src agg_near {SOURCE_OHM}", *neighbour("route"),
             f".tran 10p {stop:.6e} 0 10p", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}.txt v(pad_rx)", ".endc", ".end"]
    return "\n".join(lines)


def read_run(corner, name, names):
    data = waveform.read_wrdata(corner.folder / f"{name}.txt", names)
    t = data[next(iter(data))]
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], {key: value[keep] for key, value in data.items()}


def launch_edge(t, data, vdd, after):
    """Rising edge of ph2 that opens slot 0's drive window for the first one on s0 after a given time."""
    rises = measure.crossings(t, data["v(s0)"], vdd / 2, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise LaneError("the lone one never reached s0, so the serializer lost it")
    windows = measure.crossings(t, data["v(ph2)"], vdd / 2, "rise")
    windows = windows[windows > rises[0]]
    if len(windows) == 0:
        raise LaneError("no ph2 edge after the lone one on s0")
    return float(windows[0])


def run_all(corner, decks):
    """Runs decks by name, PARALLEL at once; a callable in place of a deck is a job that runs its own decks one by one.

    Jobs start first, because the receiver's runs are the longest chain and would otherwise run alone at the end.
    """
    def run(name):
        job = decks[name]
        return job() if callable(job) else run_ngspice(job, corner.folder, name)

    order = sorted(decks, key=lambda name: not callable(decks[name]))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        return dict(zip(order, pool.map(run, order)))


def word_clock_drift(t, ck250, vdd, expected, after):
    """Largest distance of ck250's rising edges after a given time from the expected phase, modulo a word."""
    edges = measure.crossings(t, ck250, vdd / 2, "rise")
    edges = edges[edges > after]
    if len(edges) == 0:
        raise LaneError(f"ck250 has no rising edge after {after * 1e9:.3f} ns")
    return float(np.max(np.abs((edges - expected + WORD / 2) % WORD - WORD / 2)))


def pulses(corner, route, extra=None, record_ui=TAIL_UI):
    """Victim and aggressor pulses at the victim's receiver pad, from transistor runs at the corner.

    extra holds further decks or jobs to run alongside, by name, and their output is returned with the pulse.
    """
    vectors = ["v(pad_rx)", "v(s0)", "v(ph2)", "v(ck250)"]
    word_phase = word_clock_phase(corner)
    decks = {}
    if route.aggressor:
        decks["pulse_aggressor"] = aggressor_deck(corner, route, "pulse_aggressor", record_ui)
    decks.update(extra or {})
    outputs = {}

    # The ring of tx_clkgen has no reset, and at ss, 1.14 V, -40 C it started about one bench clock
    # period away from the short run that predicts its phase. Both pulse decks are then run once more
    # with the phase that the all-zeros run showed, since that run's sources do not depend on it.
    for attempt in range(2):
        one, lone_word, stop = pulse_deck(corner, route, word_phase, True, "pulse_one", record_ui)
        zeros, _, _ = pulse_deck(corner, route, word_phase, False, "pulse_zeros", record_ui)
        outputs.update(run_all(corner, {"pulse_one": one, "pulse_zeros": zeros, **decks}))
        decks = {}
        t_one, one = read_run(corner, "pulse_one", vectors)
        t_zeros, zeros = read_run(corner, "pulse_zeros", vectors)
        if word_clock_drift(t_zeros, zeros["v(ck250)"], corner.vdd, word_phase, lone_word - WORD) <= 150e-12:
            break
        if attempt == 0:
            predicted, word_phase = word_phase, steady_word_phase(t_zeros, zeros["v(ck250)"], corner.vdd, stop)
            print(f"note: ck250 rose {predicted * 1e9:.3f} ns into its word in the short run and {word_phase * 1e9:.3f} ns "
                  "in the pulse runs, which are run again at that phase", file=sys.stderr)
    else:
        raise LaneError("ck250 started in another phase than in its own run, so the word sources are mistimed")

    launch = launch_edge(t_one, one, corner.vdd, lone_word)
    if launch + record_ui * UI > stop:
        raise LaneError(f"the lone one left at {launch * 1e9:.3f} ns, too late for {record_ui} UI of record")
    times = np.arange(int(round(record_ui * UI / STEP)) + 1) * STEP
    victim = model.victim_pulse(t_one, one["v(pad_rx)"], t_zeros, zeros["v(pad_rx)"], launch, times)

    aggressor = None
    if route.aggressor:
        t_far, far = read_run(corner, "pulse_aggressor", ["v(pad_rx)"])
        aggressor = model.aggressor_pulse(t_far, far["v(pad_rx)"], AGGRESSOR_LAUNCH, times)

    # both runs must agree before the lone one leaves, which bounds the solver's own error
    before = launch - np.arange(1, int(round(4 * UI / STEP)) + 1) * STEP
    quiet = 0.5 * np.max(np.abs(np.interp(before, t_one, one["v(pad_rx)"]) - np.interp(before, t_zeros, zeros["v(pad_rx)"])))
    return pulse.Pulse(corner.name, route.name, STEP, UI, victim, aggressor), launch, quiet, outputs


# slicer resolution

SLICER_KICK = 0.05
SLICER_SPAN = 0.04
SLICER_STEPS = 10


def slicer_deck(corner):
    """A large input of one sign, then a small one, against a 1 GHz clock through 50 ohm.

    For each sign the small input is bisected over +-SLICER_SPAN for the level past which the slicer
    turns over from the kick's decision before its clock falls, its SR latch holding q through the reset.
    """
    vdd = corner.vdd
    lines = ["slicer resolution before its clock falls", *includes_models(corner),
             f"vvdd vdd 0 {vdd}",
             f"vck ck_src 0 pulse(0 {vdd} 0.975n {EDGE} {EDGE} 450p 1n)", f"rck ck_src ck {SOURCE_OHM}",
             f"vckb ckb_src 0 pulse({vdd} 0 0.975n {EDGE} {EDGE} 450p 1n)", f"rckb ckb_src ckb {SOURCE_OHM}",
             "vsmall small 0 dc 0", f"vkick in_src small pulse({-SLICER_KICK} 0 1.5n {EDGE} {EDGE} 10n 20n)",
             f"rin in_src in {SOURCE_OHM}", "xpad in vdd 0 pad_esd",
             *[f"vt{k} t{k}_src 0 0" for k in range(6)], *[f"rt{k} t{k}_src t{k} {CONTROL_OHM}" for k in range(6)],
             "xdut in 0 ck t0 t1 t2 t3 t4 t5 q qb vdd 0 slicer",
             "xload q qb 0 vdd ck ckb re ro vdd 0 rx_retimer", "cwq q 0 3f", "cwqb qb 0 3f",
             ".control", "set num_threads=1", "let found = vector(2)"]

    for side, sign in enumerate((1, -1)):
        lines += [f"alter @vkick[pulse] = [ {-sign * SLICER_KICK} 0 1.5n {EDGE} {EDGE} 10n 20n ]",
                  f"let wrong = {-sign * SLICER_SPAN}", f"let right = {sign * SLICER_SPAN}", f"repeat {SLICER_STEPS}",
                  "let mid = (wrong + right)/2", "alter vsmall dc = $&mid", "tran 5p 2.95n",
                  "let last = length(time) - 1", f"let decided = {sign}*(v(q)[last] - v(qb)[last])",
                  "set decided = $&decided", "destroy all",
                  "if $decided > 0", "let right = mid", "else", "let wrong = mid", "end", "end",
                  f"let found[{side}] = 1000*right"]
    lines += ["let plus = found[0]", "let minus = found[1]",
              'echo "slicer_plus_mv = $&plus"', 'echo "slicer_minus_mv = $&minus"', ".endc", ".end"]
    return "\n".join(lines)


def slicer_resolution(text):
    """Half the band about the slicer's threshold in which the input alone does not set its decision, and that threshold.

    plus is the level past which a positive decision follows a negative one, minus the level below which
    a negative decision follows a positive one. plus above minus is a band that does not resolve before
    the clock falls; plus below minus is a threshold that moves with the previous decision. Either way
    an input inside the band is not decided by itself, so the band's half width is |plus - minus| / 2.
    """
    values = waveform.parse_measures(text, ["slicer_plus_mv", "slicer_minus_mv"])
    plus, minus = values["slicer_plus_mv"] * 1e-3, values["slicer_minus_mv"] * 1e-3
    edge = SLICER_SPAN * (1 - 2 * 0.5 ** SLICER_STEPS)
    if not (-edge < minus < edge and -edge < plus < edge):
        raise LaneError(f"the slicer's band from {minus * 1e3:.2f} mV to {plus * 1e3:.2f} mV is not inside +-{SLICER_SPAN * 1e3:.0f} mV")
    return 0.5 * abs(plus - minus), 0.5 * (plus + minus)


# model bench

def pulse_path(corner, route):
    return corner.folder / f"pulse_{route.name}.txt"


def model_bench(corner, jobs=None):
    """Blocks at the corner, then the model's opening on the long route with the specification's assumptions.

    jobs are run beside the block runs, by name. Returns the figures, the pulse, the slicer's band and the
    jobs' results.
    """
    route = ROUTES["long"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    measured, launch, quiet, outputs = pulses(corner, route, {"slicer_resolution": slicer_deck(corner), **(jobs or {})},
                                              BUDGET_TAIL_UI)
    pulse.write(pulse_path(corner, route), measured)
    band, threshold = slicer_resolution(outputs["slicer_resolution"])
    assumptions = model.Assumptions()
    result = model.budget(measured, assumptions, slicer=band)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    figures = {"opening_mv": result.opening * 1e3, "opening_ui": result.opening_width,
               "eye_height_mv": result.eye_height * 1e3, "eye_width_ui": result.eye_width,
               "jitter_mv": result.jitter_height * 1e3, "jitter_ui": result.total_jitter,
               "crosstalk_mv": result.crosstalk * 1e3, "noise_mv": result.noise * 1e3, "offset_mv": result.offset * 1e3,
               "slicer_mv": result.slicer * 1e3, "slicer_threshold_mv": threshold * 1e3,
               "tail_mv": result.tail * 1e3, "crosstalk_tail_mv": result.crosstalk_tail * 1e3,
               "phase_ps": result.phase * 1e12, "pulse_peak_mv": float(measured.victim.max()) * 1e3,
               "pulse_quiet_uv": quiet * 1e6, "launch_ns": launch * 1e9,
               "pulse_mos_devices": mos_devices((corner.folder / "pulse_one.sp").read_text(), corner.folder), "cpu_s": cpu}
    return figures, measured, band, {name: outputs[name] for name in jobs or {}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["model", "pulse"])
    parser.add_argument("--route", choices=sorted(ROUTES), default="long", help="route of the pulse file")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if args.what == "model":
        figures = model_bench(corner)[0]
    else:
        route = ROUTES[args.route]
        measured, launch, quiet, _ = pulses(corner, route)
        pulse.write(pulse_path(corner, route), measured)
        figures = {"pulse_peak_mv": float(measured.victim.max()) * 1e3, "pulse_quiet_uv": quiet * 1e6, "launch_ns": launch * 1e9}
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, model.ModelError, pulse.PulseError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
