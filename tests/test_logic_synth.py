import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
CASES = ROOT / "tests" / "cases"
TOP = "lane_logic"

# passes whose banner must appear in the log, in this order
STEPS = (
    "Liberty frontend",
    "SLANG frontend",
    "SYNTH pass",
    "DFFLIBMAP pass",
    "ABC pass",
    "CHECK pass",
)

LATCH_CELL = re.compile(r"^(\$_DLATCH|\$dlatch|\$adlatch|sg13g2_dl[hl]r?q?_|sg13g2_[s]?lgcp_)")


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the typical Liberty of sg13g2_stdcell cannot be found")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not path.is_file():
        pytest.fail(f"typical Liberty not found at {path}")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def rtl_sources():
    # the package goes first, because every module imports it
    sources = sorted(LOGIC.glob("*.sv"))
    package = LOGIC / "lane_pkg.sv"
    if package not in sources:
        raise FileNotFoundError(f"{package} is missing")
    sources.remove(package)
    return [package] + sources


def synth_script(sources, top, lib):
    files = " ".join(str(path) for path in sources)
    return "; ".join(
        (
            f"read_liberty -lib {lib}",
            f"read_slang {files}",
            f"synth -top {top}",
            f"dfflibmap -liberty {lib}",
            f"abc -liberty {lib}",
            "opt_clean",
            "check -assert",
            f"stat -liberty {lib}",
        )
    )


def run_yosys(sources, top, workdir):
    log = Path(workdir) / f"{top}.log"
    # abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(
        [tool("yosys"), "-q", "-l", str(log), "-p", synth_script(sources, top, liberty())],
        capture_output=True,
        text=True,
        env=env,
        cwd=workdir,
    )
    text = log.read_text() if log.is_file() else ""
    return result.returncode, text + result.stdout + result.stderr


def summarise(log):
    """Steps, errors, cells and latches of a Yosys log.

    Cells are read from the last statistics section, which must list a cell total.
    """
    if not log.strip():
        raise ValueError("the Yosys log is empty")
    steps = [step for step in STEPS if f"Executing {step}" in log]
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*ERROR", line)]
    inferred = [line.strip() for line in log.splitlines() if "Latch inferred" in line]

    start = log.rfind("Printing statistics")
    if start < 0:
        raise ValueError("the Yosys log has no statistics section")
    total = None
    cells = {}
    for line in log[start:].splitlines():
        match = re.match(r"\s*(\d+)\s+(?:[\d.Ee+-]+\s+)?cells\s*$", line)
        if match and total is None:
            total = int(match.group(1))
            continue
        match = re.match(r"\s*(\d+)\s+(?:[\d.Ee+-]+\s+)?([$\\\w]+)\s*$", line)
        if match and total is not None:
            cells[match.group(2).lstrip("\\")] = int(match.group(1))
    if total is None:
        raise ValueError("the statistics section of the Yosys log gives no cell total")

    latches = {name: count for name, count in cells.items() if LATCH_CELL.match(name)}
    return {
        "steps": steps,
        "errors": errors,
        "inferred": inferred,
        "total": total,
        "cells": cells,
        "latches": latches,
    }


def failures(summary):
    found = []
    missing = [step for step in STEPS if step not in summary["steps"]]
    if missing:
        found.append(f"missing from the log: {', '.join(missing)}")
    found += summary["errors"]
    found += summary["inferred"]
    if summary["latches"]:
        found.append(f"latch cells: {summary['latches']}")
    unmapped = {name: count for name, count in summary["cells"].items() if name.startswith("$")}
    if unmapped:
        found.append(f"cells not mapped onto the kit: {unmapped}")
    if summary["total"] == 0:
        found.append("no cells")
    return found


