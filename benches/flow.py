#!/usr/bin/env python3
# =============================================================================
# flow.py : tune_sar through the stock OpenROAD flow, then slack at slow and fast
# =============================================================================
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = ("ihp-sg13g2", "tune_sar", "base")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

# CTS leaves its dummy loads (clkload*) with no net on their outputs, so SPEF has nothing to annotate there.
UNLOADED_DRIVER = re.compile(r"clkload\d+/\w+")


class FlowError(RuntimeError):
    pass


def require(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{what} missing: {path}")
    return path


def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} not found on PATH")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set (the stock OpenROAD flow)")
    home = pathlib.Path(home)
    require(home / "Makefile", "flow Makefile")
    if not (home / "platforms" / DESIGN[0]).is_dir():
        raise FlowError(f"platform {DESIGN[0]} missing under {home / 'platforms'}")
    return home


def stage_folders():
    return {kind: WORK.joinpath(kind, *DESIGN) for kind in ("logs", "reports", "results", "objects")}


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
def run_flow(home):
    for tool in ("make", "yosys", "openroad"):
        require_tool(tool)
    for path in (CONFIG, SDC, ROOT / "rtl" / "tune_sar.sv"):
        require(path, "flow input")
    for folder in stage_folders().values():
        shutil.rmtree(folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    log = WORK / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        try:
            # two threads, so the flow can run beside the other sign-off benches
            result = subprocess.run(["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
                                     "NUM_CORES=2"],
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT_S} s (log {log})") from None
    if result.returncode != 0:
        raise FlowError(f"flow failed, exit code {result.returncode} (log {log})")
    return time.monotonic() - start


def metric(path, key):
    try:
        data = json.loads(require(path, "flow metrics").read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} not read: {error}") from None
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    value = data[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path.name}: {key} = {value!r} is not a number")
    return value


def violations():
    route = stage_folders()["logs"] / "5_2_route.json"
    drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    return int(drc), int(antenna)


# -----------------------------------------------------------------------------
# OpenSTA, one corner at a time
# -----------------------------------------------------------------------------
def parse_sta(text):
    """Worst setup and hold slack from the report; every driver but CTS dummies annotated."""
    setup = re.findall(r"^worst slack max (\S+)$", text, re.M)
    hold = re.findall(r"^worst slack min (\S+)$", text, re.M)
    count = re.findall(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    if len(setup) != 1 or len(hold) != 1 or len(count) != 1:
        raise FlowError("sta report lacks its worst slack or annotation lines")
    try:
        slacks = float(setup[0]), float(hold[0])
    except ValueError:
        raise FlowError(f"sta slack not a number: {setup[0]!r}, {hold[0]!r}") from None
    listed = re.search(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    drivers = listed[1].split() if listed else []
    if len(drivers) != int(count[0]):
        raise FlowError("sta unannotated driver list not read")
    missing = [driver for driver in drivers if not UNLOADED_DRIVER.fullmatch(driver)]
    if missing:
        raise FlowError(f"no parasitics on {len(missing)} drivers, first {missing[0]}")
    return slacks


def corner_slack(home, corner):
    results = stage_folders()["results"]
    environ = dict(os.environ,
                   LIBERTY=str(require(home / "platforms" / DESIGN[0] / "lib" / LIBERTY[corner], "Liberty")),
                   NETLIST=str(require(results / "6_final.v", "final netlist")),
                   SPEF=str(require(results / "6_final.spef", "final SPEF")),
                   SDC=str(SDC))
    try:
        result = subprocess.run([require_tool("sta"), "-no_init", "-exit", str(STA_SCRIPT)], env=environ,
                                capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"sta at {corner} timed out") from None
    report = WORK / f"sta_{corner}.log"
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"sta at {corner} failed (log {report})")
    return parse_sta(result.stdout)


def main():
    home = flow_home()
    require(STA_SCRIPT, "STA script")
    seconds = run_flow(home)
    drc, antenna = violations()
    print(f"flow run: {seconds:.0f} s, routing DRC errors {drc}, antenna violations {antenna}")
    print(f"violations = {drc + antenna}")
    for corner in ("slow", "fast"):
        setup, hold = corner_slack(home, corner)
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        sys.exit(f"flow: {error}")
