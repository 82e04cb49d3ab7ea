"""Figures of the blocker bench: the wanted gain's drop under a blocker 20 MHz away, in the worse channel."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from wimnpath import measure
from wimnpath.measure import MeasureError

COLUMNS = {"iout": "iout", "qout": "qout", "blocker": "v(blocker)", "amp": "v(amp)", "fif": "v(fif)", "read": "v(read)",
           "vdd": "v(vdd)"}
BEAT = 50e-9            # one period of the 20 MHz beat between blocker and LO
BLOCKER_EMF = {"gain_drop_db": 0.2, "gain_drop_5dbm_db": 0.3557}    # -10 and -5 dBm, where the deck records no levels
LEVEL_COLUMNS = {"level_a": "v(level_a)", "level_b": "v(level_b)"}  # blocker levels in dBm, in BLOCKER_EMF's order
DRIFT_ORDER = 1         # polynomial order of the offset in each read window
HARMONICS = 4           # highest harmonic of the wanted tone in the fit
MISFIT_LIMIT = 0.02     # rms misfit of a read window's fit, relative to the wanted tone's amplitude
CHANNELS = ("i", "q")


def baseband(data):
    """Outputs averaged over one beat period. Each value is stamped at the end of its average, so that a read
    window that ends at a blocker step holds nothing from after it."""
    step = BEAT / 1000
    time, iout = measure.moving_average(data["time"], data["iout"], BEAT, step)
    _, qout = measure.moving_average(data["time"], data["qout"], BEAT, step)
    return time, iout, qout


def wanted_frequency(data):
    frequency = float(np.median(data["fif"]))
    if frequency <= 0 or np.ptp(data["fif"]) > 1e-6 * frequency:
        raise MeasureError("the wanted tone's offset from the LO (column fif) is not one positive frequency")
    return frequency


def read_windows(data, frequency):
    """(start, periods, blocker EMF) of each read window."""
    windows = []
    for number, (start, stop) in enumerate(measure.gate_windows(data["time"], data["read"], "the read gate"), 1):
        cycles = (stop - start) * frequency
        periods = round(cycles)
        if periods < 1 or abs(cycles - periods) > 0.01:
            raise MeasureError(f"read window {number} holds {cycles:.3f} periods of the wanted tone, not a whole number")
        inside = (data["time"] >= start) & (data["time"] <= start + periods / frequency)
        levels = data["blocker"][inside]
        if np.ptp(levels) > 1e-6 + 1e-4 * abs(float(np.median(levels))):
            raise MeasureError(f"the blocker level changes inside read window {number}")
        windows.append((start, periods, float(np.median(levels))))
    return windows


def misfit_message(fits, misfit, level):
    worst = max(range(len(fits)), key=lambda number: fits[number][2] / abs(fits[number][0]))
    return (f"channel {CHANNELS[worst].upper()} at blocker EMF {level:.4g} V departs from tone plus offset by "
            f"{100 * misfit:.2f} % rms of the tone, more than {100 * MISFIT_LIMIT:.1f} %")


def window_for(windows, emf, what):
    found = [number for number, window in enumerate(windows) if abs(window[2] - emf) <= max(0.01 * emf, 1e-6)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} read windows with {what}, where exactly one is needed")
    return found[0]


def available_emf(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def blocker_levels(data):
    """Blocker levels in dBm as the deck recorded them, none where it did not."""
    if not any(key in data for key in LEVEL_COLUMNS):
        return {}
    levels = {}
    for key, column in LEVEL_COLUMNS.items():
        if key not in data:
            raise MeasureError(f"no column {column}, where the other blocker level is recorded")
        level = float(np.median(data[key]))
        if np.ptp(data[key]) > 1e-9 * max(1.0, abs(level)):
            raise MeasureError(f"column {column} holds more than one level")
        levels[f"{key}_dbm"] = level
    return levels


def analyse(data):
    frequency = wanted_frequency(data)
    windows = read_windows(data, frequency)
    time, iout, qout = baseband(data)
    emf = float(np.median(data["amp"]))
    if emf <= 0:
        raise MeasureError("the wanted tone's EMF (column amp) is not positive")

    # TONE FITS
    # The polynomial takes up the offset that the blocker brings and its drift, so that neither can pass for signal.
    readings, misfits = [], []
    for start, periods, level in windows:
        fits = [measure.tone_fit(time, values, frequency, start, periods, DRIFT_ORDER, HARMONICS)
                for values in (iout, qout)]
        for channel, (amplitude, _, _) in zip(CHANNELS, fits):
            if abs(amplitude) < emf / 2:
                raise MeasureError(f"channel {channel.upper()} shows no wanted tone at blocker EMF {level:.4g} V "
                                   f"(less than unity gain)")
        misfits.append(max(misfit / abs(amplitude) for amplitude, _, misfit in fits))
        readings.append(fits)

    # DROPS, WORSE CHANNEL
    # The beat average scales the tone by the same factor in every window, which only the gain figure needs.
    # At levels other than the defaults the figures keep their names, with level a in gain_drop_db.
    levels = blocker_levels(data)
    blocker_emfs = BLOCKER_EMF
    if levels:
        blocker_emfs = {name: available_emf(level) for name, level in zip(BLOCKER_EMF, levels.values())}
    free = window_for(windows, 0.0, "no blocker")
    if misfits[free] > MISFIT_LIMIT:
        raise MeasureError(misfit_message(readings[free], misfits[free], 0.0))
    reference = readings[free]
    scale = math.sin(math.pi * frequency * BEAT) / (math.pi * frequency * BEAT)
    weaker = min(abs(amplitude) for amplitude, _, _ in reference) / scale
    figures = {"gain_db": 20 * math.log10(weaker / (emf / 2))}
    for name, blocker_emf in blocker_emfs.items():
        number = window_for(windows, blocker_emf, f"a blocker of {blocker_emf:.4g} V EMF")
        stem = name.removesuffix("_db")
        figures[f"{stem}_misfit_pct"] = 100 * misfits[number]
        if misfits[number] > MISFIT_LIMIT:
            print(f"Note: {misfit_message(readings[number], misfits[number], blocker_emf)}, so its drop is not read",
                  file=sys.stderr)
            continue
        loaded = readings[number]
        drops = {channel: measure.gain_drop_db(abs(unloaded[0]), abs(blocked[0]))
                 for channel, unloaded, blocked in zip(CHANNELS, reference, loaded)}
        shift = max(abs(blocked[1][0] - unloaded[1][0]) for unloaded, blocked in zip(reference, loaded))
        figures[name] = max(drops.values())
        figures |= {f"{stem}_{channel}_db": drop for channel, drop in drops.items()}
        figures[stem.replace("gain_drop", "offset_shift") + "_mv"] = 1e3 * shift
    figures["tone_misfit_pct"] = 100 * max(misfits)
    return figures | levels


def columns_in(folder):
    """COLUMNS, with the level columns where the wave file names either of them."""
    try:
        with open(Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "blocker_wave.txt") as wave:
            names = wave.readline().lower().split()
    except OSError:
        return COLUMNS
    return COLUMNS | LEVEL_COLUMNS if set(LEVEL_COLUMNS.values()) & set(names) else COLUMNS


def main(folder=None):
    return measure.print_figures("blocker", "blocker_wave.txt", columns_in(folder), analyse, folder)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
