"""Trains lane_logic in Icarus on the link of one corner, and prints the codes it found."""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from . import link, logic_bench

FLAGS = (("trim_timeout_even", 1), ("trim_timeout_odd", 2), ("sweep_timeout", 4), ("aligned", 8), ("trained", 16),
         ("narrow_eye", 32), ("saturated", 128))
TRAINED = 16


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="link parameters (JSON, keys in lullground.link.Params)")
    parser.add_argument("--build", type=Path, help="build folder, a fresh one under build/cocotb/train by default")
    arguments = parser.parse_args(argv)

    try:
        link.read_params(arguments.params)
    except link.LinkError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2

    if arguments.build is None:
        parent = logic_bench.ROOT / "build" / "cocotb" / "train"
        parent.mkdir(parents=True, exist_ok=True)
        build = Path(tempfile.mkdtemp(prefix=f"{arguments.params.stem}-", dir=parent))
    else:
        build = arguments.build
    try:
        outcomes = logic_bench.simulate(build, ["train"], {"LULL_TRAIN_PARAMS": str(arguments.params.resolve())})
    except logic_bench.BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    result = logic_bench.case_result(build, "train")
    if "train" not in outcomes or result is None or result.get("status") is None:
        print(f"train: no training result in {build}", file=sys.stderr)
        return 2

    status = result["status"]
    for name in ("trim_even", "trim_odd", "dly", "margin", "window"):
        if not isinstance(result.get(name), int):
            print(f"train: {name} missing from the training result in {build}", file=sys.stderr)
            return 2
        print(f"{name} = {result[name]}")
    for name, mask in FLAGS:
        print(f"{name} = {int(bool(status & mask))}")
    for miss in result.get("misses", []):
        print(f"train: against the link: {miss}", file=sys.stderr)
    if not status & TRAINED:
        print("train: training did not finish", file=sys.stderr)
        return 1
    if arguments.build is None:
        shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
