"""Pieces shared by the project's command benches: the run folder, signoff's files and ngspice runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

FAILURE = re.compile(r"\berror\b|simulation interrupted|timestep too small", re.I)


class BenchError(Exception):
    pass


def run_folder(arguments):
    """The run folder named by the first argument, else by $SIGNOFF_DIR; None if it does not exist."""
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")).resolve()
    return folder if folder.is_dir() else None


def copy_signoff_files(folder):
    """signoff's header and netlist beside the decks, which include them by these names."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "netlist.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise BenchError(f"${variable} does not name a file ({source!r}); run this through signoff")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def run_ngspice(folder, name, text, deck):
    """Write text as NAME.sp in the folder, run it and return its log, which is kept as NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck} ({name}.log): {failed[:3] or result.returncode}")
    return log


def print_values(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
