import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lullground import logic_bench

ROOT = Path(__file__).resolve().parents[2]
FAULT = ROOT / "tests" / "faults" / "prbs_check_zero_run_removed.patch"


def test_prbs_check_bench_catches_a_checker_without_the_zero_rule(tmp_path):
    for folder in ("logic", "tests", "lullground"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__", "build"))
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    result = subprocess.run([patch, "-p1", "-i", str(FAULT)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "logic" / "lane_prbs_check.sv").read_text() != (ROOT / "logic" / "lane_prbs_check.sv").read_text()

    # the cocotb runner exits on a failed case when it sees pytest's variable, which would hide the misses
    env = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    result = subprocess.run(
        [sys.executable, "-m", "lullground.logic_bench", "--root", str(tmp_path), "--build", str(tmp_path / "build"),
         *logic_bench.PRBS_CHECK_CASES],
        capture_output=True, text=True, cwd=ROOT, env=env,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert failures, result.stdout
    assert int(failures.group(1)) >= 1
    assert "miss: zero_mission_counts_errors:" in result.stdout
