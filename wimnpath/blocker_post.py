"""Figures of the blocker bench: the wanted gain's drop under a blocker 20 MHz away."""

import math
import sys

import numpy as np

from wimnpath import measure
from wimnpath.measure import MeasureError
from wimnpath.rx_post import SKIP, piece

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
    levels = [round(float(data["blocker"][np.searchsorted(data["time"], (start + stop) / 2)]), 4) for start, stop, _ in parts]
    phases = [float(data["phase"][np.searchsorted(data["time"], (start + stop) / 2)]) for start, stop, _ in parts]
    time, iout, qout = baseband(data)

    # SETTLING FIT
    # The first segment holds the wake-up, and a segment that starts with a blocker step holds the offset
    # that the blocker brings, which settles more slowly. Neither is measured.
    kept = [number for number in range(1, len(parts)) if levels[number] == levels[number - 1]]
    if not kept:
        raise MeasureError("no segment follows another at the same blocker level")
    pieces = [piece(time, [iout, qout], parts[number][0] + SKIP + BEAT, parts[number][1]) for number in kept]
    tau, kept_finals = measure.fit_settling(pieces, (5e-9, 20e-6))
    finals = dict(zip(kept, kept_finals))

    # PAIRS OF OPPOSITE PHASES AT EACH BLOCKER LEVEL
    found = {}
    for number, final in finals.items():
        found.setdefault(levels[number], []).append((phases[number], final))
    swings = {}
    for level, pair in found.items():
        if len(pair) != 2 or abs(abs(pair[0][0] - pair[1][0]) - math.pi) > 1e-3:
            raise MeasureError(f"blocker level {level} V needs exactly two measured segments half a turn apart")
        swings[level] = float(np.linalg.norm(pair[0][1] - pair[1][1])) / 2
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
    return measure.print_figures("blocker", "blocker_wave.txt", COLUMNS, analyse, folder)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
