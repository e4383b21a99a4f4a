# ----------------------------------------------------------------------------
# flow.py  OpenROAD flow of the trim logic, slack and violations
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

from easmix import bench_folder

CONFIG = "flow/config.mk"
SDC = "flow/constraint.sdc"
REPORT = "flow/report.tcl"
WORK = "build/flow"
DESIGN = "sky130hd/easmix_trim/base"

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TOOLS = ("make", "yosys", "openroad")

CORNER_LINE = re.compile(r"^flow corner (\w+) (setup|hold|antennas) (\S+)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)

# Slack beyond this means that no path was timed
NO_PATHS_NS = 1e6


class FlowError(RuntimeError):
    """A flow step or report is missing, failed or could not be read."""


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_corner(text, corner):
    """Setup slack, hold slack (ns) and antenna violations printed by report.tcl."""
    found = {}
    for line in text.splitlines():
        match = CORNER_LINE.match(line)
        if not match:
            continue
        if match.group(1) != corner:
            raise FlowError(f"a line of corner {match.group(1)} in the {corner} report")
        key = match.group(2)
        if key in found:
            raise FlowError(f"{key} is printed twice at {corner}")
        try:
            found[key] = float(match.group(3)) if key != "antennas" else int(match.group(3))
        except ValueError:
            raise FlowError(f"unreadable {key} at {corner}: {match.group(3)}") from None
    for key in ("setup", "hold", "antennas"):
        if key not in found:
            raise FlowError(f"no {key} figure at {corner}")
    for key in ("setup", "hold"):
        if not math.isfinite(found[key]) or abs(found[key]) > NO_PATHS_NS:
            raise FlowError(f"{key} slack at {corner} is {found[key]}, so no path was timed")
    if found["antennas"] < 0:
        raise FlowError(f"negative antenna count at {corner}")
    return found


def count_drc(text):
    """Violations in a detailed router's DRC report, which is empty when clean."""
    count = sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation entries")
    return count


def worst(corners):
    """Worst slack over the corners and the violations counted once."""
    return {
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
        "antennas": max(figures["antennas"] for figures in corners.values()),
    }


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, check=False)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    with open(log) as handle:
        return handle.read()


def flow(root, work, cores):
    """The stock flow from synthesis to the final database, in a fresh folder."""
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    run(["make", "-C", os.environ["FLOW_HOME"], "finish",
         f"DESIGN_CONFIG={os.path.join(root, CONFIG)}", f"WORK_HOME={work}",
         f"EASMIX_ROOT={root}", f"NUM_CORES={cores}"],
        os.path.join(work, "flow.log"))


def report(root, work, corner):
    results = os.path.join(work, "results", DESIGN)
    env = dict(os.environ,
               FLOW_CORNER=corner,
               FLOW_LIB=os.path.join(os.environ["PDK_ROOT"], LIBRARY, CORNERS[corner]),
               FLOW_ODB=os.path.join(results, "6_final.odb"),
               FLOW_SPEF=os.path.join(results, "6_final.spef"),
               FLOW_SDC=os.path.join(root, SDC))
    for name in ("FLOW_LIB", "FLOW_ODB", "FLOW_SPEF"):
        if not os.path.isfile(env[name]):
            raise FlowError(f"no {env[name]}")
    text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                os.path.join(root, REPORT)],
               os.path.join(work, f"report_{corner}.log"), env)
    return read_corner(text, corner)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="easmix.flow")
    parser.add_argument("--work", default=bench_folder("flow", WORK), help="flow folder")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow")
    parser.add_argument("--report-only", action="store_true",
                        help="time and count an existing run")
    args = parser.parse_args(argv)

    root = os.getcwd()
    work = os.path.abspath(args.work)
    start = time.monotonic()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
        if missing:
            raise FlowError(f"missing: {', '.join(missing)}")

        if not args.report_only:
            flow(root, work, args.cores)

        drc_report = os.path.join(work, "reports", DESIGN, "5_route_drc.rpt")
        if not os.path.isfile(drc_report):
            raise FlowError(f"no {drc_report}")
        with open(drc_report) as handle:
            drc = count_drc(handle.read())

        corners = {corner: report(root, work, corner) for corner in CORNERS}
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"corner {corner}: setup slack {figures['setup']:.4f} ns, "
              f"hold slack {figures['hold']:.4f} ns, {figures['antennas']} antenna nets")
    figures = worst(corners)
    print(f"routing DRC: {drc}, wall time {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {drc + figures['antennas']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
