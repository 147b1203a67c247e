#!/usr/bin/env python3
"""Benchmark of cuyrail size"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", help="CPU list for taskset, such as 0,1 (default: every core)")
    parser.add_argument("--spec", default="specs/hldo.toml")
    args = parser.parse_args()

    # Run the command as a user would, into a scratch design file
    with tempfile.TemporaryDirectory() as scratch:
        jobs = len(args.cores.split(",")) if args.cores else os.cpu_count()
        command = [sys.executable, "-m", "cuyrail", "size", args.spec, "--out", f"{scratch}/hldo.toml",
                   "--work", f"{scratch}/work", "--jobs", str(min(jobs, 3))]
        if args.cores:
            command = ["taskset", "-c", args.cores] + command
        print("benchmark: " + " ".join(command), flush=True)
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - start
    # Counts as the command reports them, also when no sizing passed
    found = re.search(r"size: (\d+) model evaluations, (\d+) ngspice runs", result.stdout)
    if not found:
        print(result.stderr, file=sys.stderr)
        print(f"benchmark: cuyrail size printed no counts, exit {result.returncode} after {seconds:.0f} s")
        return 1
    cores = args.cores or f"all {os.cpu_count()}"
    outcome = "passed" if result.returncode == 0 else f"failed with exit {result.returncode}"
    print(f"benchmark: cores {cores}: {found.group(1)} model evaluations, {found.group(2)} ngspice runs, "
          f"{seconds:.0f} s wall, {outcome}")
    return 0 if result.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
