import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sar_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ORFS_FOLDERS = ("logs", "objects", "reports", "results", "timing", "drc")
SUMMARY_KEYS = {
    "corner": str,
    "setup_slack_ns": float,
    "hold_slack_ns": float,
    "max_slew_violations": int,
    "max_capacitance_violations": int,
    "max_fanout_violations": int,
    "check_setup_lines": int,
}
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


class FlowError(Exception):
    pass


# REPORT PARSING

def last_count(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line reports {what}")
    return int(found[-1])


def route_drc_count(report):
    count = 0
    expected = "type"
    for number, line in enumerate(report.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if expected == "type" and re.fullmatch(r"violation type: \S.*", stripped):
            count += 1
            expected = "srcs"
        elif expected == "srcs" and re.fullmatch(r"srcs:.*", stripped):
            expected = "bbox"
        elif expected == "bbox" and re.fullmatch(r"bbox = .* on Layer \S+", stripped):
            expected = "type"
        else:
            raise FlowError(f"route DRC report, line {number}: unparsed: {stripped}")
    if expected != "type":
        raise FlowError("route DRC report ends inside a violation")
    return count


def route_violations(report, log):
    listed = route_drc_count(report)
    logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log,
                        "the detailed router's violations")
    if listed != logged:
        raise FlowError(f"route DRC report lists {listed} violations, the router's log {logged}")
    return listed


def antenna_violations(log):
    nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", log, "antenna net violations")
    last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations", log, "antenna pin violations")
    return nets


def layout_drc_count(database):
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"layout DRC database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("layout DRC database has no item list")
    count = 0
    for item in items:
        if item.tag != "item" or not item.findtext("category"):
            raise FlowError(f"layout DRC database: unparsed entry <{item.tag}>")
        count += int(item.findtext("multiplicity") or 1)
    return count


def timing_summary(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match[1] not in SUMMARY_KEYS or match[1] in values:
            raise FlowError(f"timing summary, line {number}: unparsed: {line.strip()}")
        try:
            values[match[1]] = SUMMARY_KEYS[match[1]](match[2])
        except ValueError:
            raise FlowError(f"timing summary, line {number}: not a number: {match[2]}") from None
    missing = [key for key in SUMMARY_KEYS if key not in values]
    if missing:
        raise FlowError(f"timing summary lacks {', '.join(missing)}")

    # OpenSTA gives an infinite slack where no path is constrained.
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(values[key]) or abs(values[key]) > 1e6:
            raise FlowError(f"{values['corner']}: {key} is {values[key]}, so no path was timed")
    if values["check_setup_lines"]:
        raise FlowError(f"{values['corner']}: check_setup reports {values['check_setup_lines']} lines "
                        "of missing constraints")
    return values


def figures(route, antenna, layout, summaries):
    if not summaries:
        raise FlowError("no corner was timed")
    electrical = sum(summary[key] for summary in summaries for key in ELECTRICAL)
    return {
        "violations": route + antenna + layout + electrical,
        "setup_slack_ns": min(summary["setup_slack_ns"] for summary in summaries),
        "hold_slack_ns": min(summary["hold_slack_ns"] for summary in summaries),
    }


# RUNS

def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"{name} is not on the PATH")
    return found


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def clean_environment():
    # A make above this script would hand its job server and flags to the flow's own makes.
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def run_flow(work):
    flow_home = setting("FLOW_HOME")
    kit = setting("PDK_ROOT") / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    make, klayout, openroad = tool("make"), tool("klayout"), tool("openroad")
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    for name in ("timing", "drc"):
        (work / name).mkdir(parents=True)
    env = clean_environment()

    run([make, "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "orfs.log", env, work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # The deck's density rules judge the chip around the macro, so they are left out here.
    database = work / "drc" / "6_drc.lyrdb"
    deck = flow_home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    run([klayout, "-zz", "-r", str(deck), "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={database}", "-rd", "densityRules=false", "-rd", "threads=1"],
        work / "drc" / "drc.log", env, work)

    summaries = []
    for corner, liberty in LIBERTY.items():
        timing = work / "timing"
        env_corner = dict(env, TIMING_CORNER=corner, TIMING_LIBERTY=str(kit / liberty),
                          TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                          TIMING_SDC=str(FLOW / "constraint.sdc"),
                          TIMING_PATHS=str(timing / f"{corner}.rpt"), TIMING_SUMMARY=str(timing / f"{corner}.txt"))
        run([openroad, "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "timing.tcl")],
            timing / f"{corner}.log", env_corner, work)
        summaries.append(timing_summary(read(timing / f"{corner}.txt")))

    route_log = read(logs / "5_2_route.log")
    counts = {
        "route": route_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna": antenna_violations(route_log),
        "layout": layout_drc_count(read(database)),
    }
    return counts, summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m giebel.flow")
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    arguments = parser.parse_args(argv)
    if arguments.work:
        work = arguments.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        counts, summaries = run_flow(work)
        results = figures(counts["route"], counts["antenna"], counts["layout"], summaries)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    print(f"flow: {work}, wall {time.monotonic() - start:.0f} s, CPU {cpu:.0f} s", file=sys.stderr)
    print(f"flow: route DRC {counts['route']}, antenna nets {counts['antenna']}, layout DRC {counts['layout']}",
          file=sys.stderr)
    for summary in summaries:
        print(f"flow: {summary['corner']}: setup {summary['setup_slack_ns']:.4f} ns, "
              f"hold {summary['hold_slack_ns']:.4f} ns, "
              + ", ".join(f"{key} {summary[key]}" for key in ELECTRICAL), file=sys.stderr)
    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
