#!/usr/bin/env python3
"""Correction logic through the stock ORFS flow on ihp-sg13g2, timed at the slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "viepipe_hdc"
PLATFORM = "ihp-sg13g2"
DESIGN_FILES = ["config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS_UW = {"W": 1e6, "mW": 1e3, "uW": 1.0, "nW": 1e-3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# report parsing

def time_unit_ns(text):
    """Nanoseconds in one time unit of an OpenSTA report, from report_units."""
    found = re.findall(r"^\s*time\s+1(ps|ns|us)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no single time unit in the timing report")
    return TIME_UNITS_NS[found[0]]


def worst_slack_ns(text, check):
    """Worst setup or hold slack over the path groups listed in the report, in ns."""
    found = re.findall(rf"^slack {check} (\S+)(?: .*)?$", text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {check} slack in the timing report")
    for value in found:
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{check} slack is not a number: {value}")
    return min(float(value) for value in found) * time_unit_ns(text)


def total_power_uw(text):
    """Total power of report_power, in uW."""
    header = re.search(r"^\s*Power\s+Power\s+Power\s+Power\s+\((\w+)\)\s*$", text, re.MULTILINE)
    if not header or header.group(1) not in {"Watts", *POWER_UNITS_UW}:
        raise FlowError("no power unit in the power report")
    unit = "W" if header.group(1) == "Watts" else header.group(1)
    found = re.findall(rf"^\s*Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0*%\s*$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no single total in the power report")
    return float(found[0]) * POWER_UNITS_UW[unit]


def cell_count_and_area(text):
    found = re.findall(rf"^standard cells (\d+) area ({NUMBER}) um2$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no single cell count in the typical report")
    count, area = int(found[0][0]), float(found[0][1])
    if count <= 0 or area <= 0:
        raise FlowError("the routed database holds no standard cells")
    return count, area


def route_violations(report_text, metrics):
    """Violations left by the detailed router: its DRC report and its metric must agree."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counted = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise FlowError("the route metrics hold no DRC count")
    if counted != listed:
        raise FlowError(f"the route metrics count {counted} violations and its report lists {listed}")
    return counted


# flow run

def check_tools(flow_home):
    for tool in ["make", "yosys", "openroad", "klayout"]:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {flow_home}")


def prepare(run_dir, rtl_dir):
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise FlowError(f"no SystemVerilog sources in {rtl_dir}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    (run_dir / "rtl").mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy2(FLOW_DIR / name, run_dir / name)
    for source in sources:
        shutil.copy2(source, run_dir / "rtl" / source.name)


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, log in {log}")


def run_flow(run_dir, flow_home, cores):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={run_dir / 'config.mk'}",
        f"FLOW_HOME={flow_home}",
        f"WORK_HOME={run_dir}",
        f"NUM_CORES={cores}",
        "finish",
    ]
    run_logged(command, run_dir / "flow.log", run_dir)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def time_corner(run_dir, flow_home, results, corner, cores):
    env = dict(os.environ)
    env.update({
        "FLOW_ODB": str(results / "6_final.odb"),
        "FLOW_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(FLOW_DIR / "constraint.sdc"),
        "FLOW_LIB": str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        "FLOW_POWER": "1" if corner == "typical" else "0",
    })
    for key in ["FLOW_ODB", "FLOW_SPEF", "FLOW_LIB"]:
        if not Path(env[key]).is_file():
            raise FlowError(f"missing {env[key]}")
    log = run_dir / f"sta_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", str(cores), str(FLOW_DIR / "report.tcl")],
               log, run_dir, env)
    return read_text(log)


def measure(run_dir, flow_home, cores):
    """Figures of a finished run."""
    base = Path(PLATFORM) / DESIGN / "base"
    results = run_dir / "results" / base
    metrics = json.loads(read_text(run_dir / "logs" / base / "5_2_route.json"))
    violations = route_violations(read_text(run_dir / "reports" / base / "5_route_drc.rpt"), metrics)

    slow = time_corner(run_dir, flow_home, results, "slow", cores)
    fast = time_corner(run_dir, flow_home, results, "fast", cores)
    typical = time_corner(run_dir, flow_home, results, "typical", cores)
    cells, area = cell_count_and_area(typical)
    return {
        "route_violations": violations,
        "setup_slack_slow_ns": worst_slack_ns(slow, "setup"),
        "hold_slack_slow_ns": worst_slack_ns(slow, "hold"),
        "setup_slack_fast_ns": worst_slack_ns(fast, "setup"),
        "hold_slack_fast_ns": worst_slack_ns(fast, "hold"),
        "area_um2": area,
        "cells": cells,
        "power_uw": total_power_uw(typical),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the SystemVerilog sources")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "flow", help="run folder")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    # Four threads by default. Sign-off starts the flow late, as the stage's benches finish, so it sets the
    # run's end; four threads took 6.2 minutes against 9.1 on two, with the same routed figures.
    cores = int(os.environ.get("NUM_CORES") or 4)
    run_dir = args.run.resolve()

    try:
        check_tools(flow_home)
        prepare(run_dir, args.rtl.resolve())
        start = time.monotonic()
        run_flow(run_dir, flow_home, cores)
        print(f"flow: synthesis to final in {time.monotonic() - start:.0f} s, run folder {run_dir}")
        figures = measure(run_dir, flow_home, cores)
    except (FlowError, OSError, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print("power: report_power at typ_1p20V_25C, 2 MHz clock, 0.1 transitions a cycle on every net")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
