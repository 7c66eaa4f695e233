# ----------------------------------------------------------------------------
# calib_flow.py    Stock flow and timing of tx_calibration
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BUILD = ROOT / "build" / "calib_flow"
FLOW_DIRS = ("ihp-sg13g2", "tx_calibration", "base")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def last_count(pattern, text, what):
    """The last count that the pattern finds, which is the one after the final repair."""
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} count in the route log")
    return int(found[-1])


def violations(route_log):
    """Detailed-route and antenna violations left at the end of routing."""
    return (last_count(ROUTE_COUNT, route_log, "detailed-route violation")
            + last_count(ANTENNA_COUNT, route_log, "antenna"))


def slack(timing_log, check):
    """Worst slack of one check, in ns, as timing.tcl prints it."""
    found = re.findall(rf"^{check}_slack_ns = (\S+)\s*$", timing_log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {check} slack line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{check} slack is not a number: {found[0]}") from None

    # OpenSTA gives an unconstrained design a slack of about 1e30
    if not abs(value) < 1e3:
        raise FlowError(f"{check} slack of {found[0]} ns: no constrained path")
    return value


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-40:])
        raise FlowError(f"{command[0]} failed, see {log}\n{tail}")


def flow():
    """Runs the stock flow in its own build folder and returns the results folder."""
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("no ORFS under FLOW_HOME")
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    environment = dict(os.environ, ALTISPAN_ROOT=str(ROOT))
    run(["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", "NUM_CORES=2", "finish"],
        BUILD / "flow.log", cwd=BUILD, env=environment)
    return Path(home)


def timing(home, results, corner):
    """OpenSTA on the routed netlist with one corner's library loaded."""
    log = BUILD / f"timing_{corner}.log"
    environment = dict(
        os.environ,
        TIMING_LIBERTY=str(home / "platforms" / "ihp-sg13g2" / "lib" / CORNERS[corner]),
        TIMING_NETLIST=str(results / "6_final.v"),
        TIMING_SPEF=str(results / "6_final.spef"),
        TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"),
    )
    run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")], log, env=environment)
    return log.read_text()


def main():
    try:
        home = flow()
        results = BUILD.joinpath("results", *FLOW_DIRS)
        logs = BUILD.joinpath("logs", *FLOW_DIRS)
        for name in ("6_final.odb", "6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"missing {results / name}")
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"missing {route_log}")

        print(f"violations = {violations(route_log.read_text())}")
        for corner in CORNERS:
            report = timing(home, results, corner)
            for check in ("setup", "hold"):
                print(f"{check}_slack_{corner}_ns = {slack(report, check):.4f}")
    except FlowError as problem:
        print(f"calib_flow: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
