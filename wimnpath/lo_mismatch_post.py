"""Figures of the lo_mismatch bench: I/Q timing at the switch gates of the drawn core and the image rejection
that it implies."""

import math
import sys

import numpy as np

from wimnpath import measure
from wimnpath.measure import MeasureError

F_LO = 433e6
PERIOD = 1 / F_LO
PHASES = (0, 90, 180, 270)
COLUMNS = {f"gate{phase}": f"v(xcore.gate{phase})" for phase in PHASES} | {
    "i": "v(i)", "q": "v(q)", "ib": "v(ib)", "qb": "v(qb)", "clk_in": "v(xlodiv.clk_in)",
    "lo_en": "v(lo_en)", "von": "v(von)", "vdd": "v(vdd)"}
START_PERIODS = 2       # LO periods after lo_en rises before the read starts
READ_PERIODS = 4        # whole LO periods read
GRID = 1e-12            # resampling step of the conduction waveforms


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])


def pulses(time, values, level, start, stop, name):
    """(rise, fall) of each pulse above level that starts inside the window; exactly one per LO period."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"{name} rises at {rise * 1e9:.3f} ns and never falls")
        found.append((float(rise), float(later[0])))
    periods = round((stop - start) / PERIOD)
    if len(found) != periods:
        raise MeasureError(f"{name} holds {len(found)} pulses above {level:.3g} V in {periods} LO periods, "
                           "where it must hold one per period")
    return found


def fundamental(time, values, level, start, stop):
    """Complex amplitude at the LO frequency of the gate's overdrive above level, over whole periods."""
    grid = np.arange(start, stop, GRID)
    overdrive = np.maximum(np.interp(grid, time, values) - level, 0.0)
    return 2 * np.mean(overdrive * np.exp(-2j * math.pi * F_LO * grid))


def image_rejection_db(gain_ratio, phase_error):
    """Image rejection of a quadrature pair whose Q path has gain_ratio times the I gain and phase_error radians
    off quadrature."""
    cross = 2 * gain_ratio * math.cos(phase_error)
    image = 1 - cross + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10((1 + cross + gain_ratio ** 2) / image)


def spacing_error(time, data, level, start, stop):
    """Departure of the I-to-Q edge spacing at the divider outputs from a quarter LO period, in seconds: the
    larger of the i-to-q and ib-to-qb spacings in magnitude, each averaged over the window."""
    worst = 0.0
    for first, second in (("i", "q"), ("ib", "qb")):
        lead = crossings(time, data[first], level, True)
        lag = crossings(time, data[second], level, True)
        lead = lead[(lead >= start) & (lead < stop)]
        spacings = [float(lag[lag > edge][0] - edge) for edge in lead if np.any(lag > edge)]
        if len(spacings) < READ_PERIODS - 1:
            raise MeasureError(f"{second} follows {first} on {len(spacings)} edges in the window")
        error = float(np.mean(spacings)) - PERIOD / 4
        if abs(error) > abs(worst):
            worst = error
    return worst


def duty_cycle(time, values, level, start, stop):
    """Fraction of the window in which values sits above level, from the edges inside it."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    rises = rises[(rises >= start) & (rises < stop)]
    highs = [float(falls[falls > rise][0] - rise) for rise in rises[:-1] if np.any(falls > rise)]
    if len(highs) < 2:
        raise MeasureError("clk_in does not toggle in the window")
    return float(np.mean(highs)) / (float(np.median(np.diff(rises))))


def analyse(data):
    time = data["time"]
    vdd = float(np.median(data["vdd"]))
    von = float(np.median(data["von"]))
    if not 0 < von < vdd:
        raise MeasureError(f"the switch's conduction level {von:.3g} V is not between 0 and vdd")
    start = measure.logic_rise(time, data["lo_en"], vdd, "lo_en") + START_PERIODS * PERIOD
    stop = start + READ_PERIODS * PERIOD
    if stop > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the read window ends at {stop * 1e9:.2f} ns")

    # PULSE WIDTHS AT HALF SUPPLY
    widths = {}
    for phase in PHASES:
        found = pulses(time, data[f"gate{phase}"], vdd / 2, start, stop, f"gate{phase}")
        widths[phase] = float(np.mean([fall - rise for rise, fall in found]))

    # FUNDAMENTALS OF THE CONDUCTION
    # Each switch conducts in proportion to its gate's overdrive above von. The I channel takes the 0 and
    # 180 degree switches in opposite sign, the Q channel the 90 and 270 degree ones, and Q lags I by 90 degrees.
    conduction = {phase: fundamental(time, data[f"gate{phase}"], von, start, stop) for phase in PHASES}
    i_channel = conduction[0] - conduction[180]
    q_channel = conduction[90] - conduction[270]
    if abs(i_channel) == 0 or abs(q_channel) == 0:
        raise MeasureError("a channel's switches give no conduction at the LO frequency")
    ratio = q_channel / i_channel * 1j
    phase_error = -float(np.angle(ratio))
    gain_ratio = float(abs(ratio))

    return {
        "phase_error_deg": math.degrees(phase_error),
        "phase_error_ps": phase_error / (2 * math.pi * F_LO) * 1e12,
        "width_error_ps": ((widths[0] + widths[180]) - (widths[90] + widths[270])) / 2 * 1e12,
        "gain_error_pct": (gain_ratio - 1) * 100,
        "image_rejection_db": image_rejection_db(gain_ratio, phase_error),
        "spacing_error_ps": spacing_error(time, data, vdd / 2, start, stop) * 1e12,
        "clk_in_duty_pct": duty_cycle(time, data["clk_in"], vdd / 2, start - 2 * PERIOD, stop) * 100,
    }


def main(folder=None):
    return measure.print_figures("lo_mismatch", "lo_mismatch_wave.txt", COLUMNS, analyse, folder)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
