"""The receiver model built from a parameter file, and its figures."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from wimnpath import ltv
from wimnpath.ltv import ModelError

F_LO = 433e6
ORDERS = 63
NOISE_OFFSET = 100e3
GAIN_OFFSET = 1e3
KELVIN = 273.15

REQUIRED = {
    "corner": str,
    "temperature_c": float,
    "source_resistance_ohm": float,
    "conductance_s": list,
    "c_rf_in_f": float,
    "c_block_f": float,
    "c_switch_node_f": float,
    "c_baseband_f": float,
    "tia": dict,
}
TIA_KEYS = ("frequency_hz", "differential_re", "differential_im", "common_re", "common_im",
            "transimpedance_re", "transimpedance_im", "noise_frequency_hz", "noise_low_v2", "noise_high_v2")


# PARAMETER FILE

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _array(values, where, positive=False, length=None):
    if not isinstance(values, list) or not values:
        raise ModelError(f"{where} is not a list of numbers")
    array = np.array([_number(value, f"{where}[{index}]") for index, value in enumerate(values)])
    if positive and np.any(array <= 0):
        raise ModelError(f"{where} holds a value that is not positive")
    if length is not None and len(array) != length:
        raise ModelError(f"{where} holds {len(array)} values, not {length}")
    return array


def read_parameters(path):
    """Read and check a parameter file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"parameter file {path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"parameter file {path} does not hold an object")
    for key, kind in REQUIRED.items():
        if key not in data:
            raise ModelError(f"parameter file {path} has no '{key}'")
        if kind is float:
            data[key] = _number(data[key], f"{path}: '{key}'")
        elif not isinstance(data[key], kind):
            raise ModelError(f"parameter file {path}: '{key}' is not a {kind.__name__}")
    if len(data["conductance_s"]) != ltv.PHASES:
        raise ModelError(f"parameter file {path}: 'conductance_s' holds {len(data['conductance_s'])} waveforms, "
                         f"not {ltv.PHASES}")
    data["conductance_s"] = [_array(wave, f"{path}: conductance_s[{index}]")
                             for index, wave in enumerate(data["conductance_s"])]
    for key in ("c_block_f", "source_resistance_ohm"):
        if data[key] <= 0:
            raise ModelError(f"parameter file {path}: '{key}' is not positive")
    for mode, table in data["tia"].items():
        if not isinstance(table, dict):
            raise ModelError(f"parameter file {path}: tia '{mode}' is not an object")
        for key in TIA_KEYS + ("r_low_ohm", "r_high_ohm"):
            if key not in table:
                raise ModelError(f"parameter file {path}: tia '{mode}' has no '{key}'")
        frequency = _array(table["frequency_hz"], f"{path}: tia {mode} frequency_hz", positive=True)
        noise_frequency = _array(table["noise_frequency_hz"], f"{path}: tia {mode} noise_frequency_hz", positive=True)
        for key in TIA_KEYS[1:7]:
            table[key] = _array(table[key], f"{path}: tia {mode} {key}", length=len(frequency))
        for key in TIA_KEYS[8:]:
            table[key] = _array(table[key], f"{path}: tia {mode} {key}", positive=True, length=len(noise_frequency))
        if np.any(np.diff(frequency) <= 0) or np.any(np.diff(noise_frequency) <= 0):
            raise ModelError(f"parameter file {path}: tia {mode} frequencies do not rise")
        table["frequency_hz"], table["noise_frequency_hz"] = frequency, noise_frequency
        table["r_low_ohm"] = _number(table["r_low_ohm"], f"{path}: tia {mode} r_low_ohm")
        table["r_high_ohm"] = _number(table["r_high_ohm"], f"{path}: tia {mode} r_high_ohm")
    return data


# RECEIVER

def interpolator(frequency, real, imag):
    """Complex value at angular frequency w, log-linear in frequency, Z(-w) = conj Z(w), held at the ends."""
    log_frequency = np.log10(frequency)

    def value(omega):
        f = min(max(abs(omega) / (2 * math.pi), frequency[0]), frequency[-1])
        point = math.log10(f)
        result = complex(np.interp(point, log_frequency, real), np.interp(point, log_frequency, imag))
        return result if omega >= 0 else result.conjugate()

    return value


def build(parameters, bw_mode=1, orders=ORDERS):
    key = f"bw_mode_{bw_mode}"
    if key not in parameters["tia"]:
        raise ModelError(f"the parameters hold no TIA data for {key}")
    table = parameters["tia"][key]
    frequency = table["frequency_hz"]
    differential = interpolator(frequency, table["differential_re"], table["differential_im"])
    common = interpolator(frequency, table["common_re"], table["common_im"])
    transimpedance = interpolator(frequency, table["transimpedance_re"], table["transimpedance_im"])
    log_noise_frequency = np.log10(table["noise_frequency_hz"])

    def tia_noise(omega):
        point = math.log10(min(max(omega / (2 * math.pi), table["noise_frequency_hz"][0]), table["noise_frequency_hz"][-1]))
        low = float(np.interp(point, log_noise_frequency, table["noise_low_v2"]))
        high = float(np.interp(point, log_noise_frequency, table["noise_high_v2"]))
        return ltv.tia_noise_densities(low, high, table["r_low_ohm"], table["r_high_ohm"],
                                       differential(omega), transimpedance(omega))

    return ltv.Receiver(parameters["conductance_s"], differential, common, transimpedance, F_LO,
                        source_resistance=parameters["source_resistance_ohm"], c_rf_in=parameters["c_rf_in_f"],
                        c_block=parameters["c_block_f"], c_switch_node=parameters["c_switch_node_f"],
                        c_baseband=parameters["c_baseband_f"], orders=orders, tia_noise=tia_noise,
                        device_temperature=parameters["temperature_c"] + KELVIN)


def s11_db(impedance, reference=50.0):
    return 20 * math.log10(abs((impedance - reference) / (impedance + reference)))


def combined_gain_db(gains):
    """Power mean of the I and Q gains, the quantity that a 180-degree RF phase step reads."""
    return 10 * math.log10((gains["i"] ** 2 + gains["q"] ** 2) / 2)


def figures(parameters):
    """Model figures in the 1 MHz mode, and its agreement with the transistor gain if given."""
    receiver = build(parameters, 1)
    gains = receiver.gain(GAIN_OFFSET)
    impedance = receiver.input_impedance(GAIN_OFFSET)
    conductance = np.array([np.mean(wave) for wave in parameters["conductance_s"]])
    result = {
        "gain_db": 20 * math.log10(min(gains.values())),
        "gain_i_db": 20 * math.log10(gains["i"]),
        "gain_q_db": 20 * math.log10(gains["q"]),
        "zin_real_ohm": impedance.real,
        "zin_imag_ohm": impedance.imag,
        "s11_db": s11_db(impedance),
        "nf_db": receiver.noise_figure_db(NOISE_OFFSET),
        "switch_resistance_ohm": float(np.mean(1 / (ltv.PHASES * conductance))),
    }
    if "transistor_gain_db" in parameters:
        measured = _number(parameters["transistor_gain_db"], "transistor_gain_db")
        result["transistor_gain_db"] = measured
        result["gain_error_db"] = combined_gain_db(gains) - measured
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m wimnpath.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        values = figures(read_parameters(arguments[0]))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
