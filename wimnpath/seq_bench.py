"""Figures of the sequencer bench: the self-checking testbench and the reset test, run in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wimn_seq.sv"
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

# TESTBENCHES
# Each top and the summary lines that it must print last.
TOPS = {
    "wimn_seq_tb": (ROOT / "benches" / "wimn_seq_tb.sv", ("failures", "checks")),
    "wimn_seq_reset_tb": (ROOT / "benches" / "wimn_seq_reset_tb.sv", ("unknown_outputs", "samples")),
}


class BenchError(RuntimeError):
    """A run that can't give the sequencer's figures."""


def kit_models():
    """The kit's functional models, which hold the clock-gate cell."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_logged(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def compile_top(top, bench, folder):
    sources = kit_models() + [RTL, bench]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"no such source: {', '.join(missing)}")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", *DEFINES, "-s", top, "-o", str(image), *map(str, sources)]
    result = run_logged(command, folder / f"{top}.compile.log", folder)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top} (exit {result.returncode}), see {top}.compile.log")
    return image


def simulate(top, image, folder):
    result = run_logged([tool("vvp"), "-n", str(image)], folder / f"{top}.log", folder)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {result.returncode}), see {top}.log")
    return result.stdout


def summary(log, names):
    """The counts that a testbench prints at its end, each on one 'name = N' line."""
    counts = {}
    for name in names:
        lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"no '{name} =' line, so the simulation did not finish")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} '{name} =' lines where one is expected")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if match is None:
            raise BenchError(f"unreadable summary line '{lines[0]}'")
        counts[name] = int(match.group(1))
    return counts


def run(folder):
    counts = {}
    for top, (bench, names) in TOPS.items():
        counts[top] = summary(simulate(top, compile_top(top, bench, folder), folder), names)
    # A run that checked nothing must not read as a pass.
    if counts["wimn_seq_tb"]["checks"] == 0:
        raise BenchError("the testbench made no checks")
    if counts["wimn_seq_reset_tb"]["samples"] == 0:
        raise BenchError("the reset test took no samples")
    return {
        "failures": counts["wimn_seq_tb"]["failures"],
        "unknown_outputs": counts["wimn_seq_reset_tb"]["unknown_outputs"],
        "checks": counts["wimn_seq_tb"]["checks"],
    }


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: sequencer bench: give a run folder or set SIGNOFF_DIR")
        return 2
    folder = Path(folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = run(folder)
    except (BenchError, OSError) as error:
        print(f"Error: sequencer bench: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
