"""Sequencer bench and reset test in Icarus, on the RTL and on the synthesised netlist."""

import os
import re
import shutil
import subprocess
import sys

RTL = "rtl/sequencer.sv"
NETLIST = "build/sequencer/sequencer.v"
FOLDER = "build/sequencer/bench"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# the kit's cell models in their zero-delay form; only the flops use UNIT_DELAY
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

BENCHES = (
    ("sequencer_tb", "tb/sequencer_tb.sv"),
    ("sequencer_reset_tb", "tb/sequencer_reset_tb.sv"),
)

# one run takes under a second here
RUN_SECONDS = 300

FIGURE = re.compile(r"^(checks|failures) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def read_figures(log):
    """checks and failures from a run's output, each printed exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    for name in ("checks", "failures"):
        if name not in found:
            raise BenchError(f"no '{name} = N' line")
    if found["checks"] == 0:
        raise BenchError("the run made no check")
    if found["failures"] > found["checks"]:
        raise BenchError("more failures than checks")
    return found["checks"], found["failures"]


def sources(dut, pdk_root):
    if dut == "rtl":
        return [], [RTL]
    models = os.path.join(pdk_root, CELL_MODELS)
    return list(GATE_DEFINES), [NETLIST, os.path.join(models, "primitives.v"),
                                os.path.join(models, "sky130_fd_sc_hd.v")]


def check_inputs(pdk_root):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    needed = [RTL, NETLIST] + [path for _, path in BENCHES]
    needed += sources("gates", pdk_root)[1][1:]
    for path in needed:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing (make sequencer builds the netlist)")
    if os.path.getmtime(NETLIST) < os.path.getmtime(RTL):
        raise BenchError(f"{NETLIST} is older than {RTL}: run make sequencer")


def run(name, bench, dut, pdk_root, folder):
    defines, design = sources(dut, pdk_root)
    image = os.path.join(folder, f"{name}_{dut}.vvp")
    compile_log = os.path.join(folder, f"{name}_{dut}.compile.log")
    command = ["iverilog", "-g2012", *defines, "-o", image, bench, *design]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(compile_log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} on {dut} did not compile, see {compile_log}")

    try:
        result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} on {dut} ran past {RUN_SECONDS} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}_{dut}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name} on {dut} exited with {result.returncode}")
    try:
        return read_figures(log), log
    except BenchError as error:
        raise BenchError(f"{name} on {dut}: {error}") from None


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    folder = os.environ.get("SIGNOFF_DIR") or FOLDER
    total_checks = total_failures = 0
    try:
        check_inputs(pdk_root)
        os.makedirs(folder, exist_ok=True)
        for name, bench in BENCHES:
            for dut in ("rtl", "gates"):
                (checks, failures), log = run(name, bench, dut, pdk_root, folder)
                for line in log.splitlines():
                    if line.startswith("FAIL"):
                        print(f"{name} on {dut}: {line}")
                print(f"{name} on {dut}: {checks} checks, {failures} failures")
                total_checks += checks
                total_failures += failures
    except BenchError as error:
        print(f"vicrep.sequencer_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total_failures}")
    print(f"checks = {total_checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
