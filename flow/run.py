#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.cal import recorded_logic_power  # noqa: E402

FLOW = ROOT / "flow"
RECORD = FLOW / "logic_power.txt"
PICTURE = ROOT / "doc" / "layout_cal_fsm.png"
FORMATS = {"ns": ".3f", "mw": ".4f", "pct": ".2f", "um2": ".1f"}
VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES"]


def fail(message):
    sys.exit(f"flow: {message}")


def orfs(work, *targets, log=None):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", *targets]
    # A parent make (make test runs the configurations with -j) passes its flags down, and the flow's
    # Makefile then raced itself to missing SDC targets. The flow gets a make of its own.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(TMPDIR="/tmp", NUM_CORES="2")
    if log is None:
        return subprocess.run(command, env=env, cwd=work, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, env=env, cwd=work, stdout=stream, stderr=subprocess.STDOUT)


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    if orfs(work, log=log).returncode != 0:
        sys.stdout.write("".join(log.read_text().splitlines(True)[-40:]))
        fail(f"the flow failed, see {log}")

    printed = orfs(work, *(f"print-{name}" for name in VARIABLES))
    variables = dict(re.findall(r"^(\w+): (.*)$", printed.stdout, re.M))
    if printed.returncode != 0 or set(variables) != set(VARIABLES):
        fail("could not read the flow's variables")
    return variables


def read_figures(work, variables):
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    for path in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt"):
        if not path.is_file():
            fail(f"{path} is missing")

    # The router's DRC report has one "violation type" line for each marker.
    drc = (reports / "5_route_drc.rpt").read_text()
    figures = {"drc_violations": len(re.findall(r"^violation type", drc, re.M))}
    if drc.strip() and not figures["drc_violations"]:
        fail("could not read 5_route_drc.rpt")

    for corner in ("slow", "fast", "typical"):
        env = dict(os.environ, CAL_FSM_CORNER=corner, CAL_FSM_SDC=str(FLOW / "cal_fsm.sdc"), **variables)
        session = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                                  str(FLOW / "report.tcl")],
                                 env=env, cwd=work, capture_output=True, text=True)
        (work / f"report_{corner}.log").write_text(session.stdout + session.stderr)
        if session.returncode != 0:
            fail(f"the {corner} report failed, see {work / f'report_{corner}.log'}")
        for name, value in re.findall(r"^figure (\w+) (\S+)$", session.stdout, re.M):
            figures[name] = float(value)
    return figures


def read_record():
    try:
        return recorded_logic_power(RECORD)
    except MeasureError as error:
        fail(f"{error}; write it with --record")


def main():
    parser = argparse.ArgumentParser(description="Calibration logic through the stock OpenROAD flow")
    parser.add_argument("--record", action="store_true", help=f"write {RECORD.relative_to(ROOT)}")
    parser.add_argument("--picture", action="store_true", help=f"render {PICTURE.relative_to(ROOT)}")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    variables = run_flow(work)
    figures = read_figures(work, variables)

    figures["violations"] = sum(figures.get(name, math.nan)
                                for name in ("drc_violations", "antenna_violations", "unrouted_nets"))
    for corner in ("slow", "fast"):
        figures[f"slack_{corner}_ns"] = min(figures.get(f"setup_{corner}_ns", math.nan),
                                            figures.get(f"hold_{corner}_ns", math.nan))

    names = ["violations", "drc_violations", "antenna_violations", "unrouted_nets",
             "slack_slow_ns", "setup_slow_ns", "hold_slow_ns",
             "slack_fast_ns", "setup_fast_ns", "hold_fast_ns",
             "logic_power_search_mw", "logic_power_hold_mw", "cells", "area_um2", "die_area_um2"]
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        fail(f"could not read {', '.join(missing)}")

    if arguments.record:
        RECORD.write_text(
            "# Generated by flow/run.py (python3 flow/run.py --record): OpenSTA estimate of the routed logic "
            "at tt_025C_1v80, REF 32 MHz, DIV8 300 MHz\n"
            "# logic_power_mw is after DONE (clocks running, data held); the search has every data net "
            "at 0.1 transitions per DIV8 cycle\n"
            f"logic_power_mw = {figures['logic_power_hold_mw']:.6f}\n"
            f"logic_power_search_mw = {figures['logic_power_search_mw']:.6f}\n")
    recorded = read_record()
    change = 100 * (figures["logic_power_hold_mw"] - recorded) / recorded
    figures["logic_power_change_pct"] = round(change, 2) + 0.0
    names.insert(names.index("cells"), "logic_power_change_pct")

    if arguments.picture:
        from layout.plot import render
        render(Path(variables["RESULTS_DIR"]) / "6_final.gds", PICTURE)

    for name in names:
        print(f"{name} = {figures[name]:{FORMATS.get(name.rsplit('_', 1)[-1], '.0f')}}")


if __name__ == "__main__":
    main()
