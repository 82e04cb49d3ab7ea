"""Figures of the rx bench: gain, image rejection, S11, bandwidth, wake-up and power."""

import math
import sys

import numpy as np

from wimnpath import measure
from wimnpath.measure import MeasureError

F_RF = 433e6
LO_PERIOD = 1 / F_RF
COLUMNS = {"iout": "iout", "qout": "qout", "vrf": "vport", "irf": "iport", "phase": "v(phase)", "wake": "v(wake)",
           "amp": "v(amp)", "ivdd": "ivdd", "vdd": "v(vdd)", "bw": "v(bw_sel)"}
SKIP = 20e-9        # after a phase step, before the fit starts
GRID = 2e-9         # baseband resampling step
PHASOR_WINDOW = 40 * LO_PERIOD


def baseband(data):
    """Differential outputs averaged over four LO periods, which removes the LO ripple."""
    window, step = 4 * LO_PERIOD, LO_PERIOD / 32
    time, iout = measure.moving_average(data["time"], data["iout"], window, step)
    _, qout = measure.moving_average(data["time"], data["qout"], window, step)
    return time, iout, qout


def piece(time, channels, start, stop):
    grid, first = measure.resample(time, channels[0], start, stop, GRID)
    return grid, [first] + [measure.resample(time, values, start, stop, GRID)[1] for values in channels[1:]]


def analyse(data):
    parts = measure.segments(data["time"], data["phase"])
    if len({round(level, 6) for _, _, level in parts[1:]}) < 3:
        raise MeasureError("the rx bench needs three RF phases after the first segment")
    time, iout, qout = baseband(data)

    # SETTLING FIT
    # The first segment holds the wake-up and the charging of the DC block, so only the later ones are fitted.
    later = [piece(time, [iout, qout], start + SKIP, stop) for start, stop, _ in parts[1:]]
    tau, finals = measure.fit_settling(later, (5e-9, 20e-6))

    # QUADRATURE MAP
    mapping, offsets = measure.quadrature_map([level for _, _, level in parts[1:]], finals)
    emf = float(np.median(data["amp"]))
    figures = {
        "gain_db": measure.channel_gain_db(mapping, emf),
        "image_rejection_db": measure.image_rejection_db(mapping),
        "bandwidth_khz": measure.bandwidth_khz(tau),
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

    # POWER, LAST SEGMENT
    last_start, last_stop, _ = parts[-1]
    power = -data["ivdd"] * data["vdd"]
    figures["power_mw"] = measure.window_mean(data["time"], power, last_stop - 200 * LO_PERIOD, last_stop) * 1e3
    return figures


def main(folder=None):
    return measure.print_figures("rx", "rx_wave.txt", COLUMNS, analyse, folder)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
