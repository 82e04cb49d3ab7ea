import json
import math
import re

import numpy as np
import pytest

from wimnpath import ltv, model, model_bench
from wimnpath.ltv import ModelError
from wimnpath.model_bench import step_gain_db
from wimnpath.measure import MeasureError

SOURCE = 50.0
BASEBAND = 100.0
ORDERS = 127


def resistive_receiver(switch_resistance, baseband=BASEBAND, orders=ORDERS):
    """Ideal switches and a resistance from each baseband node to ground.

    The output is the differential voltage of the I pair, so the transimpedance
    equals the differential input impedance.
    """
    waves = [ltv.ideal_conductance(switch_resistance, 4096, index=phase) for phase in range(4)]
    return ltv.Receiver(waves, differential=lambda w: 2 * baseband, common=lambda w: baseband,
                        transimpedance=lambda w: 2 * baseband, f_lo=433e6, source_resistance=SOURCE,
                        c_block=1e-6, orders=orders)


def textbook_gain(switch_resistance, baseband=BASEBAND):
    """One switch is always closed, so rf_in sees Rsw + R_B, and the I pair holds the
    tone's average over two opposite quarter periods: (2 sqrt 2 / pi) R_B / (Rs + Rsw + R_B)."""
    return 2 * math.sqrt(2) / math.pi * baseband / (SOURCE + switch_resistance + baseband)


# KNOWN ANSWERS

def test_switch_coefficients_of_equation_2_35():
    values = ltv.ideal_switch_coefficients([0, 1, 2, 4])
    assert values[0] == pytest.approx(0.25)
    assert abs(values[1]) == pytest.approx(math.sqrt(2) / (2 * math.pi), rel=1e-9)
    assert abs(values[2]) == pytest.approx(1 / (2 * math.pi), rel=1e-9)
    assert abs(values[3]) == pytest.approx(0, abs=1e-12)


def test_first_order_input_impedance_of_equation_2_36():
    assert ltv.input_impedance_first_order(10.0, 100.0) == pytest.approx(10 + 200 / math.pi ** 2)


def test_source_and_norton_current_of_equations_2_37_and_2_41():
    emf = ltv.source_voltage(SOURCE, 1e-7)
    # the rx bench's peak EMF at -40 dBm, sqrt(8 Rs P), is sqrt 2 times the rms of (2.37)
    assert emf * math.sqrt(2) == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 1e-4))
    assert ltv.norton_current(emf, SOURCE, 10.0) == pytest.approx(emf / 60.0)


def test_folded_current_divides_between_baseband_and_bus():
    """With one bus impedance, (2.47) is a current divider between Zbb and Z_N,BB[m, 0] of (2.48)."""
    z_bus = ltv.folded_impedance(60.0, 1, 0)
    assert z_bus == pytest.approx(60.0 / (4 * (math.sqrt(2) / (2 * math.pi)) ** 2))
    current = ltv.baseband_current_folded(1.0, 100.0, {0: 60.0}, 1)
    sw = ltv.ideal_switch_coefficients([1])[0]
    assert current == pytest.approx(sw * z_bus / (100.0 + z_bus))
    assert abs(ltv.baseband_current_folded(1.0, 100.0, {0: 60.0, 1: 60.0}, 1)) < abs(current)


def test_tia_forms_of_equations_2_50_to_2_53():
    gm, rf, cf, cl = 20e-3, 3.83e3, 40e-12, 3.6e-12
    assert ltv.tia_input_impedance(1j * 2 * math.pi * 10.0, gm, rf, cf, cl) == pytest.approx(1 / gm, rel=1e-3)
    omega = 2 * math.pi * 20e6
    full = ltv.tia_input_impedance(1j * omega, gm, 1e12, cf, cl)
    assert ltv.tia_input_impedance_at_blocker(omega, gm, cf, cl) == pytest.approx(full, rel=1e-6)
    output = ltv.tia_output(1j * omega, gm, 1e12, cf, cl, 1.0, 1 / gm)
    assert ltv.tia_output_at_blocker(omega, gm, cf, cl, 1.0) == pytest.approx(output, rel=1e-6)
    with_cin = ltv.tia_input_impedance(1j * omega, gm, rf, cf, cl, cin=10e-12)
    assert abs(with_cin) < abs(ltv.tia_input_impedance(1j * omega, gm, rf, cf, cl))


