"""Waveform files with known figures, written as the rx and blocker decks write theirs."""

import math

import numpy as np

F_RF = 433e6
STEP = 25e-12


def first_order(time, start, begin_value, final_value, tau):
    return final_value + (begin_value - final_value) * np.exp(-(time - start) / tau)


def rx_waves(gain=30.0, tau=160e-9, image_db=35.0, zin=complex(60, -20), power_mw=6.0, t_lo=0.5e-6,
             schedule=((0.0, 0.0), (2.0e-6, math.pi), (2.65e-6, math.pi / 2), (3.3e-6, 3 * math.pi / 2)), stop=3.95e-6,
             emf=6.3246e-3, vdd=1.8, wake_at=3.5e-9, one_mhz=True, swap_q=False, offsets=(0.004, -0.003)):
    """The columns of rx_wave.txt for a receiver with the given figures.

    The Q channel leads by the phase error that gives image_db, and the LO leaks a fixed 433 MHz term onto rf_in.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    amplitude = emf / 2 * 10 ** (gain / 20)
    error = 2 * math.atan(10 ** (-image_db / 20))
    phase = np.zeros_like(time)
    iout, qout = np.zeros_like(time), np.zeros_like(time)
    vrf, irf = np.zeros_like(time), np.zeros_like(time)
    previous = np.array(offsets, dtype=float)
    for number, (start, level) in enumerate(schedule):
        stop_here = schedule[number + 1][0] if number + 1 < len(schedule) else stop + STEP
        inside = (time >= start) & (time < stop_here)
        phase[inside] = level
        target = np.array([amplitude * math.sin(level), amplitude * math.cos(level + error)]) * (-1 if swap_q else 1) ** np.array([0, 1])
        target = target + np.array(offsets)
        if number == 0:
            running = inside & (time >= t_lo)
            iout[inside & (time < t_lo)], qout[inside & (time < t_lo)] = offsets
            iout[running] = first_order(time[running], t_lo, offsets[0], target[0], tau)
            qout[running] = first_order(time[running], t_lo, offsets[1], target[1], tau)
        else:
            iout[inside] = first_order(time[inside], start, previous[0], target[0], tau)
            qout[inside] = first_order(time[inside], start, previous[1], target[1], tau)
        previous = np.array([iout[inside][-1], qout[inside][-1]])
        current = 1e-4 * np.exp(1j * level)
        irf[inside] = np.real(current * np.exp(2j * math.pi * F_RF * time[inside]))
        leak = 2e-3 * np.exp(0.7j)
        vrf[inside] = np.real((zin * current + leak) * np.exp(2j * math.pi * F_RF * time[inside]))
    columns = {
        "time": time, "iout": iout, "qout": qout, "vrf": vrf, "irf": irf, "phase": phase,
        "wake": np.where(time >= wake_at, vdd, 0.0), "amp": np.full_like(time, emf),
        "ivdd": np.full_like(time, -power_mw * 1e-3 / vdd), "vdd": np.full_like(time, vdd),
        "bw": np.full_like(time, vdd if one_mhz else 0.0),
    }
    return columns


def blocker_waves(gain=30.0, drops=(0.0, 0.4, 1.6), tau=160e-9, emf=2e-3, blocker_ripple=0.3, offset_step=0.03,
                  offset_tau=250e-9, schedule=((0.0, 0.0, 0), (2.0e-6, math.pi, 0), (2.6e-6, 0.0, 0), (3.2e-6, 0.0, 1),
                                               (3.8e-6, math.pi, 1), (4.4e-6, 0.0, 1), (5.0e-6, 0.0, 2),
                                               (5.6e-6, math.pi, 2), (6.2e-6, 0.0, 2)), stop=6.8e-6, t_lo=0.5e-6, vdd=1.8):
    """The columns of blocker_wave.txt: the wanted gain falls by drops[level] at each blocker level.

    Each blocker step also moves the output offset by offset_step, which settles with offset_tau.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    levels = [0.0, 0.2, 0.3557]
    amplitude = emf / 2 * 10 ** (gain / 20)
    iout, qout, phase, blocker, offset = (np.zeros_like(time) for _ in range(5))
    previous = np.zeros(2)
    for number, (start, level, step) in enumerate(schedule):
        stop_here = schedule[number + 1][0] if number + 1 < len(schedule) else stop + STEP
        inside = (time >= start) & (time < stop_here)
        phase[inside], blocker[inside] = level, levels[step]
        scale = amplitude * 10 ** (-drops[step] / 20)
        target = np.array([scale * math.sin(level), scale * math.cos(level)])
        begin = max(start, t_lo) if number == 0 else start
        running = inside & (time >= begin)
        iout[running] = first_order(time[running], begin, previous[0], target[0], tau)
        qout[running] = first_order(time[running], begin, previous[1], target[1], tau)
        previous = np.array([iout[inside][-1], qout[inside][-1]])
        if number and step != schedule[number - 1][2]:
            offset += np.where(time >= start, offset_step * (1 - np.exp(-np.clip(time - start, 0, None) / offset_tau)), 0.0)
    ripple = blocker_ripple * (blocker / levels[2]) * np.sin(2 * math.pi * 20e6 * time)
    return {"time": time, "iout": iout + ripple + offset, "qout": qout - ripple + offset, "phase": phase, "blocker": blocker,
            "amp": np.full_like(time, emf), "vdd": np.full_like(time, vdd)}


def write(path, columns, names=None):
    """names maps a column's key to its name in the file, as the deck's wrdata writes it."""
    names = names or {}
    keys = list(columns)
    data = np.column_stack([columns[key] for key in keys])
    with open(path, "w") as handle:
        handle.write(" ".join(names.get(key, key) for key in keys) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return path
