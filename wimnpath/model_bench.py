"""Command of the model bench: block runs at the corner, the model's figures and a short transistor run."""

import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from wimnpath import measure, model
from wimnpath.bench import BenchError, copy_signoff_files, print_values, run_folder, run_ngspice
from wimnpath.ltv import ModelError, PHASES
from wimnpath.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LO_PERIOD = 1 / model.F_LO
SWITCH_DELTA = 20e-3          # as in model_switch.sp
SWITCH_WINDOW_START = 1e-9 + 5 * LO_PERIOD   # the last LO period of model_switch.sp
SWITCH_SAMPLES = 2048
NOISE_RESISTANCES = (200.0, 20e3)
FEEDBACK_RESISTORS = ("xrf1", "xrf2")
STEP_SKIP = 20e-9             # after the phase step, before the fit
FIRST_FIT_START = 100e-9      # LO start-up at the beginning of the run
MISFIT_LIMIT = 0.01


# RUNS

def prepare(folder):
    """Header, netlist and the kit buffer beside the decks."""
    copy_signoff_files(folder)
    if not KIT_CELLS.is_file():
        raise BenchError(f"the kit's cell netlist {KIT_CELLS} is missing")
    buffer = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends.*?$", KIT_CELLS.read_text(), re.S | re.M)
    if buffer is None:
        raise BenchError(f"{KIT_CELLS} holds no sky130_fd_sc_hd__buf_2")
    (folder / "kit_cells.spice").write_text(buffer.group(0) + "\n")
    shutil.copyfile(ROOT / "cells" / "wimn_rx.spice", folder / "wimn_rx.spice")


def run_deck(folder, deck, name, parameters=None):
    """Run a deck of benches/model with some .param lines replaced, and return its log."""
    text = (DECKS / deck).read_text()
    for key, value in (parameters or {}).items():
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{deck} has no single '.param {key}=' line")
    return run_ngspice(folder, name, text, deck)


def read_columns(path, count):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} can't be read: {error}") from error
    if table.shape[1] != count or len(table) < 2:
        raise BenchError(f"{path.name} has {table.shape} values, not {count} columns")
    return table


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if match is None:
        raise BenchError(f"the log holds no '{name}'")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise BenchError(f"'{name}' is not a number: {match.group(1)}") from error


# SWITCH CONDUCTANCE

def switch_conductance(folder, input_cm):
    """g(t) of each switch over one LO period, from two runs with opposite baseband steps."""
    runs = {}
    for sign in (1, -1):
        name = f"model_switch_{'plus' if sign > 0 else 'minus'}"
        run_deck(folder, "model_switch.sp", name, {"sign": sign, "vcm": f"{input_cm:.5f}"})
        shutil.move(folder / "model_switch.txt", folder / f"{name}.txt")
        runs[sign] = read_columns(folder / f"{name}.txt", 6)
    grid = SWITCH_WINDOW_START + np.arange(SWITCH_SAMPLES) * LO_PERIOD / SWITCH_SAMPLES
    if min(runs[1][-1, 0], runs[-1][-1, 0]) < grid[-1]:
        raise BenchError("the switch runs end before the LO period that is read")
    sample = lambda table, column: np.interp(grid, table[:, 0], table[:, column])
    rf_step = sample(runs[1], 5) - sample(runs[-1], 5)
    waves = []
    for phase in range(PHASES):
        node_step = 2 * SWITCH_DELTA * (1 if phase % 2 == 0 else -1)
        current_step = sample(runs[1], 1 + phase) - sample(runs[-1], 1 + phase)
        wave = current_step / (rf_step - node_step)
        closed = np.mean(wave > 0.1 * np.max(wave))
        if not 0.15 < closed < 0.35:
            raise BenchError(f"switch {90 * phase} conducts for {100 * closed:.1f} % of the LO period, so the LO "
                             "did not give it one quarter")
        waves.append(wave)
    return waves


