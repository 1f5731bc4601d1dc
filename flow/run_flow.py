#!/usr/bin/env python3
"""Run the stock ORFS flow on asaro_ctrl, from synthesis to the final reports."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
# one thread: CI counts CPU time, and the router's second thread adds to it
THREADS = 1


def flow_paths(work=WORK):
    """Folders that ORFS writes under its work home for this design."""
    tail = Path("sky130hd") / "asaro_ctrl" / "base"
    return {kind: Path(work) / kind / tail for kind in ("results", "reports", "logs")}


def run(work=WORK, target="finish"):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")

    # a fresh work home, so that no report of an earlier run is read
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR and no TERM
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"), NUM_CORES=str(THREADS))
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"ASARO_ROOT={ROOT}", f"NUM_CORES={THREADS}", target]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")
    return flow_paths(work)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--target", default="finish")
    arguments = parser.parse_args()
    try:
        run(arguments.work, arguments.target)
    except RuntimeError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
