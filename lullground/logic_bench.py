"""cocotb benches in Icarus: lane_logic with both loops closed around the behavioural link, and lane_prbs_check alone."""

import argparse
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
TOP = "lane_logic"

CASES = (
    ["trim_even_high_odd_low", "trim_even_low_odd_high", "trim_beyond_range_even", "trim_beyond_range_odd",
     "driver_disabled", "window_at_code_zero", "short_crossing_between_codes", "narrow_eye_latency"]
    + [f"align_rotation_{rotation:02d}" for rotation in range(16)]
    + ["route_change", "reset_outputs_known"]
)

# lane_logic cases of the flow's needs, in a module of their own
FLOW_CASES = ("tx_half_period_launch", "reset_synchronisers", "rx_clock_stopped")

# unit bench with lane_prbs_check as its toplevel
PRBS_CHECK_TOP = "lane_prbs_check"
PRBS_CHECK_CASES = ("prbs_words_pass", "all_zero_word_fails", "all_one_word_fails", "slip_dropped_bit_recovers",
                    "slip_repeated_bit_recovers", "zero_mission_counts_errors", "history_held_between_words")

ALL_CASES = tuple(CASES) + FLOW_CASES + PRBS_CHECK_CASES


class BenchError(RuntimeError):
    pass


def sources(root=ROOT):
    # the package first, since every module imports it
    files = sorted((root / "logic").glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {root / 'logic'}")
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def simulate(build, testcases, extra_env=None, root=ROOT, top=TOP, module="bench"):
    """Builds the toplevel and runs the named cocotb tests of module; returns {test: passed} from the results file."""
    from cocotb_tools.runner import get_runner

    build = Path(build).resolve()
    if build.exists():
        shutil.rmtree(build)
    results = build / "results"
    results.mkdir(parents=True)
    os.environ.setdefault("TMPDIR", "/tmp")
    for folder in (str(root), str(root / "tests" / "logic")):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    runner = get_runner("icarus")
    log = build / "simulation.log"
    try:
        runner.build(sources=sources(root), hdl_toplevel=top, build_dir=build / "sim", timescale=("1ns", "1ps"),
                     log_file=build / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"{top} does not build ({error}), see {build / 'build.log'}") from None
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build / "sim", test_dir=build,
                    testcase=list(testcases), seed=1, results_xml=str(build / "results.xml"), log_file=log,
                    extra_env={"LULL_RESULTS": str(results), **(extra_env or {})})
    except (SystemExit, Exception) as error:
        raise BenchError(f"the simulation stopped ({error}), see {log}") from None

    path = build / "results.xml"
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


def case_result(build, name):
    path = Path(build) / "results" / f"{name}.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "cocotb" / "logic")
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree whose logic/ is simulated")
    parser.add_argument("cases", nargs="*", help="a subset of the cases, while working")
    arguments = parser.parse_args(argv)
    cases = arguments.cases or ALL_CASES
    unknown = sorted(set(cases) - set(ALL_CASES))
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")

    # the lane_logic bench first, since its run clears the build folder
    runs = (
        (arguments.build, [name for name in cases if name in CASES], TOP, "bench"),
        (arguments.build / "flow", [name for name in cases if name in FLOW_CASES], TOP, "flow_cases"),
        (arguments.build / "prbs_check", [name for name in cases if name in PRBS_CHECK_CASES], PRBS_CHECK_TOP,
         "prbs_check_cases"),
    )
    outcomes = {}
    folders = {}
    for build, names, top, module in runs:
        if not names:
            continue
        try:
            outcomes.update(simulate(build, names, root=arguments.root.resolve(), top=top, module=module))
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 2
        folders.update((name, build) for name in names)

    missing = []
    failed = []
    timeouts = 0
    reset_unknown = None
    for name in cases:
        result = case_result(folders[name], name)
        if name not in outcomes or result is None:
            missing.append(name)
            continue
        if not outcomes[name]:
            failed.append((name, result.get("misses") or ["failed without a recorded miss"]))
        if result.get("timeout_due") and result.get("timeout_flagged"):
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
