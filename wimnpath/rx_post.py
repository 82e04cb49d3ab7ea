"""Figures of the rx bench: gain, image rejection, S11, bandwidth, wake-up and power."""

import math
import sys

import numpy as np

from wimnpath import measure
from wimnpath.measure import MeasureError

F_RF = 433e6
LO_PERIOD = 1 / F_RF
COLUMNS = {"iout": "iout", "qout": "qout", "vrf": "vport", "irf": "iport", "phase": "v(phase)", "wake": "v(wake)",
           "amp": "v(amp)", "ivdd": "ivdd", "vdd": "v(vdd)", "bw": "v(bw_sel)", "lo_en": "lo_en",
           "ready": "v(ready)"}
SKIP = 20e-9                # after a phase step, before the fit starts
FIRST_FIT_DELAY = 300e-9    # after the rise of lo_en, before the first segment's fit starts
FIRST_FIT_SPAN = 0.5        # shortest first-segment fit, in time constants
MISFIT_LIMIT = 0.01         # rms misfit of a fitted segment, relative to the wanted amplitude
GRID = 2e-9                 # baseband resampling step
PHASOR_WINDOW = 80 * LO_PERIOD    # end of each segment, for S11
POWER_WINDOW = 200 * LO_PERIOD    # end of the last segment, for power


def baseband(data):
    """Differential outputs averaged over four LO periods, which removes the LO ripple."""
    window, step = 4 * LO_PERIOD, LO_PERIOD / 32
    time, iout = measure.moving_average(data["time"], data["iout"], window, step)
    _, qout = measure.moving_average(data["time"], data["qout"], window, step)
    return time, iout, qout


def piece(time, channels, start, stop):
    grid, first = measure.resample(time, channels[0], start, stop, GRID)
    return grid, [first] + [measure.resample(time, values, start, stop, GRID)[1] for values in channels[1:]]


def first_fit_start(data, first_stop):
    """Start of the first segment's fit, FIRST_FIT_DELAY after lo_en rises."""
    vdd = float(np.median(data["vdd"]))
    lo_on = measure.logic_rise(data["time"], data["lo_en"], vdd, "lo_en")
    wake = measure.logic_rise(data["time"], data["wake"], vdd, "wake")
    if lo_on < wake:
        raise MeasureError(f"lo_en rises at {lo_on * 1e6:.3f} us, before wake at {wake * 1e6:.3f} us")
    start = lo_on + FIRST_FIT_DELAY
    if start >= first_stop:
        raise MeasureError(f"the first segment ends at {first_stop * 1e6:.3f} us, before its fit would start "
                           f"({FIRST_FIT_DELAY * 1e9:.0f} ns after lo_en rises at {lo_on * 1e6:.3f} us)")
    return start


def analyse(data):
    parts = measure.segments(data["time"], data["phase"])
    phases = [level for _, _, level in parts]
    if len({round(math.remainder(phase, 2 * math.pi), 6) for phase in phases}) < 4:
        raise MeasureError("the rx bench needs four or more distinct RF phases, so that the I/Q map is over-determined")
    time, iout, qout = baseband(data)

    # SETTLING FIT
    # The first segment holds the wake-up, so its fit starts a fixed delay after lo_en.
    _, first_stop, _ = parts[0]
    pieces = [piece(time, [iout, qout], first_fit_start(data, first_stop), first_stop)]
    pieces += [piece(time, [iout, qout], start + SKIP, stop) for start, stop, _ in parts[1:]]
    tau, finals = measure.fit_settling(pieces, (5e-9, 20e-6))
    first_span = pieces[0][0][-1] - pieces[0][0][0]
    if first_span < FIRST_FIT_SPAN * tau:
        raise MeasureError(f"the first segment's fit spans {first_span * 1e9:.0f} ns, less than {FIRST_FIT_SPAN:g} of "
                           f"the time constant ({tau * 1e9:.0f} ns)")

    # QUADRATURE MAP
    mapping, offsets = measure.quadrature_map(phases, finals)
    wanted, _ = measure.sidebands(mapping)
    if wanted <= 0:
        raise MeasureError("the wanted sideband is zero")

    # SETTLING CHECK
    # A segment that is not one settling curve with the shared time constant, such as an output that is
    # still starting up, gives a wrong final value, so it fails the run.
    misfit = measure.settling_misfit(pieces, tau) / wanted
    for number, value in enumerate(misfit):
        if value > MISFIT_LIMIT:
            what = "first segment (is the output still starting?)" if number == 0 else f"segment {number + 1}"
            raise MeasureError(f"the {what} departs from its settling curve by {100 * value:.2f} % rms of the "
                               f"wanted amplitude, more than {100 * MISFIT_LIMIT:.2f} %")

    emf = float(np.median(data["amp"]))
    figures = {
        "gain_db": measure.channel_gain_db(mapping, emf),
        "image_rejection_db": measure.image_rejection_db(mapping),
        "bandwidth_khz": measure.bandwidth_khz(tau),
        "map_residual_pct": 100 * measure.map_residual(phases, finals, mapping, offsets) / wanted,
        "settling_misfit_pct": 100 * float(np.max(misfit)),
    }

    # INPUT MATCH
    voltages, currents = [], []
    for start, stop, _ in parts:
        window_start = max(start + SKIP, stop - PHASOR_WINDOW)
        voltages.append(measure.phasor(data["time"], data["vrf"], F_RF, window_start, stop))
        currents.append(measure.phasor(data["time"], data["irf"], F_RF, window_start, stop))
    impedance = measure.input_impedance(voltages, currents)
    figures |= {"s11_db": measure.s11_db(impedance), "zin_real_ohm": impedance.real, "zin_imag_ohm": impedance.imag}

    # WAKE-UP, 1 MHZ MODE
    # The final output of the first segment is the map's answer to its RF phase.
    if np.median(data["bw"]) > np.median(data["vdd"]) / 2:
        crossing = np.flatnonzero(data["wake"] > data["vdd"] / 2)
        if len(crossing) == 0:
            raise MeasureError("wake never rises")
        first_start, first_stop, first_phase = parts[0]
        magnitude = np.hypot(iout - offsets[0], qout - offsets[1])
        final = float(np.hypot(*(mapping @ [math.cos(first_phase), math.sin(first_phase)])))
        try:
            figures["wakeup_us"] = measure.wakeup_time(time, magnitude, final, data["time"][crossing[0]], first_stop) * 1e6
        except MeasureError as error:
            print(f"note: no wake-up figure, since {error}")

        # GAIN ERROR AT READY
        ready = measure.logic_rise(data["time"], data["ready"], float(np.median(data["vdd"])), "ready")
        if ready >= first_stop:
            raise MeasureError(f"ready rises at {ready * 1e6:.3f} us, after the first segment ends at {first_stop * 1e6:.3f} us")
        # Each baseband sample is the average of the four LO periods before it, so the one centred on ready is read.
        centred = ready + 2 * LO_PERIOD
        figures["ready_error_db"] = 20 * math.log10(float(np.interp(centred, time, magnitude)) / final)

    # POWER, LAST SEGMENT
    last_start, last_stop, _ = parts[-1]
    power = -data["ivdd"] * data["vdd"]
    power_start = max(last_start + SKIP, last_stop - POWER_WINDOW)
    figures["power_mw"] = measure.window_mean(data["time"], power, power_start, last_stop) * 1e3
    return figures


def main(folder=None):
    return measure.print_figures("rx", "rx_wave.txt", COLUMNS, analyse, folder)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