def rf_capacitances(folder, input_cm):
    """Capacitance at rf_in, of the DC block, at the switch node and at a baseband node, at 433 MHz.

    With only the 0-degree switch closed the current into rf_in is
    jw (C_in + C_block (1 - v_rf)), so the part of v_rf in quadrature gives
    C_block. With every switch open, v_rf = C_block / (C_block + C_rf).
    """
    log = run_deck(folder, "model_rfnode.sp", "model_rfnode", {"vcm": f"{input_cm:.5f}"})
    value = lambda name: complex(echoed(log, f"{name}_re"), echoed(log, f"{name}_im"))
    omega = 2 * math.pi * model.F_LO
    closed = value("i_on") / (1j * omega)
    v_closed = value("v_on")
    if abs(v_closed.imag) < 1e-3:
        raise BenchError(f"the switch node shows no quadrature part ({v_closed}), so the DC block can't be read")
    c_block = -closed.imag / v_closed.imag
    c_rf_in = closed.real - c_block * (1 - v_closed.real)
    v_open = value("v_off").real
    c_switch_node = c_block * (1 - v_open) / v_open
    c_baseband = (value("i_bb") / (1j * omega)).real
    values = {"c_rf_in_f": c_rf_in, "c_block_f": c_block, "c_switch_node_f": c_switch_node, "c_baseband_f": c_baseband}
    for key, capacitance in values.items():
        if not 0 < capacitance < 1e-9:
            raise BenchError(f"{key} reads {capacitance:.3g} F, outside 0 to 1 nF")
    return values


# TIA

def feedback_noise_share(log):
    """Share of the feedback resistors in the TIA's output noise, from ngspice's device summary.

    A poly resistor that makes no noise in .noise would give a noise figure
    that is too good, so a missing or zero entry fails the bench.
    """
    total = echoed(log, "onoise_total")
    share = 0.0
    for resistor in FEEDBACK_RESISTORS:
        entries = re.findall(rf"^onoise_total_r\.xtia\.{resistor}\.r(?:body|head)_thermal = (\S+)", log, re.M)
        values = [float(entry) for entry in entries]
        if not values or min(values) <= 0:
            raise BenchError(f"the feedback resistor {resistor} makes no thermal noise in the .noise run")
        share += sum(value ** 2 for value in values)
    return share / total ** 2


def tia_tables(folder, bw_mode):
    """Impedances and noise of the TIA in one mode, and its input common mode."""
    input_cm = echoed(run_deck(folder, "model_tia.sp", f"model_tia_{bw_mode}", {"bw_mode": bw_mode}), "input_cm")
    shutil.move(folder / "model_tia.txt", folder / f"model_tia_{bw_mode}.txt")
    ac = read_columns(folder / f"model_tia_{bw_mode}.txt", 7)
    table = {"frequency_hz": ac[:, 0].tolist()}
    for column, key in enumerate(("differential_re", "differential_im", "transimpedance_re", "transimpedance_im",
                                  "common_re", "common_im"), start=1):
        table[key] = ac[:, column].tolist()
    spectra, share = [], None
    for resistance, label in zip(NOISE_RESISTANCES, ("low", "high")):
        name = f"model_noise_{bw_mode}_{label}"
        log = run_deck(folder, "model_noise.sp", name, {"bw_mode": bw_mode, "rsrc": resistance})
        shutil.move(folder / "model_noise.txt", folder / f"{name}.txt")
        spectra.append(read_columns(folder / f"{name}.txt", 2))
        if label == "low":
            share = feedback_noise_share(log)
    if not np.allclose(spectra[0][:, 0], spectra[1][:, 0]):
        raise BenchError("the two noise runs use different frequencies")
    table |= {"noise_frequency_hz": spectra[0][:, 0].tolist(), "noise_low_v2": (spectra[0][:, 1] ** 2).tolist(),
              "noise_high_v2": (spectra[1][:, 1] ** 2).tolist(), "r_low_ohm": NOISE_RESISTANCES[0],
              "r_high_ohm": NOISE_RESISTANCES[1], "input_cm_v": input_cm}
    return table, share


