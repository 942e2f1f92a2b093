"""The sequencer through the stock OpenROAD flow, timed at the slow and fast Liberty corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORES = 2
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^worst_(setup|hold)_ns\s+(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"({path} is missing)"


def setting(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run_flow(flow_home):
    """The stock flow through detailed routing and fill, with its folders under build/flow."""
    folders = {name: WORK / folder for name, folder in
               (("RESULTS_DIR", "results"), ("LOG_DIR", "logs"), ("REPORTS_DIR", "reports"), ("OBJECTS_DIR", "objects"))}
    command = ["make", "-C", str(flow_home), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *(f"{name}={path}" for name, path in folders.items()), "route"]
    # variables given to an outer make would otherwise reach the flow's own
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    log = WORK / "flow.log"
    with log.open("w") as handle:
        status = subprocess.run(command, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {log.relative_to(ROOT)}:\n{tail(log)}")
    return folders


def time_corner(corner, liberty, database, rules):
    """(worst setup slack, worst hold slack) in ns with this corner's Liberty alone."""
    folder = WORK / "timing" / corner
    folder.mkdir(parents=True)
    environment = dict(os.environ, TIMING_LIBERTY=str(liberty), TIMING_ODB=str(database),
                       TIMING_RCX_RULES=str(rules), TIMING_SDC=str(DESIGN / "sequencer.sdc"))
    log = folder / "timing.log"
    with log.open("w") as handle:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(DESIGN / "timing.tcl")],
                                cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise FlowError(f"timing at {corner} stopped with status {status}, see {log.relative_to(ROOT)}:\n{tail(log)}")
    found = dict(SLACK.findall(log.read_text()))
    if set(found) != {"setup", "hold"}:
        raise FlowError(f"timing at {corner} printed no setup or hold slack, see {log.relative_to(ROOT)}")
    return float(found["setup"]), float(found["hold"])


def route_violations(folders):
    """Violations left by detailed routing, from its report, which must agree with the stage's metrics."""
    report = folders["REPORTS_DIR"] / "5_route_drc.rpt"
    metrics = folders["LOG_DIR"] / "5_2_route.json"
    if not report.is_file():
        raise FlowError(f"{report.relative_to(ROOT)} is missing")
    counted = sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type"))
    try:
        recorded = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count in {metrics.relative_to(ROOT)}: {error}")
    if not isinstance(recorded, int) or recorded != counted:
        raise FlowError(f"{report.name} lists {counted} violations and {metrics.name} records {recorded}")
    return counted


def main():
    began = time.monotonic()
    try:
        flow_home = setting("FLOW_HOME")
        pdk_root = setting("PDK_ROOT")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        libraries = {corner: pdk_root / LIBRARY / name for corner, name in CORNERS.items()}
        rules = flow_home / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
        for path in (*libraries.values(), rules):
            if not path.is_file():
                raise FlowError(f"{path} is missing")

        # a fresh tree, so that make cannot keep a stale result
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        folders = run_flow(flow_home)
        database = folders["RESULTS_DIR"] / "5_route.odb"
        if not database.is_file():
            raise FlowError(f"the flow left no {database.relative_to(ROOT)}")
        flow_seconds = time.monotonic() - began

        slacks = {corner: time_corner(corner, liberty, database, rules) for corner, liberty in libraries.items()}
        violations = route_violations(folders)
    except FlowError as error:
        sys.exit(f"flow failed: {error}")

    print(f"* ORFS ihp-sg13g2 flow of rtl/sequencer.sv through detailed routing on {CORES} cores, "
          f"{flow_seconds:.0f} s, in {WORK.relative_to(ROOT)}")
    print("* OpenSTA on the routed database with OpenRCX parasitics, one Liberty corner a session, derate 0.95 and 1.05")
    for corner, (setup, hold) in slacks.items():
        print(f"* {corner} ({CORNERS[corner]}): setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"drc_violations = {violations}")
    print(f"* wall time {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    main()