def test_resistive_baseband_gives_textbook_gain_and_impedance():
    receiver = resistive_receiver(10.0)
    gains = receiver.gain(1e3)
    assert gains["i"] == pytest.approx(textbook_gain(10.0), rel=0.01)
    assert gains["q"] == pytest.approx(textbook_gain(10.0), rel=0.01)
    impedance = receiver.input_impedance()
    assert impedance.real == pytest.approx(110.0, rel=0.015)
    assert abs(impedance.imag) < 0.5


def test_doubled_switch_resistance_moves_gain_and_impedance():
    single, double = resistive_receiver(10.0), resistive_receiver(20.0)
    ratio = double.gain(1e3)["i"] / single.gain(1e3)["i"]
    assert ratio == pytest.approx(textbook_gain(20.0) / textbook_gain(10.0), rel=0.003)
    step = double.input_impedance().real - single.input_impedance().real
    assert step == pytest.approx(10.0, rel=0.03)


def test_folded_noise_figure_of_ideal_switches():
    """Source and switch noise fold from every odd harmonic: NF = (pi^2/8)(1 + Rsw/Rs),
    the 1/sinc^2(pi/M) of equation (2.55) with M = 4."""
    receiver = resistive_receiver(5.0)
    receiver.device_temperature = ltv.T_REFERENCE
    expected = 10 * math.log10(math.pi ** 2 / 8 * (1 + 5.0 / SOURCE))
    assert receiver.noise_figure_db(100e3) == pytest.approx(expected, abs=0.04)


def test_switch_noise_raises_noise_figure_by_its_share():
    low, high = resistive_receiver(5.0), resistive_receiver(25.0)
    for receiver in (low, high):
        receiver.device_temperature = ltv.T_REFERENCE
    step = high.noise_figure_db(100e3) - low.noise_figure_db(100e3)
    assert step == pytest.approx(10 * math.log10(1.5 / 1.1), abs=0.04)


def test_tia_noise_densities_round_trip():
    en2, in2, zd, zt = 4e-18, 2e-23, 40 + 5j, 7600 - 300j
    reading = lambda r: abs(zt) ** 2 * (en2 + in2 * r ** 2) / abs(r + zd) ** 2
    voltage, current = ltv.tia_noise_densities(reading(200), reading(2e4), 200, 2e4, zd, zt)
    assert voltage == pytest.approx(en2, rel=1e-6)
    assert current == pytest.approx(in2, rel=1e-6)
    with pytest.raises(ModelError):
        ltv.tia_noise_densities(reading(2e4), reading(200), 200, 2e4, zd, zt)


def test_tia_noise_adds_to_the_output():
    receiver = resistive_receiver(10.0, orders=31)
    quiet = receiver.noise(100e3)["total"]
    receiver.tia_noise = lambda omega: (1e-16, 0.0)
    assert receiver.noise(100e3)["tia"] > 0
    assert receiver.noise(100e3)["total"] > quiet


def test_conductance_waveform_needs_enough_samples():
    with pytest.raises(ModelError):
        ltv.conductance_coefficients(np.ones(10), 31)


# PARAMETER FILE

def ideal_parameters():
    frequency = np.logspace(3, 10, 50)
    noise_frequency = np.logspace(3, 7, 20)
    flat = lambda value: [value] * len(frequency)
    reading = lambda r: (2 * BASEBAND) ** 2 * (1e-18 + 1e-24 * r ** 2) / (r + 2 * BASEBAND) ** 2
    table = {"frequency_hz": frequency.tolist(), "differential_re": flat(2 * BASEBAND), "differential_im": flat(0.0),
             "common_re": flat(BASEBAND), "common_im": flat(0.0), "transimpedance_re": flat(2 * BASEBAND),
             "transimpedance_im": flat(0.0), "noise_frequency_hz": noise_frequency.tolist(),
             "noise_low_v2": [reading(200.0)] * 20, "noise_high_v2": [reading(2e4)] * 20, "r_low_ohm": 200.0, "r_high_ohm": 2e4}
    waves = [ltv.ideal_conductance(10.0, 1024, index=phase).tolist() for phase in range(4)]
    return {"corner": "tt", "temperature_c": 27.0, "source_resistance_ohm": SOURCE, "conductance_s": waves,
            "c_rf_in_f": 0.0, "c_block_f": 1e-6, "c_switch_node_f": 0.0, "c_baseband_f": 0.0,
            "tia": {"bw_mode_1": table}}