# TRANSISTOR GAIN

def step_gain_db(table):
    """Gain from a 180-degree RF phase step: half the step of the (I, Q) output over EMF/2.

    Each segment is fitted with one settling curve of a shared time constant, so
    the step needs no full settling, and output offsets cancel in the difference.
    """
    time, iout, qout, phase, amplitude = (table[:, column] for column in range(5))
    parts = measure.segments(time, phase)
    if len(parts) != 2:
        raise MeasureError(f"the model's receiver run needs exactly one RF phase step, found {len(parts) - 1}")
    steps = abs(math.remainder(parts[1][2] - parts[0][2], 2 * math.pi))
    if abs(steps - math.pi) > 1e-3:
        raise MeasureError(f"the RF phase steps by {math.degrees(steps):.1f} degrees, not 180")
    window, grid_step = 4 * LO_PERIOD, LO_PERIOD / 32
    base_time, i_base = measure.moving_average(time, iout, window, grid_step)
    _, q_base = measure.moving_average(time, qout, window, grid_step)
    pieces = []
    for number, (start, stop, _) in enumerate(parts):
        start = start + (FIRST_FIT_START if number == 0 else STEP_SKIP)
        grid, i_piece = measure.resample(base_time, i_base, start, stop, 2e-9)
        _, q_piece = measure.resample(base_time, q_base, start, stop, 2e-9)
        pieces.append((grid, [i_piece, q_piece]))
    tau, finals = measure.fit_settling(pieces, (5e-9, 20e-6))
    step = np.array(finals[1]) - np.array(finals[0])
    wanted = float(np.hypot(*step)) / 2
    misfit = measure.settling_misfit(pieces, tau) / wanted
    if np.max(misfit) > MISFIT_LIMIT:
        raise MeasureError(f"a segment departs from its settling curve by {100 * np.max(misfit):.2f} % of the wanted "
                           f"amplitude, more than {100 * MISFIT_LIMIT:.0f} %")
    emf = float(np.median(amplitude))
    if emf <= 0 or wanted <= 0:
        raise MeasureError("the receiver run shows no response to the RF tone")
    return 20 * math.log10(wanted / (emf / 2)), tau


def transistor_gain(folder):
    run_deck(folder, "model_rx.sp", "model_rx")
    return step_gain_db(read_columns(folder / "model_rx.txt", 5))


# MAIN

def collect(folder):
    prepare(folder)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise BenchError("$SIGNOFF_TEMP is not set")
    gain_db, tau = transistor_gain(folder)
    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature_c": temperature,
                  "source_resistance_ohm": 50.0, "tia": {}}
    shares = []
    for mode in (1, 0):
        parameters["tia"][f"bw_mode_{mode}"], share = tia_tables(folder, mode)
        shares.append(share)

    # The switches are read at the common mode that the 1 MHz TIA sets.
    input_cm = parameters["tia"]["bw_mode_1"]["input_cm_v"]
    parameters["conductance_s"] = [wave.tolist() for wave in switch_conductance(folder, input_cm)]
    parameters |= rf_capacitances(folder, input_cm)
    parameters["transistor_gain_db"] = gain_db
    parameters["transistor_tau_ns"] = tau * 1e9
    (folder / "model_params.json").write_text(json.dumps(parameters))
    return min(shares)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = run_folder(arguments)
    if folder is None:
        print(f"model bench: run folder {arguments[0] if arguments else '$SIGNOFF_DIR'} does not exist", file=sys.stderr)
        return 1
    try:
        share = collect(folder)
        values = model.figures(model.read_parameters(folder / "model_params.json"))
    except (BenchError, MeasureError, ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    values["feedback_noise_pct"] = 100 * share
    print_values(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
