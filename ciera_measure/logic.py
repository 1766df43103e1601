"""Sequencer logic bench: the self-checking testbench and the reset test, run under Icarus."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from ciera_measure import bench
from ciera_measure.errors import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/ciera_seq.sv"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")

# Functional kit models without power pins. Only the kit's flop models use UNIT_DELAY, and
# Icarus warns about every one of them while it is undefined.
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


@dataclass(frozen=True)
class Testbench:
    top: str
    source: str
    figure: str
    count: str  # a count the testbench prints, which shows that it checked anything


BENCHES = (
    Testbench("ciera_seq_tb", "benches/logic/ciera_seq_tb.sv", "failures", "checks"),
    Testbench("ciera_seq_reset_tb", "benches/logic/ciera_seq_reset_tb.sv", "unknowns", "samples"),
)

FINISHED = re.compile(r"\$finish called at \d+")


def number(text, name):
    """The value of the single line `name = N` in a testbench's output, N a whole number."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise MeasureError(f"no '{name} = N' line in the output")
    if len(lines) > 1:
        raise MeasureError(f"{len(lines)} '{name} = N' lines in the output")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise MeasureError(f"garbled figure line: {lines[0]!r}")
    return int(match.group(1))


def result(testbench, text):
    """The testbench's figure, once its output shows that it ran to the end."""
    if not FINISHED.search(text):
        raise MeasureError(f"{testbench.top} did not reach its $finish")
    if number(text, testbench.count) < 1:
        raise MeasureError(f"{testbench.top} made no {testbench.count}")
    return number(text, testbench.figure)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    paths = [os.path.join(pdk_root, KIT_VERILOG, name) for name in KIT_FILES]
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"kit model {path} is missing")
    return paths


def run_logged(command, folder, log_name):
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = completed.stdout + completed.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(text)
    return completed.returncode, text


def simulate(testbench, folder, iverilog, vvp, models):
    image = os.path.join(folder, f"{testbench.top}.vvp")
    sources = [os.path.join(ROOT, testbench.source), os.path.join(ROOT, RTL)] + models
    command = [iverilog, "-g2012", "-s", testbench.top, "-o", image]
    command += [f"-D{define}" for define in DEFINES] + sources
    status, text = run_logged(command, folder, f"{testbench.top}.compile.log")
    if status != 0:
        sys.stderr.write(text)
        raise MeasureError(f"{testbench.top} does not compile")

    status, text = run_logged([vvp, "-n", image], folder, f"{testbench.top}.log")
    for line in text.splitlines():
        if not re.match(r"\s*\w+\s*=", line):
            print(line, file=sys.stderr)
    if status != 0:
        raise MeasureError(f"{testbench.top} ended with status {status}")
    return result(testbench, text)


def body():
    folder = os.path.abspath(bench.run_dir())
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    models = kit_models()
    figures = [(testbench.figure, simulate(testbench, folder, iverilog, vvp, models))
               for testbench in BENCHES]
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    bench.main(body)