def write(tmp_path, data):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(data))
    return path


def test_figures_from_a_parameter_file(tmp_path):
    data = ideal_parameters()
    data["transistor_gain_db"] = 20 * math.log10(textbook_gain(10.0)) + 0.5
    values = model.figures(model.read_parameters(write(tmp_path, data)))
    assert values["gain_db"] == pytest.approx(20 * math.log10(textbook_gain(10.0)), abs=0.15)
    assert values["gain_error_db"] == pytest.approx(-0.5, abs=0.15)
    assert values["switch_resistance_ohm"] == pytest.approx(10.0, rel=0.01)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        model.read_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"corner": "tt", "temperature_c": 27,')
    with pytest.raises(ModelError, match="not valid JSON"):
        model.read_parameters(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("c_block_f"), "has no 'c_block_f'"),
    (lambda data: data.__setitem__("temperature_c", "hot"), "not a finite number"),
    (lambda data: data["conductance_s"].pop(), "holds 3 waveforms"),
    (lambda data: data["tia"]["bw_mode_1"]["common_re"].pop(), "holds 49 values"),
    (lambda data: data["tia"]["bw_mode_1"]["noise_low_v2"].__setitem__(3, -1.0), "not positive"),
    (lambda data: data["tia"]["bw_mode_1"].pop("transimpedance_im"), "has no 'transimpedance_im'"),
])
def test_broken_parameter_file_fails(tmp_path, change, message):
    data = ideal_parameters()
    change(data)
    with pytest.raises(ModelError, match=message):
        model.read_parameters(write(tmp_path, data))


def test_main_reports_a_broken_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert "does not exist" in capsys.readouterr().err


# TRANSISTOR STEP

def step_run(step_degrees=180.0, gain=30.0, tau=150e-9, emf=6.3e-3, offset=(4e-3, -2e-3)):
    time = np.arange(0, 0.85e-6, 20e-12)
    step_time = 0.4e-6
    phase = np.where(time < step_time, 0.0, math.radians(step_degrees))
    amplitude = emf / 2 * 10 ** (gain / 20)
    angle = math.radians(35)
    target_i = amplitude * np.cos(phase + angle) + offset[0]
    target_q = amplitude * np.sin(phase + angle) + offset[1]
    since = np.where(time < step_time, time, time - step_time)
    previous_i = np.where(time < step_time, 0.0, amplitude * math.cos(angle) + offset[0])
    previous_q = np.where(time < step_time, 0.0, amplitude * math.sin(angle) + offset[1])
    decay = np.exp(-since / tau)
    iout = target_i + (previous_i - target_i) * decay
    qout = target_q + (previous_q - target_q) * decay
    return np.column_stack([time, iout, qout, phase, np.full_like(time, emf)])


def test_step_gain_reads_a_known_gain():
    gain, tau = step_gain_db(step_run(gain=29.5, tau=170e-9))
    assert gain == pytest.approx(29.5, abs=0.02)
    assert tau == pytest.approx(170e-9, rel=0.01)


def test_step_gain_catches_a_doubled_output():
    table = step_run(gain=29.5)
    table[:, 1:3] *= 2
    assert step_gain_db(table)[0] == pytest.approx(29.5 + 20 * math.log10(2), abs=0.02)


def test_step_gain_refuses_a_quarter_step():
    with pytest.raises(MeasureError, match="not 180"):
        step_gain_db(step_run(step_degrees=90))


# SWITCH RUN

def test_switch_run_ends_just_after_the_period_that_is_read():
    text = (model_bench.DECKS / "model_switch.sp").read_text()
    scale = {"p": 1e-12, "n": 1e-9}
    values = {name: float(number) * scale[unit] for name, number, unit
              in re.findall(r"^\.param (t_en|t_lo)=([\d.]+)([pn])$", text, re.M)}
    stop = re.search(r"^\.param t_stop=\{t_en \+ (\d+)\*t_lo \+ (\d+)p\}$", text, re.M)
    assert stop and len(values) == 2
    end = values["t_en"] + int(stop.group(1)) * values["t_lo"] + int(stop.group(2)) * 1e-12
    last_sample = model_bench.SWITCH_WINDOW_START + model_bench.LO_PERIOD * (1 - 1 / model_bench.SWITCH_SAMPLES)
    assert last_sample < end < last_sample + 0.1 * model_bench.LO_PERIOD
