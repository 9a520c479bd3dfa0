"""Long bit-by-bit runs of the budget model at the trained delay code and at the best phase."""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

from . import measure, model, prbs, pulse, waveform
from .deck import ROUTES, Corner, LaneError, print_figures
from .lane import block_pulse, receiver, trained_codes

BITS = 2 ** 20
SEED = 1
RESULTS = "longrun.json"

# errors at which a Poisson count of zero has 5% probability, the rule of three
ZERO_COUNT_BOUND = 3.0


def error_rate(errors, bits):
    """Counted rate, or where no error was counted the upper bound at 95% confidence, with which of the two it is."""
    if bits < 1 or errors < 0 or errors > bits:
        raise ValueError(f"{errors} errors in {bits} bits is not a count")
    if errors == 0:
        return ZERO_COUNT_BOUND / bits, "bound"
    return errors / bits, "counted"


def at_phase(shape, phase, bits, seed, slicer, assumptions=model.Assumptions()):
    """Errors counted at one sampling phase beside the model's opening at 1e-12 there."""
    opening = model.opening_at(shape, phase, assumptions, slicer)
    aggressor = prbs.prbs9(511) if shape.aggressor is not None else None
    started = time.process_time()
    counted = model.long_run(shape, opening.phase, bits, seed, prbs.prbs7(127), aggressor, assumptions, slicer)
    rate, kind = error_rate(counted.errors, counted.bits)
    return {"phase_ps": opening.phase * 1e12, "bits": counted.bits, "errors_offset_plus": counted.errors_high,
            "errors_offset_minus": counted.errors_low, "errors": counted.errors, "error_rate": rate, "error_rate_kind": kind,
            "opening_mv": opening.height * 1e3, "opening_margin_ui": opening.margin,
            "aggressor_phase_ps": counted.aggressor_phase * 1e12 if aggressor is not None else None,
            "cpu_s": time.process_time() - started}


def statement(name, result, assumptions=model.Assumptions()):
    terms = (f"{assumptions.dj_ui:g} UI pp DJ, {assumptions.rj * 1e12:g} ps rms RJ, {assumptions.noise * 1e3:g} mV rms noise "
             f"and {assumptions.offset * 1e3:g} mV offset either way")
    if result["errors"] == 0:
        told = (f"0 errors in {result['bits']} bits at either offset, so the rate is below {result['error_rate']:.3g} "
                "at 95% confidence")
    else:
        told = (f"{result['errors_offset_plus']} and {result['errors_offset_minus']} errors in {result['bits']} bits "
                f"at +{assumptions.offset * 1e3:g} and -{assumptions.offset * 1e3:g} mV, a rate of {result['error_rate']:.3g}")
    return (f"{name} phase {result['phase_ps']:.1f} ps: {told}; opening at 1e-12 there {result['opening_mv']:.2f} mV "
            f"and {result['opening_margin_ui']:.3f} UI to the nearer edge (model estimate with {terms})")


def figures(name, result):
    return {f"{name}_{key}": value for key, value in result.items() if key not in ("error_rate_kind", "aggressor_phase_ps")}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench(route_name, bits, seed):
    """Blocks, receiver and training at the corner as the lane bench runs them, then the long runs."""
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    route = ROUTES[route_name]
    shape, band, done = block_pulse(corner, route, {"receiver": lambda: receiver(corner, route)})
    threshold, trim_step, path = done["receiver"]
    training = trained_codes(corner, route, shape, threshold, trim_step, path)
    assumptions = model.Assumptions()
    best = model.budget(shape, assumptions, band)

    phases = {"trained": at_phase(shape, path.phase(training.delay), bits, seed, band),
              "best": at_phase(shape, best.phase, bits, seed, band)}
    record = {"route": route.name, "corner": corner.name, "source": "model", "bits": bits, "seed": seed,
              "assumptions": {"dj_ui": assumptions.dj_ui, "rj_ps": assumptions.rj * 1e12, "noise_mv": assumptions.noise * 1e3,
                              "offset_mv": assumptions.offset * 1e3, "ber": assumptions.ber},
              "slicer_band_mv": band * 1e3, "trained_code": training.delay, "margin_steps": training.margin,
              "window_codes": training.window, "opening_width_ui": best.opening_width, "tail_mv": best.tail * 1e3,
              "phases": phases, "cpu_s": cpu_seconds()}
    (corner.folder / RESULTS).write_text(json.dumps(record, indent=1) + "\n")

    print_figures({"bits": bits, "seed": seed, "trained_code": training.delay, "margin_steps": training.margin,
                   "window_codes": training.window, "slicer_mv": band * 1e3, "opening_width_ui": best.opening_width,
                   "tail_mv": best.tail * 1e3, **figures("trained", phases["trained"]), **figures("best", phases["best"])})
    if shape.aggressor is not None:
        print_figures({"aggressor_phase_ps": phases["best"]["aggressor_phase_ps"]})
    for name, result in phases.items():
        print(statement(name, result))
    print_figures({"cpu_s": record["cpu_s"]})
    return 0


def count(pulse_file, phase_ps, bits, seed, slicer_mv):
    """One long run on a pulse file, at a phase in ps after the launch edge."""
    shape = pulse.read(pulse_file)
    result = at_phase(shape, phase_ps * 1e-12, bits, seed, slicer_mv * 1e-3)
    print_figures(figures("run", result))
    print(statement("run", result))
    return 0


def collect(out, folders):
    """Every run's results under the folders, in one file for the datasheet."""
    records = []
    for folder in folders:
        found = sorted(Path(folder).rglob(RESULTS))
        if not found:
            raise LaneError(f"{folder} holds no {RESULTS}")
        for path in found:
            try:
                record = json.loads(path.read_text())
                key = (record["route"], record["corner"], record["phases"]["trained"]["errors"], record["phases"]["best"]["errors"])
            except (ValueError, KeyError, TypeError) as error:
                raise LaneError(f"{path}: not a long run's results ({error})") from None
            records.append(record)
    records.sort(key=lambda record: (record["route"], record["corner"]))
    Path(out).write_text(json.dumps({"runs": records}, indent=1) + "\n")
    for record in records:
        print(f"{record['route']} {record['corner']}: " + "; ".join(
            f"{name} {result['errors_offset_plus']}/{result['errors_offset_minus']} errors in {result['bits']} bits at "
            f"{result['phase_ps']:.1f} ps, {result['opening_mv']:.2f} mV at 1e-12" for name, result in record["phases"].items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="the command bench of benches/model_long.toml at the corner of $SIGNOFF_CORNER")
    run.add_argument("route", choices=sorted(ROUTES))
    one = commands.add_parser("count", help="one long run on a pulse file")
    one.add_argument("pulse", type=Path)
    one.add_argument("phase_ps", type=float, help="sampling phase after the launch edge, ps")
    one.add_argument("--slicer-mv", type=float, default=0.0, help="slicer's unresolved band, mV")
    for command in (run, one):
        command.add_argument("--bits", type=int, default=BITS)
        command.add_argument("--seed", type=int, default=SEED)
    gather = commands.add_parser("collect", help=f"gather the runs' {RESULTS} files into one")
    gather.add_argument("out", type=Path)
    gather.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args(argv)

    if args.command == "bench":
        return bench(args.route, args.bits, args.seed)
    if args.command == "count":
        return count(args.pulse, args.phase_ps, args.bits, args.seed, args.slicer_mv)
    return collect(args.out, args.folders)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, model.ModelError, pulse.PulseError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"longrun: {error}", file=sys.stderr)
        sys.exit(1)
