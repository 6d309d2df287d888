#!/usr/bin/env python3
"""Routing violations, slack and power of the control logic after the stock OpenROAD flow."""

import os
import re
import subprocess
import sys
from pathlib import Path

from pilot_ring.reports import drc_items, read_figures, route_violations, unannotated_pins

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "scripts/logic_flow.sh"
CELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib"

# The kit has no fast view at 1.89 V and 85 C, so leakage is taken at 1.95 V and 100 C.
TYPICAL = LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LEAKY = LIBERTY / "sky130_fd_sc_hd__ff_100C_1v95.lib"

TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "total_power_uw", "leakage_na"]
PERIOD_NS = 5.0
FLOW_MINUTES = 12


def run(command, log, environment=None, minutes=2, cwd=None):
    """Runs a tool into its log and exits with the log's end if it fails."""
    ran = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes, cwd=cwd,
                         env={**os.environ, **(environment or {})})
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stdout.write("\n".join((ran.stdout + ran.stderr).splitlines()[-40:]) + "\n")
        sys.exit(f"{command[0]} failed, whole log in {log}")
    return ran.stdout + ran.stderr


def flow_variables(work, folder, names):
    output = run([str(FLOW), str(work), *[f"print-{name}" for name in names]], folder / "variables.log")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}: (\S+)\s*$", output)
        if len(found) != 1:
            sys.exit(f"the flow did not print {name}")
        values[name] = found[0]
    return values


def activity(folder, results):
    """Simulates the routed netlist with the kit's cell models and returns its VCD."""
    image = folder / "activity.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "activity_tb", "-o", str(image),
         str(ROOT / "flow/activity_tb.v"), f"{results}/6_final.v",
         str(CELLS / "verilog/primitives.v"), str(CELLS / "verilog/sky130_fd_sc_hd.v")],
        folder / "activity_compile.log")
    output = run(["vvp", "-n", str(image)], folder / "activity.log", cwd=folder)
    if re.search(r"(?im)^(error|fatal)", output) or not re.search(r"(?m)^conversions = 28$", output):
        sys.exit(f"the gate-level simulation did not run its conversions, log in {folder / 'activity.log'}")
    return folder / "activity.vcd"


def corner(folder, results, vcd, name, liberty):
    volts = re.search(r"_(\d)v(\d\d)\.lib$", str(liberty))
    if not volts:
        sys.exit(f"no supply in the name of {liberty}")
    supply = float(f"{volts[1]}.{volts[2]}")
    environment = {"RESULTS": results, "LIBERTY": str(liberty), "SUPPLY": str(supply),
                   "SDC": str(ROOT / "flow/constraint.sdc"), "VCD": str(vcd)}
    output = run(["sta", "-no_splash", "-exit", str(ROOT / "flow/timing.tcl")],
                 folder / f"timing_{name}.log", environment)
    if unannotated_pins(output) != 0:
        sys.exit(f"the VCD leaves pins without activity at the {name} corner")
    figures = read_figures(output, TIMING_FIGURES)

    # OpenSTA gives an infinite slack when no path is timed.
    for slack in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[slack]) >= PERIOD_NS:
            sys.exit(f"{slack} of {figures[slack]} ns at the {name} corner: no path was timed")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"

    run([str(FLOW), str(work), "finish"], folder / "flow.log", minutes=FLOW_MINUTES)
    paths = flow_variables(work, folder, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES",
                                          "FAST_LIB_FILES", "KLAYOUT_DRC_FILE"])

    # Routing
    routed = route_violations((Path(paths["LOG_DIR"]) / "5_2_route.log").read_text())

    # The kit's deck asks for four threads, and the machine's runs get one each.
    deck = folder / "one_thread.lydrc"
    stock = Path(paths["KLAYOUT_DRC_FILE"]).read_text()
    if len(re.findall(r"(?m)^threads\(\d+\)", stock)) != 1:
        sys.exit(f"no single threads() line in {paths['KLAYOUT_DRC_FILE']}")
    deck.write_text(re.sub(r"(?m)^threads\(\d+\)", "threads(1)", stock))
    run([str(FLOW), str(work), "drc", f"KLAYOUT_DRC_FILE={deck}"], folder / "drc.log", minutes=5)
    drawn = drc_items((Path(paths["REPORTS_DIR"]) / "6_drc.lyrdb").read_text())
    checked = read_figures(run(["openroad", "-no_splash", "-exit", str(ROOT / "flow/routing.tcl")],
                               folder / "routing.log", {"RESULTS": paths["RESULTS_DIR"]}),
                           ["antenna_nets", "unrouted_nets"])

    # Timing and power, one corner loaded at a time
    results = paths["RESULTS_DIR"]
    vcd = activity(folder, results)
    slow = corner(folder, results, vcd, "slow", paths["SLOW_LIB_FILES"])
    fast = corner(folder, results, vcd, "fast", paths["FAST_LIB_FILES"])
    typical = corner(folder, results, vcd, "typical", TYPICAL)
    leaky = corner(folder, results, vcd, "leakage", LEAKY)

    print(f"route_violations = {routed}")
    print(f"drc_violations = {drawn}")
    print(f"antenna_nets = {checked['antenna_nets']:.0f}")
    print(f"unrouted_nets = {checked['unrouted_nets']:.0f}")
    print(f"violations = {routed + drawn + checked['antenna_nets'] + checked['unrouted_nets']:.0f}")
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.4f}")
    print(f"power_tt_uw = {typical['total_power_uw']:.2f}")
    print(f"leakage_fast_na = {leaky['leakage_na']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"logic_flow: {error}")
