#!/usr/bin/env python3
# ==============================================================================
# logic.py                  logic bench: reset test in Icarus
# ==============================================================================
"""Runs the reset test of hodpulse_logic in Icarus and prints the count of
unknown output bits.  Exits non-zero when the test cannot run or its count
line is missing."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def unknown_outputs(text):
    """Count of unknown output bits from the reset test's log; one count line
    and a non-zero count of checks must be there."""
    counts = re.findall(r"^unknown_outputs (\d+)$", text, re.M)
    checks = re.findall(r"^checks (\d+)$", text, re.M)
    if len(counts) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise ValueError("the reset test printed no single count of unknown outputs")
    return int(counts[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("logic: no sources under rtl/", file=sys.stderr)
        return 1
    vvp = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(vvp), *sources,
                            str(ROOT / "tests" / "logic" / "reset_test.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        print(f"logic: iverilog failed\n{build.stderr}", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    try:
        count = unknown_outputs(run.stdout)
    except ValueError as error:
        print(f"logic: {error}\n{run.stdout[-2000:]}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
