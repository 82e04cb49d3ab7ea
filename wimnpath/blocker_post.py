"""Figures of the blocker bench: the wanted gain's drop under a blocker 20 MHz away."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from wimnpath import measure
from wimnpath.measure import MeasureError
from wimnpath.rx_post import GRID, LO_PERIOD, SKIP, TAIL, piece

COLUMNS = {"iout": "iout", "qout": "qout", "phase": "v(phase)", "blocker": "v(blocker)", "amp": "v(amp)", "vdd": "v(vdd)"}
BEAT = 50e-9        # one period of the 20 MHz beat between blocker and LO
BLOCKER_EMF = {"gain_drop_db": 0.2, "gain_drop_5dbm_db": 0.3557}    # -10 and -5 dBm available from 50 ohm


def baseband(data):
    step = BEAT / 1000
    time, iout = measure.moving_average(data["time"], data["iout"], BEAT, step)
    _, qout = measure.moving_average(data["time"], data["qout"], BEAT, step)
    return time, iout, qout


def analyse(data):
    key = data["phase"] + 100 * data["blocker"]
    parts = measure.segments(data["time"], key)
    time, iout, qout = baseband(data)

    # SETTLING FIT
    later = [piece(time, [iout, qout], start + SKIP + BEAT, stop) for start, stop, _ in parts[1:]]
    tau, later_finals = measure.fit_settling(later, (5e-9, 20e-6))
    first_start, first_stop, _ = parts[0]
    tail = piece(time, [iout, qout], first_stop - TAIL * (first_stop - first_start), first_stop)
    finals = np.vstack([measure.final_values([tail], tau)[0], later_finals])

    # PAIRS OF OPPOSITE PHASES AT EACH BLOCKER LEVEL
    amplitudes = {}
    for number, (start, stop, _) in enumerate(parts):
        middle = np.searchsorted(data["time"], (start + stop) / 2)
        level = round(float(data["blocker"][middle]), 4)
        phase = float(data["phase"][middle])
        amplitudes.setdefault(level, []).append((phase, finals[number]))
    swings = {}
    for level, found in amplitudes.items():
        if len(found) != 2 or abs(abs(found[0][0] - found[1][0]) - math.pi) > 1e-3:
            raise MeasureError(f"blocker level {level} V needs exactly two segments half a turn apart")
        swings[level] = float(np.linalg.norm(found[0][1] - found[1][1])) / 2
    if 0.0 not in swings:
        raise MeasureError("no segment without the blocker")
    figures = {"gain_db": 20 * math.log10(swings[0.0] / (float(np.median(data["amp"])) / 2))}
    for name, emf in BLOCKER_EMF.items():
        level = min(swings, key=lambda known: abs(known - emf))
        if abs(level - emf) > 0.01 * emf:
            raise MeasureError(f"no segment with a blocker of {emf} V EMF for {name}")
        figures[name] = measure.gain_drop_db(swings[0.0], swings[level])
    return figures


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(measure.read_table(folder / "blocker_wave.txt", COLUMNS))
    except MeasureError as error:
        print(f"Error: blocker post-processing: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
