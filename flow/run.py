#!/usr/bin/env python3
"""Health test through the stock OpenROAD flow."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "health"
VARIANT = "base"
CORNERS = ("slow", "fast")
THREADS = 2
TIME_LIMIT_S = 1800


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile}")
    return makefile


def run_flow(root, work, makefile):
    command = [
        "make", "-f", str(makefile),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    environment = dict(os.environ, NUM_CORES=str(THREADS), OMP_NUM_THREADS=str(THREADS))
    log_path = work / "flow.log"
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: log in {log_path}", flush=True)

    # Print each stage once, as make starts it
    stage_pattern = re.compile(r"(?:/logs/\S+/|^Running \S+, stage )(\d_\w+?)(?:\.log|$)")
    seen = set()
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)

        # Stop the whole make tree at the time limit, even while it prints nothing
        watchdog = threading.Timer(TIME_LIMIT_S, os.killpg, (process.pid, signal.SIGTERM))
        watchdog.start()
        try:
            for line in process.stdout:
                log.write(line)
                for stage in stage_pattern.findall(line):
                    if stage not in seen:
                        seen.add(stage)
                        print(f"flow: {time.monotonic() - start:6.0f} s  {stage}", flush=True)
            code = process.wait()
        finally:
            watchdog.cancel()
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
    if time.monotonic() - start >= TIME_LIMIT_S:
        raise FlowError(f"flow stopped after {TIME_LIMIT_S} s")
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"make exited with {code}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}")


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a finite number")
    return value


def route_violations(logs, reports):
    metrics = read_metrics(logs / "5_2_route.json")
    count = number(metrics, "detailedroute__route__drc_errors", "5_2_route.json")
    if count != int(count) or count < 0:
        raise FlowError(f"route violations read as {count}")

    # Count the detailed router's own report as well
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing DRC report {report}")
    text = report.read_text(errors="replace")
    listed = len(re.findall(r"^\s*violation type", text, re.MULTILINE))
    if text.strip() and not listed:
        raise FlowError(f"{report.name} holds text that is not a list of violations")
    if listed != count:
        raise FlowError(f"{report.name} lists {listed} violations, the metrics {int(count)}")
    return int(count)


def flow_variables(root, work, makefile, names):
    command = ["make", "-s", "-f", str(makefile), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"make could not print {names}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no value for {name}")
    return values


def corner_slack(root, work, results, corner, libraries):
    if len(libraries) != 1:
        raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, the script reads one")
    log_path = work / f"slack_{corner}.log"
    environment = dict(os.environ, HEALTH_LIB=libraries[0], HEALTH_RESULTS=str(results))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
               str(root / "flow" / "slack.tcl")]
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} took longer than 300 s")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} at {corner}, see {log_path}")
    if re.search(r"^(\[ERROR|Error)", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"openroad reported an error at {corner}, see {log_path}")

    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^slack {check} (\S+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no {check} slack in {log_path}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{check} slack at {corner} reads {found[0]!r}")
        # An unconstrained check comes back as a huge number
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack at {corner} is {value}, nothing is timed")
        slacks[check] = value
    print(f"flow: {corner:4s} setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns",
          flush=True)
    return slacks


def main():
    root = Path.cwd().resolve()
    if not (root / "flow" / "config.mk").is_file():
        raise FlowError(f"{root} is not the project's root (no flow/config.mk)")
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    makefile = flow_home()

    # Clear earlier results, so that make runs every step afresh
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    run_flow(root, work, makefile)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    final = read_metrics(logs / "6_report.json")
    violations = route_violations(logs, reports)

    # Time each corner in a session of its own, as sign-off does
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    libraries = flow_variables(root, work, makefile, ["CORNERS"] + names)
    if tuple(libraries["CORNERS"]) != CORNERS:
        raise FlowError(f"the flow's corners are {libraries['CORNERS']}, not {list(CORNERS)}")
    slacks = [corner_slack(root, work, results, corner, libraries[name])
              for corner, name in zip(CORNERS, names)]
    setup = min(slack["setup"] for slack in slacks)
    hold = min(slack["hold"] for slack in slacks)

    # Report the flow's own two-corner session and the size beside them
    source = "6_report.json"
    session_setup = number(final, "finish__timing__setup__ws", source)
    session_hold = number(final, "finish__timing__hold__ws", source)
    print(f"flow: both corners in one session: setup {session_setup:.4f} ns, hold {session_hold:.4f} ns",
          flush=True)
    cells = int(number(final, "finish__design__instance__count__stdcell", source))
    taps = int(number(final, "finish__design__instance__count__class:tap_cell", source))
    core_area = number(final, "finish__design__core__area", source)
    print(f"flow: {cells} standard cells ({taps} of them taps), core area {core_area:.1f} um2",
          flush=True)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: FAIL: {error}", flush=True)
        sys.exit(1)
