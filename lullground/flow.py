"""lane_logic through the PDK's stock OpenROAD flow, timed once with each Liberty corner on the routed design."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "lane_logic"
PLATFORM = "ihp-sg13g2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(RuntimeError):
    pass


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def route_violations(log):
    """Violations left by the detailed router, from its last iteration in the route log."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" in line:
            match = ROUTE_VIOLATIONS.search(line)
            if match is None:
                raise FlowError(f"route log: unreadable line '{line.strip()}'")
            counts.append(_count(match.group(1), "route log"))
    if not counts:
        raise FlowError("route log: no count of violations")
    if "Complete detail routing" not in log:
        raise FlowError("route log: detailed routing did not complete")
    return counts[-1]


def antenna_violations(log):
    """Nets that break the antenna rules, from check_antennas on the final design."""
    counts = []
    for line in log.splitlines():
        if "ANT-0002" in line:
            match = ANTENNA_NETS.search(line)
            if match is None:
                raise FlowError(f"antenna log: unreadable line '{line.strip()}'")
            counts.append(_count(match.group(1), "antenna log"))
    if len(counts) != 1:
        raise FlowError(f"antenna log: {len(counts)} counts of net violations, expected one")
    return counts[0]


def worst_slacks(log):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if match is None or not re.fullmatch(NUMBER, match.group(2)):
            raise FlowError(f"timing log: unreadable line '{line.strip()}'")
        kind = match.group(1)
        if kind in found:
            raise FlowError(f"timing log: worst {kind} slack given twice")
        found[kind] = float(match.group(2))
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"timing log: no worst {kind} slack")
    return found["max"], found["min"]


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def environment(tmpdir):
    env = dict(os.environ)
    # abc hangs where TERM is unset and TMPDIR is long
    env["TMPDIR"] = tmpdir
    env.setdefault("TERM", "dumb")
    env["QT_QPA_PLATFORM"] = "offscreen"
    return env


def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"'{' '.join(map(str, command))}' failed with exit code {result.returncode}, see {log}")
    return read(log)


def run_flow(work, env, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # from scratch, since the stock makefile does not follow the SDC or this configuration
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # the flow runs in the work folder, so nothing lands beside the installed flow
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    run(command, work / "flow.log", work, env)
    return work / "results" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base"


def openroad(script, log, work, env):
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, work, env)


def time_corners(work, results, env):
    liberty_dir = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    slacks = {}
    for corner, name in LIBERTY.items():
        corner_env = dict(env, LANE_LIBERTY=str(liberty_dir / name), LANE_ODB=str(odb), LANE_SPEF=str(spef),
                          LANE_SDC_FILE=str(FLOW / "constraint.sdc"))
        log = openroad(FLOW / "sta.tcl", work / f"sta_{corner}.log", work, corner_env)
        slacks[corner] = worst_slacks(log)
    return slacks


def check_antennas(work, results, env):
    script = work / "antenna.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\ncheck_antennas -report_file {work / 'antenna.rpt'}\n")
    return antenna_violations(openroad(script, work / "antenna.log", work, env))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        with tempfile.TemporaryDirectory(prefix="flow", dir="/tmp") as tmpdir:
            env = environment(tmpdir)
            results, logs = run_flow(work, env, args.cores)
            routed = route_violations(read(logs / "5_2_route.log"))
            antennas = check_antennas(work, results, env)
            slacks = time_corners(work, results, env)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {routed}")
    print(f"antenna_violations = {antennas}")
    for corner in LIBERTY:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
