"""cocotb benches in Icarus: lane_logic with both loops closed around the behavioural link, and lane_prbs_check alone."""

import argparse
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
TOP = "lane_logic"

CASES = (
    ["trim_even_high_odd_low", "trim_even_low_odd_high", "trim_beyond_range_even", "trim_beyond_range_odd",
     "trim_nearer_short", "driver_disabled", "window_at_code_zero", "short_crossing_between_codes",
     "narrow_eye_latency", "lopsided_slow", "short_tall_eye", "narrow_eye", "trimmed_far_slow"]
    + [f"align_rotation_{rotation:02d}" for rotation in range(16)]
    + ["route_change", "route_change_in_sweep", "route_change_in_margin", "duty_codes", "duty_upper_bits",
       "reset_outputs_known"]
)

# lane_logic cases of the flow's needs, in a module of their own
FLOW_CASES = ("tx_half_period_launch", "reset_synchronisers", "rx_clock_stopped")

# unit bench with lane_prbs_check as its toplevel
PRBS_CHECK_TOP = "lane_prbs_check"
PRBS_CHECK_CASES = ("prbs_words_pass", "all_zero_word_fails", "all_one_word_fails", "slip_dropped_bit_recovers",
                    "slip_repeated_bit_recovers", "zero_mission_counts_errors", "history_held_between_words")

ALL_CASES = tuple(CASES) + FLOW_CASES + PRBS_CHECK_CASES

# the cases whose time-out counts as calibration beyond the trim range
TRIM_RANGE_CASES = ("trim_beyond_range_even", "trim_beyond_range_odd")

# relative run time, for spreading the cases over the simulators; a training is 1
WEIGHTS = {"route_change": 2, "trimmed_far_slow": 2, "route_change_in_sweep": 1.5, "route_change_in_margin": 1.5,
           "trim_beyond_range_even": 0.1, "trim_beyond_range_odd": 0.1, "driver_disabled": 0.2,
           "duty_upper_bits": 0.1, "reset_outputs_known": 0.1, "reset_synchronisers": 0.1}
JOBS_MOST = 4


class BenchError(RuntimeError):
    pass


def sources(root=ROOT):
    # the package first, since every module imports it
    files = sorted((root / "logic").glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {root / 'logic'}")
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def default_jobs():
    return max(1, min(JOBS_MOST, len(os.sched_getaffinity(0))))


def bench_of(name):
    """Toplevel and cocotb module of a case; a name of no list (the lane bench's train) is a lane_logic case."""
    if name in FLOW_CASES:
        return TOP, "flow_cases"
    if name in PRBS_CHECK_CASES:
        return PRBS_CHECK_TOP, "prbs_check_cases"
    return TOP, "bench"


def partition(testcases, jobs):
    """The cases in at most jobs groups of about equal run time, each in the order given."""
    groups = [[] for _ in range(max(1, min(jobs, len(testcases))))]
    loads = [0.0] * len(groups)
    for name in sorted(testcases, key=lambda name: -WEIGHTS.get(name, 1)):
        index = loads.index(min(loads))
        groups[index].append(name)
        loads[index] += WEIGHTS.get(name, 1)
    order = {name: position for position, name in enumerate(testcases)}
    return [sorted(group, key=order.get) for group in groups if group]


def parts(testcases, jobs):
    """(toplevel, module, cases) of every simulator run: the main bench's cases spread over jobs runs, each other
    module's cases in one run of their own."""
    benches = {}
    for name in testcases:
        benches.setdefault(bench_of(name), []).append(name)
    planned = []
    for (top, module), names in benches.items():
        groups = partition(names, jobs) if (top, module) == (TOP, "bench") else [names]
        planned += [(top, module, group) for group in groups]
    return planned


def _run_part(part, top, module, testcases, results, extra_env, root, seed):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log = part / "simulation.log"
    try:
        runner.build(sources=sources(root), hdl_toplevel=top, build_dir=part / "sim", timescale=("1ns", "1ps"),
                     log_file=part / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"{top} does not build ({error}), see {part / 'build.log'}") from None
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=part / "sim", test_dir=part,
                    testcase=list(testcases), seed=seed, results_xml=str(part / "results.xml"), log_file=log,
                    extra_env={"LULL_RESULTS": str(results), **(extra_env or {})})
    except (SystemExit, Exception) as error:
        raise BenchError(f"the simulation stopped ({error}), see {log}") from None

    path = part / "results.xml"
    if not path.exists():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        if case.find("skipped") is None:
            outcomes[case.get("name")] = not failed
    return outcomes


def simulate(build, testcases, extra_env=None, root=ROOT, jobs=1):
    """Builds each toplevel and runs the named cocotb tests in up to jobs Icarus processes at once, each in a part
    folder of its own with its own fixed seed; returns {test: passed} from their results files."""
    build = Path(build).resolve()
    if build.exists():
        shutil.rmtree(build)
    results = build / "results"
    results.mkdir(parents=True)
    os.environ.setdefault("TMPDIR", "/tmp")
    for folder in (str(root), str(root / "tests" / "logic")):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    planned = parts(list(testcases), jobs)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(planned)))) as pool:
        running = [pool.submit(_run_part, build / f"part{index}", top, module, group, results, extra_env, root, 1 + index)
                   for index, (top, module, group) in enumerate(planned)]
        outcomes = {}
        for future in running:
            outcomes.update(future.result())
    return outcomes


def case_result(build, name):
    path = Path(build) / "results" / f"{name}.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "cocotb" / "logic")
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree whose logic/ is simulated")
    parser.add_argument("--jobs", type=int, default=default_jobs(), help=f"Icarus processes, {JOBS_MOST} at most")
    parser.add_argument("cases", nargs="*", help="a subset of the cases, while working")
    arguments = parser.parse_args(argv)
    cases = arguments.cases or ALL_CASES
    unknown = sorted(set(cases) - set(ALL_CASES))
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    if not 1 <= arguments.jobs <= JOBS_MOST:
        parser.error(f"--jobs must be 1 to {JOBS_MOST}")

    try:
        outcomes = simulate(arguments.build, cases, root=arguments.root.resolve(), jobs=arguments.jobs)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    missing = []
    failed = []
    timeouts = 0
    reset_unknown = None
    for name in cases:
        result = case_result(arguments.build, name)
        if name not in outcomes or result is None:
            missing.append(name)
            continue
        if not outcomes[name]:
            failed.append((name, result.get("misses") or ["failed without a recorded miss"]))
        if name in TRIM_RANGE_CASES and result.get("timeout_due") and result.get("timeout_flagged"):
            timeouts += 1
        if name == "reset_outputs_known":
            reset_unknown = result.get("unknown_outputs")

    for name, misses in failed:
        print(f"miss: {name}: {'; '.join(misses)}")
    for name in missing:
        print(f"miss: {name}: no result")
    print(f"failures = {len(failed) + len(missing)}")
    if reset_unknown is not None:
        print(f"reset_unknown = {reset_unknown}")
    print(f"timeouts_flagged = {timeouts}")
    if missing or (reset_unknown is None and "reset_outputs_known" in cases):
        print("logic bench: results are missing", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
