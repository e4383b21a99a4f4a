# ----------------------------------------------------------------------------
# logic.py  Trim logic testbench and reset test
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys

from easmix import bench_folder

RTL = "rtl/easmix_trim.sv"
TESTBENCH = "tb/easmix_trim_tb.sv"
RESET_TEST = "tb/easmix_trim_reset.sv"
GATES = "build/synth/easmix_trim.v"
WORK = "build/logic"

CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
TOOLS = ("verilator", "iverilog", "vvp", "make", "yosys")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?\d+)\s*$")


class LogicError(RuntimeError):
    """A tool is missing, a build failed, or a run printed no figures."""


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def read_figures(text, names):
    """Integer figures `name = N`, each printed exactly once, from a run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise LogicError(f"{name} is printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the output")
    return found


def read_testbench(text):
    """Checks and failures of the Verilator testbench."""
    figures = read_figures(text, ("checks", "failures"))
    if figures["checks"] <= 0 or not 0 <= figures["failures"] <= figures["checks"]:
        raise LogicError(f"implausible counts: {figures}")
    return figures


def read_reset(text):
    """Outputs looked at and unknown outputs of the Icarus reset test."""
    figures = read_figures(text, ("outputs", "unknown_outputs"))
    if figures["outputs"] <= 0 or not 0 <= figures["unknown_outputs"] <= figures["outputs"]:
        raise LogicError(f"implausible counts: {figures}")
    return figures


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def run(command, log):
    """Run one tool, keep its output in log, and return that output."""
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def testbench(work):
    folder = os.path.join(work, "verilator")
    run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-j", "1",
         "--build-jobs", "1", "-Mdir", folder, "--top-module", "easmix_trim_tb",
         TESTBENCH, RTL], os.path.join(work, "verilator.log"))
    output = run([os.path.join(folder, "Veasmix_trim_tb")], os.path.join(work, "testbench.log"))
    return read_testbench(output)


def reset_test(work, name, sources, defines=()):
    image = os.path.join(work, f"reset_{name}.vvp")
    run(["iverilog", "-g2012", *defines, "-o", image, "-s", "easmix_trim_reset",
         RESET_TEST, *sources], os.path.join(work, f"iverilog_{name}.log"))
    output = run(["vvp", "-n", image], os.path.join(work, f"reset_{name}.log"))
    return read_reset(output)


def gate_sources(work):
    """Gate netlist from the project's synthesis, rebuilt when the RTL is newer."""
    run(["make", "--no-print-directory", "build/synth/easmix_trim.json"],
        os.path.join(work, "synth.log"))
    if not os.path.isfile(GATES) or os.path.getmtime(GATES) < os.path.getmtime(RTL):
        raise LogicError(f"{GATES} is missing or older than {RTL}")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    models = [os.path.join(kit, name) for name in CELL_MODELS]
    for model in models:
        if not os.path.isfile(model):
            raise LogicError(f"no cell model {model}")
    return [GATES, *models]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="easmix.logic")
    parser.add_argument("--work", default=bench_folder("logic", WORK), help="build folder")
    args = parser.parse_args(argv)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise LogicError(f"not installed: {', '.join(missing)}")
        if not os.environ.get("PDK_ROOT"):
            raise LogicError("PDK_ROOT is not set")
        os.makedirs(args.work, exist_ok=True)

        bench = testbench(args.work)
        print(f"testbench: {bench['failures']} of {bench['checks']} checks failed")

        # The gate run uses the kit's functional models with unit delays, so
        # that every X reaches the outputs through the cells' own primitives.
        rtl = reset_test(args.work, "rtl", [RTL])
        gates = reset_test(args.work, "gates", gate_sources(args.work),
                           ("-DFUNCTIONAL", "-DUNIT_DELAY=#1"))
        print(f"reset test, RTL: {rtl['unknown_outputs']} of {rtl['outputs']} outputs unknown")
        print(f"reset test, gates: {gates['unknown_outputs']} of {gates['outputs']} outputs unknown")
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
