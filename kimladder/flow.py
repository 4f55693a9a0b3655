import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
RESULTS = Path("results/ihp-sg13g2/kl_phases/base")
ROUTE_METRICS = Path("logs/ihp-sg13g2/kl_phases/base/5_2_route.json")
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = ("slow_1p08V_125C", "fast_1p32V_m40C")
WORST = re.compile(r"^worst slack (max|min) ([-+\d.eE]+)\s*$")
ENDPOINTS = re.compile(r"^timed_endpoints = (\d+)\s*$")


class FlowError(RuntimeError):
    pass


def run_flow(work):
    """The kit's stock OpenROAD flow from the RTL to a routed layout, in a folder of its own."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"KIMLADDER_ROOT={ROOT}", "NUM_CORES=2",
    ]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    (work / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise FlowError(f"the flow exited with {result.returncode}: {' / '.join(tail)}")
    for name in ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.gds"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")


def parse_timing(text):
    """Endpoint count and worst setup and hold slack from one OpenSTA report."""
    found = {}
    for line in text.splitlines():
        if match := WORST.match(line):
            found["setup" if match.group(1) == "max" else "hold"] = float(match.group(2))
        elif match := ENDPOINTS.match(line):
            found["endpoints"] = int(match.group(1))
    missing = {"setup", "hold", "endpoints"} - set(found)
    if missing:
        raise FlowError(f"the timing report has no {sorted(missing)}")
    if found["endpoints"] == 0:
        raise FlowError("no register endpoint was timed")
    return found


def corner_timing(work, pdk_root, corner):
    liberty = Path(pdk_root) / LIBERTY.format(corner)
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_RESULTS=str(work / RESULTS))
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(TIMING)], capture_output=True, text=True, env=environment
    )
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise FlowError(f"OpenSTA at {corner} failed, see timing_{corner}.log")
    return parse_timing(result.stdout)


def route_violations(work):
    try:
        metrics = json.loads((work / ROUTE_METRICS).read_text())
        return int(metrics["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no detailed-route violation count ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.flow")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    parser.add_argument("--reuse", action="store_true", help="time a flow already run in --work")
    arguments = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set")
        work = Path(arguments.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        if not arguments.reuse:
            run_flow(work)
        timing = {corner: corner_timing(work, pdk_root, corner) for corner in CORNERS}
        violations = route_violations(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, found in timing.items():
        print(f"setup {corner}: {found['setup']:.4f} ns, hold {found['hold']:.4f} ns, {found['endpoints']} endpoints")
    print(f"setup_slack_ns = {min(found['setup'] for found in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold'] for found in timing.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
