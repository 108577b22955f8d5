#!/usr/bin/env python3
"""Places and routes rx_ctrl through the stock ASAP7 OpenROAD flow and prints its figures."""

import fnmatch
import gzip
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DERATE_SCRIPT = os.path.join(ROOT, "flow", "derate.tcl")
STAGE = os.path.join("asap7", "rx_ctrl", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def read_route_violations(log):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    return int(counts[-1])


def read_corner_slacks(report):
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?)\s*ps\s*", line)
        if not match:
            raise FlowError(f"unreadable line in the corner report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"unknown corner {corner!r} in the corner report")
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} appears twice in the corner report")
        # an unconstrained corner reads as about 1e30
        if abs(value) > 1e6:
            raise FlowError(f"{corner} {check} has no constrained path")
        slacks[(corner, check)] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"the corner report has no {corner} {check} slack")
    return slacks


def read_derate(log):
    found = {}
    for side in ("late", "early"):
        values = re.findall(rf"^derate {side} (-?\d+(?:\.\d+)?) %\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the derate log has {len(values)} {side} derates instead of one")
        found[side] = float(values[0])
    return min(found.values()), found


def read_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    names = {
        "cells": "finish__design__instance__count__stdcell",
        "core_area_um2": "finish__design__core__area",
        "utilisation": "finish__design__instance__utilization",
    }
    figures = {}
    for name, key in names.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"the final metrics have no {key}")
        figures[name] = value
    if not 0 < figures["utilisation"] <= 1:
        raise FlowError(f"utilisation {figures['utilisation']} is not a fraction")
    return {
        "cells": int(figures["cells"]),
        "core_area_um2": figures["core_area_um2"],
        "utilisation_pct": 100 * figures["utilisation"],
    }


GROUP_HEADER = re.compile(r'\s*(cell|internal_power)\s*\(\s*"?([^")\s]*)"?\s*\)\s*(\{)?')


def liberty_view(text, drop_cells):
    kept = []
    depth = 0
    skip_below = None
    libraries = 0
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        if depth == 0 and re.match(r"\s*library\s*\(", line):
            libraries += 1
        header = skip_below is None and GROUP_HEADER.match(line)
        if header:
            group, name, brace = header.groups()
            if group == "internal_power" or any(fnmatch.fnmatchcase(name, pattern) for pattern in drop_cells):
                if not brace:
                    raise FlowError(f"Liberty line {number} opens its {group} group on another line")
                skip_below = depth
        if skip_below is None:
            kept.append(line)
        depth += line.count("{") - line.count("}")
        if depth < 0:
            raise FlowError(f"Liberty line {number} closes a group that was never opened")
        if skip_below is not None and depth <= skip_below:
            skip_below = None
    if depth != 0 or skip_below is not None:
        raise FlowError("the Liberty file ends inside a group")
    if libraries != 1:
        raise FlowError(f"the Liberty file holds {libraries} library groups instead of one")
    return "".join(kept)


def write_liberty_views(source_dir, views, drop_cells):
    for path in views:
        source = os.path.join(source_dir, os.path.basename(path))
        opener = gzip.open if source.endswith(".gz") else open
        try:
            with opener(source, "rt") as handle:
                text = handle.read()
        except OSError as error:
            raise FlowError(f"cannot read {source}: {error.strerror or error}") from None
        view = liberty_view(text, drop_cells)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with opener(path, "wt", **({"compresslevel": 1} if opener is gzip.open else {})) as handle:
            handle.write(view)


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# at most two threads: more add CPU time in the detailed router and no wall time
# that CI waits for, as the lane runs take longer
def cores():
    count = int(os.environ.get("NUM_CORES") or os.cpu_count() or 1)
    return max(1, min(count, 2))


def make_command(work, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return [
        "make", "-C", flow_home, "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", f"NUM_CORES={cores()}", *arguments,
    ]


def make(work, log_path, *targets):
    with open(log_path, "w") as log:
        result = subprocess.run(make_command(work, *targets), stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_file(log_path).splitlines()[-20:]
        raise FlowError(f"{' '.join(targets) or 'the flow'} failed, see {log_path}:\n" + "\n".join(tail))


def read_make_values(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in values:
                raise FlowError(f"the flow printed {name} twice")
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's setting {name} is empty")
    return values


def make_values(work, *names):
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's settings cannot be read: {result.stderr.strip()[-500:]}")
    return read_make_values(result.stdout, names)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = os.path.abspath(work)
    logs = os.path.join(work, "logs", STAGE)
    reports = os.path.join(work, "reports", STAGE)

    try:
        start = time.monotonic()
        settings = make_values(work, "LIBERTY_SOURCE_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                               "DONT_USE_CELLS")
        write_liberty_views(settings["LIBERTY_SOURCE_DIR"][0],
                            settings["SLOW_LIB_FILES"] + settings["FAST_LIB_FILES"],
                            settings["DONT_USE_CELLS"])
        make(work, os.path.join(work, "flow.log"), os.path.join(logs, "6_report.log"))
        wall = time.monotonic() - start
        usage = os.times()
        cpu = usage.user + usage.system + usage.children_user + usage.children_system

        derate_log = os.path.join(work, "derate.log")
        make(work, derate_log, "run", f"RUN_SCRIPT={DERATE_SCRIPT}", "RUN_LOG_NAME_STEM=derate")

        violations = read_route_violations(read_file(os.path.join(logs, "5_2_route.log")))
        slacks = read_corner_slacks(read_file(os.path.join(reports, "6_corners.rpt")))
        derate, sides = read_derate(read_file(derate_log))
        metrics = read_metrics(read_file(os.path.join(logs, "6_report.json")))
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ps = {slacks[(corner, check)]:.2f}")
    print(f"derate_pct = {derate:.3f}")
    print(f"derate_late_pct = {sides['late']:.3f}")
    print(f"derate_early_pct = {sides['early']:.3f}")
    print(f"cells = {metrics['cells']}")
    print(f"core_area_um2 = {metrics['core_area_um2']:.1f}")
    print(f"utilisation_pct = {metrics['utilisation_pct']:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
