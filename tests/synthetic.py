"""Waveform files with known figures, written as the rx and blocker decks write theirs."""

import math

import numpy as np

F_RF = 433e6
STEP = 25e-12

# RX SCHEDULES
# First phase step and segment length of benches/rx.sp in each mode
RX_TIMING = {True: (1.2e-6, 0.25e-6), False: (1.3e-6, 0.5e-6)}


def rx_schedule(one_mhz=True, phases=(0.0, math.pi, math.pi / 2, 3 * math.pi / 2)):
    """((start, RF phase) of each segment, stop) as the rx deck steps them."""
    first, segment = RX_TIMING[one_mhz]
    starts = [0.0] + [first + number * segment for number in range(len(phases) - 1)]
    return tuple(zip(starts, phases)), first + (len(phases) - 1) * segment


def first_order(time, start, begin_value, final_value, tau):
    return final_value + (begin_value - final_value) * np.exp(-(time - start) / tau)


def rx_waves(gain=30.0, tau=160e-9, image_db=35.0, zin=complex(60, -20), power_mw=6.0, t_lo=0.5e-6,
             schedule=None, stop=None, emf=6.3246e-3, vdd=1.8, wake_at=3.5e-9, one_mhz=True, swap_q=False,
             offsets=(0.004, -0.003), startup=250e-9, kick=(0.008, -0.008), first_scale=1.0, t_ready=1.14e-6):
    """The columns of rx_wave.txt for a receiver with the given figures, on the deck's schedule by default.

    The Q channel leads by the phase error that gives image_db, and the LO leaks a fixed 433 MHz term onto rf_in.
    For startup after lo_en rises at t_lo the outputs sit at the offsets plus kick, and then settle. The first
    segment's final output is scaled by first_scale.
    """
    deck_schedule, deck_stop = rx_schedule(one_mhz)
    schedule = schedule or deck_schedule
    stop = stop or deck_stop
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
            target = first_scale * (target - offsets) + offsets
            held = inside & (time < t_lo)
            starting = inside & (time >= t_lo) & (time < t_lo + startup)
            running = inside & (time >= t_lo + startup)
            iout[held], qout[held] = offsets
            iout[starting], qout[starting] = np.array(offsets) + kick
            begin = np.array(offsets) + kick
            iout[running] = first_order(time[running], t_lo + startup, begin[0], target[0], tau)
            qout[running] = first_order(time[running], t_lo + startup, begin[1], target[1], tau)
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
        "bw": np.full_like(time, vdd if one_mhz else 0.0), "lo_en": np.where(time >= t_lo, vdd, 0.0),
        "ready": np.where(time >= t_ready, vdd, 0.0),
    }
    return columns


def blocker_waves(gain=30.0, drops=((0.0, 0.0), (0.4, 0.2), (1.6, 0.8)), offsets=((0.0, 0.0), (0.025, -0.015), (0.06, -0.04)),
                  f_if=1e6, t_read=1.2e-6, read=1e-6, gap=0.4e-6, tau=160e-9, offset_tau=250e-9, emf=2e-3,
                  blocker_ripple=0.3, image=0.05, t_lo=0.5e-6, vdd=1.8, stop=None):
    """The columns of blocker_wave.txt with a wanted tone f_if above the LO and blockers off, at -10 and at -5 dBm.

    At blocker level k the I and Q gains fall by drops[k] dB and the outputs move by offsets[k] V. Gains settle with
    tau after each step and offsets with offset_tau. The Q channel takes image as a fraction of the I amplitude in phase.
    """
    t_10dbm = t_read + read
    t_5dbm = t_10dbm + gap + read
    stop = stop or t_5dbm + gap + read
    time = np.arange(0, stop + STEP / 2, STEP)
    levels = np.array([0.0, 0.2, 0.3557])
    steps = [(t_lo, 0), (t_10dbm, 1), (t_5dbm, 2)]
    amplitude = emf / 2 * 10 ** (gain / 20)
    envelope, offset = np.zeros((2, len(time))), np.zeros((2, len(time)))
    blocker = np.zeros_like(time)
    previous_gain, previous_offset = np.zeros(2), np.zeros(2)
    for number, (start, level) in enumerate(steps):
        after = time >= start
        blocker[after] = levels[level]
        gains = amplitude * 10 ** (-np.array(drops[level]) / 20)
        for channel in range(2):
            envelope[channel][after] += (gains[channel] - previous_gain[channel]) * (1 - np.exp(-(time[after] - start) / tau))
            if number:
                offset[channel][after] += (offsets[level][channel] - previous_offset[channel]) * (
                    1 - np.exp(-(time[after] - start) / offset_tau))
        previous_gain, previous_offset = gains, np.array(offsets[level])
    angle = 2 * math.pi * f_if * time + 0.3
    ripple = blocker_ripple * (blocker / levels[2]) * np.sin(2 * math.pi * 20e6 * time)
    iout = envelope[0] * np.cos(angle) + offset[0] + ripple
    qout = envelope[1] * (np.sin(angle) + image * np.cos(angle)) + offset[1] - ripple
    edges = [(t_read, t_10dbm), (t_10dbm + gap, t_5dbm), (t_5dbm + gap, stop)]
    gate = np.zeros_like(time)
    for begin, end in edges:
        gate[(time >= begin) & (time <= end)] = 1.0
    return {"time": time, "iout": iout, "qout": qout, "blocker": blocker, "amp": np.full_like(time, emf),
            "fif": np.full_like(time, f_if), "read": gate, "vdd": np.full_like(time, vdd)}


def write(path, columns, names=None):
    """names maps a column's key to its name in the file, as the deck's wrdata writes it."""
    names = names or {}
    keys = list(columns)
    data = np.column_stack([columns[key] for key in keys])
    with open(path, "w") as handle:
        handle.write(" ".join(names.get(key, key) for key in keys) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return path
