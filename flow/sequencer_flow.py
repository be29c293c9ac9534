#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STAGE = "ihp-sg13g2/sequencer/base"


def run(command, log, timeout, **options):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout, **options)
        except subprocess.TimeoutExpired:
            sys.exit("%s timed out after %d s, see %s" % (command[0], timeout, log))
    text = Path(log).read_text()
    if result.returncode:
        sys.stdout.write(text[-3000:])
        sys.exit("%s failed with exit code %d, see %s" % (command[0], result.returncode, log))
    return text


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit("no %s in %s: %s" % (key, path, error))
    if not isinstance(value, int) or value < 0:
        sys.exit("%s in %s is %r" % (key, path, value))
    return value


def violations(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    # routing drc after the last detailed route; the report is empty when clean
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        sys.exit("no %s" % report)
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if listed != drc:
        sys.exit("%s lists %d violations, the route metrics %d" % (report, listed, drc))

    # antenna nets from the check after the last repair
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", (logs / "5_2_route.log").read_text())
    if not found or int(found[-1]) != antenna:
        sys.exit("the antenna check in 5_2_route.log does not match the route metrics (%d)" % antenna)
    return drc, antenna


def timing(work, corner, liberty):
    results = work / "results" / STAGE
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(liberty),
                       TIMING_NETLIST=str(results / "6_final.v"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "sequencer/constraint.sdc"),
                       TIMING_REPORT=str(work / ("timing_" + corner)))
    for name in ("TIMING_LIBERTY", "TIMING_NETLIST", "TIMING_SPEF", "TIMING_SDC"):
        if not Path(environment[name]).is_file():
            sys.exit("no %s" % environment[name])
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sequencer_timing.tcl")],
                 work / ("timing_%s.log" % corner), 600, cwd=work, env=environment)

    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", output, re.M | re.S)
    outside = output.replace(section.group(0), "") if section else output
    problems = re.findall(r"^(?:Error|Warning|unannotated driver).*$", outside, re.M)
    if not section:
        problems.append("no check_setup section")
    else:
        bounded = set(re.findall(r"^bounded endpoint (\S+)$", output, re.M))
        for warning in re.split(r"^(?=Warning)", section.group(1), flags=re.M):
            if not warning.strip():
                continue
            lines = warning.split("\n")
            names = [line.strip() for line in lines[1:] if line.strip()]
            if "unconstrained endpoints" not in lines[0] or not set(names) <= bounded:
                problems.append(warning.strip())
    if problems:
        sys.exit("%s corner: %s" % (corner, "; ".join(problems)))

    slack = {}
    for check in ("setup", "hold"):
        found = re.findall(r"^worst %s (\S+)$" % check, output, re.M)
        if len(found) != 1:
            sys.exit("%s corner printed no worst %s slack" % (corner, check))
        try:
            slack[check] = float(found[0])
        except ValueError:
            sys.exit("%s corner: worst %s slack %r" % (corner, check, found[0]))
        # OpenSTA gives 1e30 where no path is timed
        if abs(slack[check]) > 10:
            sys.exit("%s corner: worst %s slack %g ns, no path timed" % (corner, check, slack[check]))
    electrical = len(re.findall(r"\(VIOLATED\)", Path(environment["TIMING_REPORT"] + ".electrical").read_text()))
    return slack, electrical


def main():
    start = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    cores = min(int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout), 4)
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))

    # synthesis to the final report and gds; make lvs is left out, as it fails as installed
    run(["make", "-f", str(FLOW_HOME / "Makefile"), "DESIGN_CONFIG=%s" % (FLOW / "sequencer/config.mk"),
         "WORK_HOME=%s" % work, "NUM_CORES=%d" % cores, "finish"],
        work / "flow.log", 1800, cwd=work, env=environment)

    drc, antenna = violations(work)
    worst = {}
    for corner, name in CORNERS.items():
        slack, electrical = timing(work, corner, KIT_LIBERTY / name)
        print("%s corner: setup slack %.3f ns, hold slack %.3f ns, %d slew, capacitance, fanout or pulse-width violations"
              % (corner, slack["setup"], slack["hold"], electrical))
        for check, value in slack.items():
            worst[check] = min(worst.get(check, value), value)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("routing drc violations %d, antenna nets %d" % (drc, antenna))
    print("run time: %.1f min wall, %.1f min cpu on %d cores"
          % ((time.time() - start) / 60, (children.ru_utime + children.ru_stime) / 60, cores))
    print("violations = %d" % (drc + antenna))
    print("setup_slack_ns = %.4f" % worst["setup"])
    print("hold_slack_ns = %.4f" % worst["hold"])


if __name__ == "__main__":
    main()
