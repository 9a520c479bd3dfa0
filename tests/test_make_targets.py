import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLICER_GDS = "build/layout/slicer.gds"
BENCH_RUN = re.compile(r"signoff\s+(?:sim|run)\s+(\S+\.toml)")


def database(folder):
    """Rules of the folder's Makefile as {target: (prerequisites, recipe)}, read from make -p."""
    # a make above this test (make check) would hand its flags and jobserver down
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-prq"], cwd=folder, env=env, capture_output=True, text=True)
    # -q exits 1 for a target that is not up to date and 2 for an error
    if result.returncode > 1 or "# Files" not in result.stdout:
        raise AssertionError(f"make -prq read no database in {folder}: {result.stderr.strip()}")

    rules = {}
    target = None
    in_files = False
    for line in result.stdout.splitlines():
        if line.startswith("# Files"):
            in_files = True
        elif line.startswith("# files hash-table stats") or line.startswith("# VPATH"):
            in_files = False
        elif not in_files:
            continue
        elif line.startswith("\t") and target is not None:
            rules[target][1].append(line[1:])
        elif line and not line.startswith("#") and ":" in line and not re.match(r"^\S+\s*:?=", line):
            name, _, prerequisites = line.partition(":")
            target = name.strip()
            rules[target] = (prerequisites.replace("|", " ").split(), [])
        elif not line:
            target = None
    return rules


def needs_slicer(config, folder):
    """True if a configuration, or a file it includes, names the drawn slicer's GDS."""
    text = (folder / config).read_text()
    data = tomllib.loads(text)
    if SLICER_GDS in text:
        return True
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        if needs_slicer(name, folder):
            return True
    return False


def closure(rules, target):
    seen = set()
    pending = [target]
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        pending.extend(rules.get(name, ((), ()))[0])
    return seen


def missing_layout(folder):
    """Targets whose recipe runs a bench on a configuration with the slicer's layout, without drawing it first."""
    rules = database(folder)
    missing = []
    for target, (_, recipe) in sorted(rules.items()):
        configs = BENCH_RUN.findall("\n".join(recipe))
        if not configs or not any(needs_slicer(config, folder) for config in configs):
            continue
        if not closure(rules, target) & {SLICER_GDS, "slicer-layout"}:
            missing.append(target)
    return missing


def bench_targets(folder):
    rules = database(folder)
    return sorted(target for target, (_, recipe) in rules.items() if BENCH_RUN.search("\n".join(recipe)))


def test_every_bench_target_draws_the_slicer_first():
    assert missing_layout(ROOT) == []


def test_the_readme_commands_are_bench_targets():
    targets = bench_targets(ROOT)
    assert "lane-long" in targets
    assert "check" in targets


def test_every_bench_target_makes_the_venv_first():
    rules = database(ROOT)
    for target in bench_targets(ROOT):
        assert ".venv/.installed" in closure(rules, target), target


# the check itself, on small Makefiles of known answer
def write_project(folder, makefile):
    (folder / "cfg").mkdir()
    (folder / "cfg" / "limits.toml").write_text('name = "limits"\n')
    (folder / "cfg" / "drawn.toml").write_text(f'include = "cfg/limits.toml"\n[[cell]]\nname = "slicer"\nlayout = "{SLICER_GDS}"\n')
    (folder / "cfg" / "plain.toml").write_text('include = "cfg/limits.toml"\n')
    (folder / "cfg" / "nested.toml").write_text('include = "cfg/drawn.toml"\n')
    (folder / "Makefile").write_text(makefile.replace("    ", "\t"))


MAKEFILE = f"""
.PHONY: drawn plain nested direct chained slicer-layout
slicer-layout:
    true
{SLICER_GDS}:
    true
drawn:
    signoff sim cfg/drawn.toml bench --corner tt
plain:
    signoff sim cfg/plain.toml bench
nested: slicer-layout
    signoff run cfg/nested.toml -j 2
direct: {SLICER_GDS}
    signoff sim cfg/drawn.toml bench
chained: direct
    signoff run cfg/nested.toml
"""


def test_check_finds_a_missing_layout(tmp_path):
    write_project(tmp_path, MAKEFILE)
    assert missing_layout(tmp_path) == ["drawn"]


def test_check_follows_includes_and_prerequisites(tmp_path):
    write_project(tmp_path, MAKEFILE.replace("nested: slicer-layout", "nested:").replace("direct: " + SLICER_GDS, "direct:"))
    assert missing_layout(tmp_path) == ["chained", "direct", "drawn", "nested"]


def test_check_passes_when_every_target_draws(tmp_path):
    write_project(tmp_path, MAKEFILE.replace("drawn:\n", f"drawn: {SLICER_GDS}\n"))
    assert missing_layout(tmp_path) == []


def test_garbled_makefile_fails(tmp_path):
    write_project(tmp_path, "drawn:\n    signoff sim cfg/drawn.toml\n  broken line without a rule\n")
    with pytest.raises(AssertionError, match="read no database"):
        missing_layout(tmp_path)


def test_missing_configuration_fails(tmp_path):
    write_project(tmp_path, MAKEFILE.replace("cfg/plain.toml bench", "cfg/absent.toml bench"))
    with pytest.raises(FileNotFoundError):
        missing_layout(tmp_path)