@pytest.fixture(scope="module")
def lane_synth(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("synth")
    return run_yosys(rtl_sources(), TOP, workdir)


def test_lane_logic_synthesises_onto_the_kit(lane_synth):
    returncode, log = lane_synth
    summary = summarise(log)
    assert returncode == 0, "\n".join(summary["errors"]) or log[-2000:]
    assert failures(summary) == []
    assert summary["cells"].get("sg13g2_dfrbpq_1", 0) > 100
    print(f"{TOP}: {summary['total']} cells")


def test_latch_case_is_flagged(tmp_path):
    returncode, log = run_yosys([CASES / "logic_latch.sv"], "latch_case", tmp_path)
    assert returncode == 0
    summary = summarise(log)
    assert summary["latches"] or summary["inferred"]
    assert any("latch" in failure.lower() for failure in failures(summary))


def test_missing_step_is_flagged(lane_synth):
    _, log = lane_synth
    without_abc = log.replace("Executing ABC pass", "Executing nothing")
    found = failures(summarise(without_abc))
    assert found == ["missing from the log: ABC pass"]


def test_error_line_is_flagged(lane_synth):
    _, log = lane_synth
    found = failures(summarise(log + "\nERROR: Found 1 problems in 'check -assert'.\n"))
    assert found == ["ERROR: Found 1 problems in 'check -assert'."]


def test_cell_total_is_read_from_the_last_statistics(lane_synth):
    _, log = lane_synth
    summary = summarise(log)
    assert summary["total"] == sum(summary["cells"].values())


@pytest.mark.parametrize(
    "log, message",
    [
        ("", "empty"),
        ("1. Executing SLANG frontend.\n", "no statistics"),
        ("Printing statistics.\n\n=== lane_logic ===\n", "no cell total"),
    ],
)
def test_garbled_log_fails_clearly(log, message):
    with pytest.raises(ValueError, match=message):
        summarise(log)


def reset_loads(sources, top, workdir):
    """Cells on each raw reset input, and how many of those are clocked by that domain's clock."""
    queries = {}
    for domain in ("tx", "rx"):
        queries[domain] = f"w:rst_{domain}_ni %co1 t:* %i"
        queries[f"{domain}_clocked"] = f"w:rst_{domain}_ni %co1 t:* %i w:clk_{domain}_i %co1 %i"
    files = " ".join(str(path) for path in sources)
    script = [f"read_slang {files}", f"synth -top {top}"]
    for name, query in queries.items():
        script.append(f"tee -q -o {Path(workdir) / (name + '.txt')} select -list {query}")
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run([tool("yosys"), "-q", "-p", "; ".join(script)], capture_output=True, text=True, env=env,
                            cwd=workdir)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = {}
    for name in queries:
        path = Path(workdir) / f"{name}.txt"
        if not path.is_file():
            raise ValueError(f"Yosys wrote no list for {name}")
        counts[name] = len([line for line in path.read_text().splitlines() if line.strip()])
    return counts


def test_raw_resets_reach_only_their_synchronisers(tmp_path):
    # two flops of each synchroniser, on the same domain's clock, and nothing else
    counts = reset_loads(rtl_sources(), TOP, tmp_path)
    assert counts == {"tx": 2, "tx_clocked": 2, "rx": 2, "rx_clocked": 2}


def test_raw_reset_bypass_is_flagged(tmp_path):
    # the case clocks the receive synchroniser on clk_tx_i and puts a flop on the raw receive reset
    counts = reset_loads([LOGIC / "lane_reset_sync.sv", CASES / "logic_raw_reset.sv"], "raw_reset_case", tmp_path)
    assert counts == {"tx": 2, "tx_clocked": 2, "rx": 3, "rx_clocked": 1}


def test_rtl_compiles_in_icarus(tmp_path):
    sources = [str(path) for path in rtl_sources()]
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(tmp_path / "lane.vvp")] + sources,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower(), result.stderr


def test_rtl_is_clean_under_verilator_lint():
    sources = [str(path) for path in rtl_sources()]
    result = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP] + sources,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_sweep_fault_patch_applies_and_builds(tmp_path):
    shutil.copytree(LOGIC, tmp_path / "logic")
    fault = ROOT / "tests" / "faults" / "sweep_joins_wrap.patch"
    result = subprocess.run([tool("patch"), "-p1", "-i", str(fault)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "logic" / "lane_sweep.sv").read_text() != (LOGIC / "lane_sweep.sv").read_text()
    sources = [str(tmp_path / "logic" / path.name) for path in rtl_sources()]
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(tmp_path / "fault.vvp")] + sources,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
