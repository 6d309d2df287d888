#!/usr/bin/env python3
"""Icarus benches of the control logic: the reset test and the self-checking bench around the model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONTROL = ROOT / "rtl/pilot_ring_control.sv"
MODEL = ROOT / "rtl/model/pilot_ring_model.sv"
PARAMETERS = ROOT / "tests/cases/logic/ideal.params"


def simulate(folder, name, sources, defines=()):
    """Compiles and runs one testbench and returns its output, or exits on any error."""
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image),
                               *defines, *map(str, sources)],
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed on {name}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    output = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(output)
    # vvp reports some run-time errors and carries on, so its output is searched too.
    if ran.returncode != 0 or re.search(r"(?im)^(error|fatal|vvp error)|\$fatal", output):
        sys.stdout.write(output)
        sys.exit(f"vvp failed on {name}")
    return ran.stdout


def count(output, name, figure):
    """The testbench's own count and its number of checks, both of which must be there."""
    found = re.findall(rf"(?m)^{figure} = (\d+)$", output)
    checks = re.findall(r"(?m)^checks = (\d+)$", output)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        sys.stdout.write(output)
        sys.exit(f"{name} ended without its count of {figure} or of its checks")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=MODEL, help="the stage model's source")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    reset = simulate(folder, "reset_tb", [CONTROL, ROOT / "tests/logic/reset_tb.sv"])
    unknown = count(reset, "reset_tb", "unknown_outputs")

    bench = simulate(folder, "logic_tb", [CONTROL, arguments.model, ROOT / "tests/logic/logic_tb.sv"],
                     [f'-DLOGIC_PARAMETERS="{PARAMETERS}"'])
    failures = count(bench, "logic_tb", "failures")

    for line in reset.splitlines():
        if line.startswith("unknown output"):
            print(line)
    for line in bench.splitlines():
        if line.startswith("failed "):
            print(line)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
