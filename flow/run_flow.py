#!/usr/bin/env python3
# =============================================================================
# run_flow.py  --  SAR logic through the stock OpenROAD flow
# =============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "logic" / "flow"
PLATFORM_PATH = Path("sky130hd") / "sar_logic" / "base"

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Each library corner is timed with the kit's extraction rules of its own
# side: largest RC with the slow cells, smallest with the fast ones.
RC_RULES = {"slow": "max", "fast": "min"}

# cmp_clk carries the generated clock, so it has no output delay of its own.
CLOCK_OUTPUTS = {"cmp_clk"}


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)


def tail(path, lines=40):
    try:
        text = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return "\n".join(text[-lines:])


# -----------------------------------------------------------------------------
# Reading the reports
# -----------------------------------------------------------------------------
def unconstrained_names(text):
    """Names that check_setup lists, other than the clock outputs."""
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.startswith("Warning: There "):
            continue
        listed = []
        for following in lines[index + 1:]:
            if not following.startswith("  ") or not following.strip():
                break
            listed.append(following.strip())
        if not listed:
            names.append(line)
        names += [name for name in listed if name not in CLOCK_OUTPUTS]
    return names


def read_corner(text):
    """Setup and hold slack in ns from the log of sta.tcl at one corner."""
    loose = unconstrained_names(text)
    if loose:
        raise ValueError(f"unconstrained or unclocked: {', '.join(loose)}")
    figures = {}
    for name in ("setup", "hold"):
        found = re.findall(rf"^corner_{name}_slack_ns = (-?[0-9]+\.[0-9]+)$",
                           text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} readings of {name} slack")
        figures[name] = float(found[0])
    return figures


def worst_slack(corners, name):
    """Smallest slack over the corners, or None if a corner lacks it."""
    values = [figures.get(name) for figures in corners.values()]
    if not values or None in values:
        return None
    return min(values)


def unique_keys(pairs):
    """The flow writes some metrics twice; both copies must agree."""
    table = {}
    for key, value in pairs:
        if key in table and table[key] != value:
            raise ValueError(f"{key} given as {table[key]} and {value}")
        table[key] = value
    return table


def read_route_violations(route_json, drc_count):
    """Router DRC, antenna nets and KLayout DRC markers."""
    route = json.loads(route_json, object_pairs_hook=unique_keys)
    drc_errors = int(route["detailedroute__route__drc_errors"])
    antenna_nets = int(route["detailedroute__antenna__violating__nets"])
    words = drc_count.split()
    if len(words) != 1:
        raise ValueError(f"KLayout DRC count unreadable: {drc_count!r}")
    layout_markers = int(words[0])
    if min(drc_errors, antenna_nets, layout_markers) < 0:
        raise ValueError("negative violation count")
    return drc_errors, antenna_nets, layout_markers


# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------
def flow_command(flow_home, targets):
    return [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"FLOW_ROOT={FLOW}",
        "NUM_CORES=2",
    ] + targets


def flow_make(flow_home, targets, log):
    with open(log, "w") as handle:
        result = subprocess.run(flow_command(flow_home, targets),
                                stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def flow_variable(flow_home, name):
    result = subprocess.run(flow_command(flow_home, ["-s", f"print-{name}"]),
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}:"):
            return line.split(":", 1)[1].split()
    return []


def time_corner(flow_home, corner, results):
    libraries = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES")
    if len(libraries) != 1:
        fail(f"{corner}: expected one Liberty file, got {libraries}")
        return {}
    rules = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "openlane" / \
        f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre"
    log = WORK / f"sta_{corner}.log"
    environment = dict(os.environ,
                       KHUSAR_LIB=libraries[0],
                       KHUSAR_ODB=str(results / "6_final.odb"),
                       KHUSAR_SDC=str(FLOW / "sar_logic.sdc"),
                       KHUSAR_RCX=str(rules),
                       KHUSAR_SPEF=str(WORK / f"{corner}.spef"))
    with open(log, "w") as handle:
        result = subprocess.run(
            ["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
            stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        fail(f"{corner}: OpenSTA run failed, see {log}\n{tail(log)}")
        return {}
    try:
        figures = read_corner(log.read_text(errors="replace"))
    except ValueError as error:
        fail(f"{corner}: {error}, see {log}")
        return {}
    print(f"{corner}: {Path(libraries[0]).name}, {RC_RULES[corner]} RC, "
          f"setup {figures['setup']} ns, hold {figures['hold']} ns", file=sys.stderr)
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
            return 1
    if shutil.which("openroad") is None:
        fail("openroad is not on PATH")
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / PLATFORM_PATH
    logs = WORK / "logs" / PLATFORM_PATH
    reports = WORK / "reports" / PLATFORM_PATH

    if flow_make(flow_home, ["finish"], WORK / "flow.log") != 0:
        fail(f"flow failed, see {WORK / 'flow.log'}\n{tail(WORK / 'flow.log')}")
        return 1

    # Route violations
    figures = {}
    if flow_make(flow_home, ["drc"], WORK / "drc.log") != 0:
        fail(f"KLayout DRC failed, see {WORK / 'drc.log'}")
    else:
        try:
            counts = read_route_violations((logs / "5_2_route.json").read_text(),
                                           (reports / "6_drc_count.rpt").read_text())
            print("route: %d router DRC, %d antenna nets, %d KLayout DRC markers"
                  % counts, file=sys.stderr)
            figures["route_violations"] = sum(counts)
        except (OSError, KeyError, ValueError) as error:
            fail(f"route violations not readable: {error}")

    # Timing, one corner a session
    corners = {corner: time_corner(flow_home, corner, results) for corner in RC_RULES}
    for name in ("setup", "hold"):
        worst = worst_slack(corners, name)
        if worst is not None:
            figures[f"{name}_slack_ns"] = worst

    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    if "route_violations" in figures:
        print(f"route_violations = {figures['route_violations']}")
    missing = {"setup_slack_ns", "hold_slack_ns", "route_violations"} - set(figures)
    if missing:
        fail(f"not read: {', '.join(sorted(missing))}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
