#!/usr/bin/env python3
"""Usage: python3 flow/run.py [OUT], where OUT defaults to $SIGNOFF_DIR"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "biquad_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
    sys.exit(f"ctrl_flow: {message}")


def run(command, log, **kwargs):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **kwargs)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}", log)


def figures(log, names):
    found = dict(FIGURE.findall(log.read_text(errors="replace")))
    values = {}
    for name in names:
        if name not in found:
            fail(f"no '{name} = ' line in {log}")
        try:
            value = float(found[name])
        except ValueError:
            fail(f"'{name} = {found[name]}' in {log} is not a number")
        if not math.isfinite(value):
            fail(f"'{name} = {found[name]}' in {log} is not finite")
        values[name] = value
    return values


def route_violations(logs, reports):
    log = logs / "5_2_route.log"
    report = reports / "5_route_drc.rpt"
    if not log.exists() or not report.exists():
        fail(f"detailed routing left no {log.name} or {report.name}")
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text(errors="replace"))
    if not counts:
        fail(f"no violation count in {log}")
    listed = report.read_text(errors="replace").count("violation type:")
    if int(counts[-1]) != listed:
        fail(f"{log.name} counts {counts[-1]} violations but {report.name} lists {listed}")
    return listed


def main():
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    out = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not out:
        sys.exit(__doc__)
    out = Path(out).resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    start = time.monotonic()

    # stale results would let make skip steps
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(out / folder, ignore_errors=True)

    # flow
    # Yosys's abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(out))
    run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
         f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={out}", "finish"],
        out / "flow.log", cwd=out, env=env)
    flow_seconds = time.monotonic() - start

    tail = Path(PLATFORM) / DESIGN / "base"
    results = out / "results" / tail
    drc = route_violations(out / "logs" / tail, out / "reports" / tail)

    # one corner a session
    names = ["setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns",
             "slew_violations", "cap_violations", "fanout_violations", "antenna_violations", "cells"]
    lib_dir = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    corners = {}
    for corner, lib in CORNERS.items():
        env = dict(os.environ,
                   CTRL_LIB=str(lib_dir / f"sg13g2_stdcell_{lib}.lib"),
                   CTRL_ODB=str(results / "6_final.odb"),
                   CTRL_SPEF=str(results / "6_final.spef"),
                   CTRL_SDC=str(FLOW_DIR / "constraint.sdc"))
        for name in ("CTRL_LIB", "CTRL_ODB", "CTRL_SPEF", "CTRL_SDC"):
            if not Path(env[name]).exists():
                fail(f"{env[name]} is missing")
        log = out / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW_DIR / "timing.tcl")],
            log, cwd=out, env=env)
        corners[corner] = figures(log, names)

    for corner, values in corners.items():
        print(f"{corner}: " + ", ".join(f"{name} {value:g}" for name, value in values.items()),
              file=sys.stderr)
    # the antenna check reads the layout alone, so it counts once
    antenna = max(values["antenna_violations"] for values in corners.values())
    electrical = sum(values[name] for values in corners.values()
                     for name in ("slew_violations", "cap_violations", "fanout_violations"))
    setup = min(min(values["setup_slack_ns"], values["recovery_slack_ns"])
                for values in corners.values())
    hold = min(min(values["hold_slack_ns"], values["removal_slack_ns"])
               for values in corners.values())
    print(f"routing {drc}, antenna {antenna:g}, slew/cap/fanout {electrical:g}; "
          f"{corners['slow']['cells']:g} cells besides fill; "
          f"flow {flow_seconds:.0f} s, total {time.monotonic() - start:.0f} s", file=sys.stderr)

    print(f"violations = {drc + int(antenna) + int(electrical)}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
