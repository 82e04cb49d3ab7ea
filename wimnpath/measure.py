"""Figures of the receiver benches, from the waveforms that the decks write."""

import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar


class MeasureError(RuntimeError):
    """A waveform that can't give the figure asked of it."""


# WAVEFORM FILES

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    columns maps the names used here to the names in the file's first line.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file; the simulation wrote nothing")
    lines = path.read_text(errors="replace").split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    missing = [column for column in columns.values() if column.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (it has {', '.join(names)})")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of {len(names)} numbers expected")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the data holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise from row to row")
    return {"time": data[:, 0]} | {name: data[:, names.index(column.lower())] for name, column in columns.items()}


# SIGNAL BASICS

def resample(time, values, start, stop, step):
    """Values on a uniform grid from start to stop. A window end within one step of the run's end is pulled in."""
    start = time[0] if time[0] - step <= start < time[0] else start
    stop = time[-1] if time[-1] < stop <= time[-1] + step else stop
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(round((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def moving_average(time, values, window, step):
    """Box average over window seconds, which removes a tone whose period divides the window."""
    grid, uniform = resample(time, values, time[0], time[-1], step)
    width = max(1, int(round(window / step)))
    if width >= len(uniform):
        raise MeasureError("the averaging window is longer than the run")
    sums = np.cumsum(np.concatenate([[0.0], uniform]))
    averaged = (sums[width:] - sums[:-width]) / width
    return grid[width - 1:], averaged


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency, over the whole periods that fit from start to stop.

    The product with the complex exponential is integrated exactly over each straight line between the
    simulator's points. Resampling onto a fixed grid aliased the narrow spikes of the RF port current, and S11
    moved by 0.17 dB between two rx runs that should agree.
    """
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds no whole period of {frequency:.4g} Hz")
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    omega = 2 * math.pi * frequency
    width = np.diff(points)
    before, after = np.exp(-1j * omega * points[:-1]), np.exp(-1j * omega * points[1:])
    flat = (after - before) / (-1j * omega)
    ramp = width * after / (-1j * omega) - (after - before) / (-1j * omega) ** 2
    slope = np.diff(levels) / width
    return 2 * complex(np.sum(levels[:-1] * flat + slope * ramp)) / (stop - start)


def tone_fit(time, values, frequency, start, periods, order=1, harmonics=1, points_per_period=400):
    """Least-squares fit of a tone at frequency, its harmonics up to the given one and a polynomial of the given
    order, over whole periods from start.

    Returns the tone's complex amplitude (cosine part real), the polynomial's coefficients in (t - middle) / span
    from the constant term up, and the rms misfit.
    """
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"a tone fit needs a whole number of periods, not {periods}")
    span = periods / frequency
    count = int(periods) * points_per_period
    grid = start + (span / count) * np.arange(count)
    if start < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {start + span:.4g} s is outside the run")
    uniform = np.interp(grid, time, values)
    angle = 2 * math.pi * frequency * (grid - start)
    tones = [function(number * angle) for number in range(1, harmonics + 1) for function in (np.cos, np.sin)]
    slow = [((grid - start - span / 2) / span) ** power for power in range(order + 1)]
    basis = np.column_stack(tones + slow)
    solution = np.linalg.lstsq(basis, uniform, rcond=None)[0]
    misfit = float(np.sqrt(np.mean(np.square(uniform - basis @ solution))))
    return complex(solution[0], -solution[1]), solution[2 * harmonics:], misfit


def window_mean(time, values, start, stop, step=1e-11):
    _, uniform = resample(time, values, start, stop, step)
    return float(np.mean(uniform))


def logic_rise(time, values, high_level, name):
    """Time at which a logic signal from 0 to high_level rises through half of it. It must rise exactly once."""
    if np.any(values < -0.1 * high_level) or np.any(values > 1.1 * high_level):
        raise MeasureError(f"{name} leaves the range 0 to {high_level:.3g} V of a logic signal")
    high = values > high_level / 2
    if high[0]:
        raise MeasureError(f"{name} is already high at the start of the run")
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) == 0:
        raise MeasureError(f"{name} never rises")
    if len(changes) > 1:
        raise MeasureError(f"{name} changes {len(changes)} times in the run, where it must rise once")
    index = changes[0]
    fraction = (high_level / 2 - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def gate_windows(time, values, name):
    """(start, stop) of each stretch where a 0 to 1 gate signal is high, from its crossings of one half."""
    if np.any(values < -0.1) or np.any(values > 1.1):
        raise MeasureError(f"{name} leaves the range 0 to 1 of a gate")
    high = values > 0.5
    changes = np.flatnonzero(high[1:] != high[:-1])
    crossings = [float(time[index] + (0.5 - values[index]) / (values[index + 1] - values[index])
                       * (time[index + 1] - time[index])) for index in changes]
    if high[0]:
        raise MeasureError(f"{name} is already high at the start of the run")
    if high[-1]:
        crossings.append(float(time[-1]))
    if not crossings:
        raise MeasureError(f"{name} is never high")
    return list(zip(crossings[0::2], crossings[1::2]))


# SEGMENTS

def segments(time, control, settle=2e-9):
    """(start, stop, level) of each flat part of a stepped control signal, start at the end of its step."""
    edges = np.flatnonzero(np.abs(np.diff(control)) > 1e-6)
    found, begin = [], 0
    for index in np.append(edges, len(control) - 1):
        if index + 1 - begin > 1 or index == len(control) - 1:
            level = control[begin]
            if not found or abs(level - found[-1][2]) > 1e-6:
                found.append([time[begin], time[index], float(level)])
            else:
                found[-1][1] = time[index]
        begin = index + 1
    parts = [(start + settle * (number > 0), stop, level) for number, (start, stop, level) in enumerate(found) if stop > start]
    if len(parts) < 2:
        raise MeasureError("the control signal has fewer than two steps")
    return parts


def _settling_residual(tau, pieces):
    total = 0.0
    for time, channels in pieces:
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
        for values in channels:
            _, residual, _, _ = np.linalg.lstsq(basis, values, rcond=None)
            total += float(residual[0]) if len(residual) else 0.0
    return total


def fit_settling(pieces, tau_range):
    """One time constant shared by every piece, and each channel's final value.

    pieces is a list of (time, [values of each channel]) that each start at a step.
    Returns tau and an array of final values [piece][channel].
    """
    low, high = tau_range
    for time, channels in pieces:
        if len(time) < 8 or any(len(values) != len(time) for values in channels):
            raise MeasureError("a settling piece has too few points")
    result = minimize_scalar(lambda log_tau: _settling_residual(math.exp(log_tau), pieces),
                             bounds=(math.log(low), math.log(high)), method="bounded", options={"xatol": 1e-5})
    tau = math.exp(result.x)
    if min(tau / low, high / tau) < 1.02:
        raise MeasureError(f"the settling time constant {tau:.4g} s sits at the edge of its search range {low:.3g} to {high:.3g} s")
    return tau, final_values(pieces, tau)


def final_values(pieces, tau):
    finals = []
    for time, channels in pieces:
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
        finals.append([float(np.linalg.lstsq(basis, values, rcond=None)[0][0]) for values in channels])
    return np.array(finals)


def settling_misfit(pieces, tau):
    """Rms difference between each piece and its own settling curve with the shared tau, over every channel."""
    misfit = []
    for time, channels in pieces:
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
        errors = [values - basis @ np.linalg.lstsq(basis, values, rcond=None)[0] for values in channels]
        misfit.append(float(np.sqrt(np.mean(np.square(errors)))))
    return np.array(misfit)


# RECEIVER FIGURES

def quadrature_map(phases, finals):
    """The 2 x 2 map from (cos, sin) of the RF phase to the (I, Q) outputs, and the offsets.

    finals[k] is (I, Q) at RF phase phases[k] in radians. Three or more distinct phases are needed.
    """
    phases = np.asarray(phases, dtype=float)
    finals = np.asarray(finals, dtype=float)
    distinct = {round(math.remainder(phase, 2 * math.pi), 6) for phase in phases}
    if len(distinct) < 3:
        raise MeasureError("the quadrature map needs three or more distinct RF phases")
    basis = np.column_stack([np.cos(phases), np.sin(phases), np.ones_like(phases)])
    solution = np.linalg.lstsq(basis, finals, rcond=None)[0]
    return solution[:2].T, solution[2]


def map_residual(phases, finals, mapping, offsets):
    """Rms length of the (I, Q) residual of the fitted map over the segments. It is zero for three phases."""
    phases = np.asarray(phases, dtype=float)
    predicted = np.column_stack([np.cos(phases), np.sin(phases)]) @ np.asarray(mapping).T + offsets
    residual = np.asarray(finals, dtype=float) - predicted
    return float(np.sqrt(np.mean(np.sum(np.square(residual), axis=1))))


def sidebands(mapping):
    """Amplitudes of the wanted and the image rotation of z = I + jQ.

    The Q phase of the LO lags the I phase by a quarter period, so the wanted
    signal turns z by minus the RF phase.
    """
    cos_column = mapping[0, 0] + 1j * mapping[1, 0]
    sin_column = mapping[0, 1] + 1j * mapping[1, 1]
    wanted = abs(cos_column + 1j * sin_column) / 2
    image = abs(cos_column - 1j * sin_column) / 2
    return wanted, image


def image_rejection_db(mapping):
    wanted, image = sidebands(mapping)
    if wanted == 0:
        raise MeasureError("the wanted sideband is zero")
    if image == 0:
        return math.inf
    return 20 * math.log10(wanted / image)


def channel_gain_db(mapping, emf):
    """Gain of the weaker channel, from the available source voltage (half the EMF) to its differential output."""
    amplitudes = np.hypot(mapping[:, 0], mapping[:, 1])
    weaker = float(np.min(amplitudes))
    if weaker <= 0 or emf <= 0:
        raise MeasureError("a channel shows no response to the RF tone")
    return 20 * math.log10(weaker / (emf / 2))


def input_impedance(voltages, currents):
    """Zin from the RF port's phasors in several segments; a common term (LO leakage) drops out."""
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if len(voltages) < 2:
        raise MeasureError("input impedance needs two or more segments")
    basis = np.column_stack([currents, np.ones_like(currents)])
    solution = np.linalg.lstsq(basis, voltages, rcond=None)[0]
    return complex(solution[0])


def s11_db(impedance, reference=50.0):
    reflection = (impedance - reference) / (impedance + reference)
    return 20 * math.log10(max(abs(reflection), 1e-12))


def bandwidth_khz(tau):
    return 1.0 / (2 * math.pi * tau) / 1e3


def wakeup_time(time, magnitude, final, start, stop, tolerance_db=1.0):
    """Time from start until the magnitude stays within tolerance_db of final, looking up to stop."""
    if final <= 0:
        raise MeasureError("the final output magnitude is not positive")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples between wake and the end of the first segment")
    window_time, window_magnitude = time[inside], magnitude[inside]
    ratio = window_magnitude / final
    outside = (ratio < 10 ** (-tolerance_db / 20)) | (ratio > 10 ** (tolerance_db / 20))
    if outside[-1]:
        raise MeasureError("the output is not within the tolerance of its final value by the end of the first segment")
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(window_time[last + 1] - start)


def gain_drop_db(reference, loaded):
    if reference <= 0 or loaded <= 0:
        raise MeasureError("a gain to compare is not positive")
    return 20 * math.log10(reference / loaded)


# POST-SCRIPT ENTRY

def print_figures(bench, file_name, columns, analyse, folder=None):
    """Read a bench's waveform file from its run folder, and print each figure as 'name = value'.

    A figure that can't be measured prints an Error line, which the sign-off tool takes as a failed run.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(read_table(folder / file_name, columns))
        wrong = [name for name, value in figures.items() if not math.isfinite(value)]
        if wrong:
            raise MeasureError(f"{', '.join(wrong)} is not finite")
    except MeasureError as error:
        print(f"Error: {bench} post-processing: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
