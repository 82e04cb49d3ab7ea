import math

import numpy as np
import pytest
from scipy.optimize import brentq

from tests import synthetic
from wimnpath import measure, rx_post
from wimnpath.measure import MeasureError


@pytest.fixture(scope="module")
def rx_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx")
    synthetic.write(folder / "rx_wave.txt", synthetic.rx_waves(), rx_post.COLUMNS)
    return rx_post.analyse(measure.read_table(folder / "rx_wave.txt", rx_post.COLUMNS))


# RX FIGURES WITH KNOWN ANSWERS

def test_gain(rx_figures):
    assert rx_figures["gain_db"] == pytest.approx(30.0, abs=0.1)


def test_image_rejection(rx_figures):
    assert rx_figures["image_rejection_db"] == pytest.approx(35.0, abs=0.5)


def test_bandwidth(rx_figures):
    assert rx_figures["bandwidth_khz"] == pytest.approx(1e6 / (2 * math.pi * 160), rel=0.02)


def test_s11(rx_figures):
    expected = 20 * math.log10(abs((complex(60, -20) - 50) / (complex(60, -20) + 50)))
    assert rx_figures["s11_db"] == pytest.approx(expected, abs=0.05)
    assert rx_figures["zin_imag_ohm"] == pytest.approx(-20, abs=0.5)


def test_wakeup(rx_figures):
    # The outputs sit at offsets plus kick for 250 ns after lo_en at 0.5 us, then settle onto the phase-0 output.
    amplitude = 6.3246e-3 / 2 * 10 ** (30 / 20)
    final = np.array([0.0, amplitude * math.cos(2 * math.atan(10 ** (-35 / 20)))])
    kick = np.array([0.008, -0.008])

    def short_of_1db(elapsed):
        return np.linalg.norm(final + (kick - final) * math.exp(-elapsed / 160e-9)) / np.linalg.norm(final) - 10 ** (-1 / 20)

    within_1db = 0.5e-6 + 250e-9 + brentq(short_of_1db, 0, 1e-6) - 3.5e-9
    assert rx_figures["wakeup_us"] == pytest.approx(within_1db * 1e6, abs=0.01)


def test_gain_error_at_ready(tmp_path):
    # ready rises 0.15 us into the settling that starts 250 ns after lo_en, so the output is still short.
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(t_ready=0.9e-6), rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    amplitude = 6.3246e-3 / 2 * 10 ** (30 / 20)
    final = np.array([0.0, amplitude * math.cos(2 * math.atan(10 ** (-35 / 20)))])
    kick = np.array([0.008, -0.008])
    at_ready = final + (kick - final) * math.exp(-0.15e-6 / 160e-9)
    expected = 20 * math.log10(np.linalg.norm(at_ready) / np.linalg.norm(final))
    assert expected < -3
    assert figures["ready_error_db"] == pytest.approx(expected, abs=0.05)


def test_ready_after_the_first_segment_fails(tmp_path):
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(t_ready=1.3e-6), rx_post.COLUMNS)
    with pytest.raises(MeasureError, match="ready rises"):
        rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))


def test_power(rx_figures):
    assert rx_figures["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_factor_of_two_in_gain_is_seen(tmp_path):
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(gain=30.0 - 20 * math.log10(2)), rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert figures["gain_db"] == pytest.approx(30.0 - 6.02, abs=0.1)


def test_halved_time_constant_doubles_bandwidth(tmp_path):
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(tau=80e-9), rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert figures["bandwidth_khz"] == pytest.approx(1e6 / (2 * math.pi * 80), rel=0.02)


def test_inverted_q_channel_gives_negative_image_rejection(tmp_path):
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(swap_q=True), rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert figures["image_rejection_db"] == pytest.approx(-35.0, abs=0.5)


def test_250k_mode_has_no_wakeup_figure(tmp_path):
    waves = synthetic.rx_waves(tau=670e-9, one_mhz=False)
    synthetic.write(tmp_path / "rx_wave.txt", waves, rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert "wakeup_us" not in figures
    assert figures["bandwidth_khz"] == pytest.approx(1e6 / (2 * math.pi * 670), rel=0.02)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.1)


# WORST PICKS, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_weaker_channel_is_taken(first, second):
    mapping = np.array([[0.0, first], [second, 0.0]])
    assert measure.channel_gain_db(mapping, 2.0) == pytest.approx(20 * math.log10(min(first, second)))


@pytest.mark.parametrize("reference, loaded, expected", [(1.0, 0.5, 6.02), (0.5, 1.0, -6.02)])
def test_gain_drop_sign(reference, loaded, expected):
    assert measure.gain_drop_db(reference, loaded) == pytest.approx(expected, abs=0.01)


# SIGNAL BASICS

def test_phasor_of_known_tone():
    time = np.arange(0, 200e-9, 10e-12)
    values = 0.3 * np.cos(2 * math.pi * 433e6 * time + 0.4)
    found = measure.phasor(time, values, 433e6, 10e-9, 150e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.4, abs=1e-3)


def spike_train(time, height, width, period, first):
    """Triangles of the given height and half-width, one per period from first."""
    phase = np.mod(time - first + period / 2, period) - period / 2
    return height * np.clip(1 - np.abs(phase) / width, 0, None)


def test_phasor_takes_narrow_spikes_exactly():
    # One 5 ps spike per RF period, as a switch edge puts on the port current. Its part at 433 MHz is
    # 2 A / T for a triangle of area A, which sampling at 64 points a period misses or overstates.
    period, width, height = 1 / 433e6, 5e-12, 1e-3
    grid = np.arange(0, 200e-9, 20e-12)
    centres = 0.3e-9 + period * np.arange(90)
    points = np.union1d(grid, np.concatenate([centres - width, centres, centres + width]))
    values = 100e-6 * np.cos(2 * math.pi * 433e6 * points + 0.4) + spike_train(points, height, width, period, 0.3e-9)
    found = measure.phasor(points, values, 433e6, 10e-9, 10e-9 + 60 * period)
    spikes = 2 * height * width / period * np.exp(-2j * math.pi * 433e6 * 0.3e-9)
    expected = 100e-6 * np.exp(0.4j) + spikes
    assert abs(spikes) > 0.04 * 100e-6
    assert abs(found - expected) < 1e-3 * 100e-6


def test_phasor_outside_the_run_fails():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.phasor(time, np.cos(2 * math.pi * 433e6 * time), 433e6, 50e-9, 120e-9)


def test_power_is_read_in_the_last_segment(tmp_path):
    # 1 mW more in the segments before the last one, which the window must leave out
    waves = synthetic.rx_waves()
    last_start = synthetic.rx_schedule()[0][-1][0]
    waves["ivdd"] = np.where(waves["time"] < last_start, waves["ivdd"] - 1e-3 / 1.8, waves["ivdd"])
    synthetic.write(tmp_path / "rx_wave.txt", waves, rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_wakeup_needs_settled_output():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="not within"):
        measure.wakeup_time(time, time * 0.5e6, 1.0, 0.0, 1e-6)


def test_fit_at_range_edge_fails():
    time = np.linspace(0, 1e-6, 200)
    values = 1 - np.exp(-time / 1e-9)
    with pytest.raises(MeasureError, match="edge"):
        measure.fit_settling([(time, [values])], (100e-9, 10e-6))


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert rx_post.main(tmp_path) == 1
    assert "no such waveform file" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    (tmp_path / "rx_wave.txt").write_text("time iout qout\n0 1 2\n1e-9 x 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_table(tmp_path / "rx_wave.txt", {"iout": "iout", "qout": "qout"})


def test_missing_column_fails(tmp_path):
    (tmp_path / "rx_wave.txt").write_text("time iout\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError, match="no column qout"):
        measure.read_table(tmp_path / "rx_wave.txt", {"iout": "iout", "qout": "qout"})


def test_truncated_run_fails(tmp_path):
    waves = synthetic.rx_waves()
    keep = waves["time"] < 1.0e-6
    synthetic.write(tmp_path / "rx_wave.txt", {name: values[keep] for name, values in waves.items()}, rx_post.COLUMNS)
    with pytest.raises(MeasureError):
        rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))


def test_unsettled_wakeup_gives_no_figure(tmp_path, capsys):
    # The output settles from 0.95 us, and at the end of the first segment it is 2 dB short.
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(t_lo=0.7e-6), rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert "wakeup_us" not in figures
    assert "no wake-up figure" in capsys.readouterr().out
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.1)
    assert figures["map_residual_pct"] < 0.1


# RX FIRST SEGMENT AND MAP RESIDUAL

def rx_analyse(folder, **settings):
    synthetic.write(folder / "rx_wave.txt", synthetic.rx_waves(**settings), rx_post.COLUMNS)
    return rx_post.analyse(measure.read_table(folder / "rx_wave.txt", rx_post.COLUMNS))


def test_exact_map_has_no_residual(rx_figures):
    assert rx_figures["map_residual_pct"] < 0.05
    assert rx_figures["settling_misfit_pct"] < 0.1


def test_first_segment_is_fitted(tmp_path):
    # The first segment alone settles onto twice its output. The fitted map then misses every segment by a
    # quarter of that error, and its wanted sideband grows by half the error on the cos column of Q.
    figures = rx_analyse(tmp_path, first_scale=2.0)
    amplitude = 6.3246e-3 / 2 * 10 ** (30 / 20)
    error = 2 * math.atan(10 ** (-35 / 20))
    wanted = amplitude / 2 * abs(math.sin(error) + 1j * (1 + 1.5 * math.cos(error)))
    assert figures["map_residual_pct"] == pytest.approx(100 * amplitude * math.cos(error) / 4 / wanted, rel=0.01)


def test_map_residual_of_one_wrong_final():
    phases = [0.0, math.pi, math.pi / 2, 3 * math.pi / 2]
    mapping = np.array([[0.0, 0.1], [0.1, 0.0]])
    offsets = np.array([0.004, -0.003])
    finals = np.column_stack([np.cos(phases), np.sin(phases)]) @ mapping.T + offsets
    finals[2] += [0.003, -0.004]
    fitted, fitted_offsets = measure.quadrature_map(phases, finals)
    assert measure.map_residual(phases, finals, fitted, fitted_offsets) == pytest.approx(0.005 / 4, rel=1e-6)


def test_startup_just_inside_the_delay_passes(tmp_path):
    figures = rx_analyse(tmp_path, startup=280e-9)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.1)
    assert figures["bandwidth_khz"] == pytest.approx(1e6 / (2 * math.pi * 160), rel=0.02)
    assert figures["map_residual_pct"] < 0.05


@pytest.mark.parametrize("startup", [400e-9, 600e-9])
def test_output_still_starting_fails(tmp_path, startup):
    with pytest.raises(MeasureError, match="first segment .*still starting"):
        rx_analyse(tmp_path, startup=startup)


def test_late_lo_en_fails(tmp_path):
    with pytest.raises(MeasureError, match="before its fit would start"):
        rx_analyse(tmp_path, t_lo=0.95e-6)


def test_short_first_fit_fails(tmp_path):
    with pytest.raises(MeasureError, match="less than 0.5 of the time constant"):
        rx_analyse(tmp_path, t_lo=0.85e-6)


def test_bad_later_segment_fails(tmp_path):
    waves = synthetic.rx_waves()
    bump = (waves["time"] > 1.55e-6) & (waves["time"] < 1.6e-6)
    waves["iout"] = waves["iout"] + 0.01 * bump
    synthetic.write(tmp_path / "rx_wave.txt", waves, rx_post.COLUMNS)
    with pytest.raises(MeasureError, match="segment 3 departs"):
        rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))


@pytest.mark.parametrize("first, second", [(0.002, 0.0), (0.0, 0.002)])
def test_worst_settling_misfit_is_taken(first, second):
    time = np.linspace(0, 1e-6, 400)
    clean = 1 - np.exp(-time / 100e-9)
    pieces = [(time, [clean + first * np.sin(2e7 * time)]), (time, [clean + second * np.sin(2e7 * time)])]
    misfit = measure.settling_misfit(pieces, 100e-9)
    assert max(misfit) == pytest.approx(0.002 / math.sqrt(2), rel=0.05)
    assert np.argmax(misfit) == (0 if first > second else 1)


@pytest.mark.parametrize("one_mhz, tau", [(True, 124e-9), (True, 225e-9), (False, 500e-9), (False, 900e-9)])
def test_time_constants_of_the_corners(tmp_path, one_mhz, tau):
    # The slowest and fastest corners in each mode, on the deck's schedule
    figures = rx_analyse(tmp_path, one_mhz=one_mhz, tau=tau)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["image_rejection_db"] == pytest.approx(35.0, abs=0.5)
    assert figures["bandwidth_khz"] == pytest.approx(1e6 / (2 * math.pi * tau * 1e9), rel=0.005)
    assert figures["map_residual_pct"] < 0.05


def test_three_phases_fail(tmp_path):
    with pytest.raises(MeasureError, match="four or more distinct RF phases"):
        rx_analyse(tmp_path, schedule=synthetic.rx_schedule(phases=(0.0, math.pi, math.pi / 2, math.pi))[0])


# LO_EN COLUMN

def write_with_lo_en(folder, lo_en):
    waves = synthetic.rx_waves()
    waves["lo_en"] = lo_en(waves["time"], waves["lo_en"])
    synthetic.write(folder / "rx_wave.txt", waves, rx_post.COLUMNS)
    return measure.read_table(folder / "rx_wave.txt", rx_post.COLUMNS)


@pytest.mark.parametrize("lo_en, message", [
    (lambda time, level: 1.8 - level, "already high"),
    (lambda time, level: 0 * level, "never rises"),
    (lambda time, level: np.where((time > 1.0e-6) & (time < 1.1e-6), 0.0, level), "changes 3 times"),
    (lambda time, level: 1000 * level, "range 0 to 1.8 V"),
    (lambda time, level: np.where(time > 2e-9, 1.8, 0.0), "before wake"),
])
def test_garbled_lo_en_fails(tmp_path, lo_en, message):
    data = write_with_lo_en(tmp_path, lo_en)
    with pytest.raises(MeasureError, match=message):
        rx_post.analyse(data)


def test_missing_lo_en_column_fails(tmp_path, capsys):
    waves = synthetic.rx_waves()
    del waves["lo_en"]
    synthetic.write(tmp_path / "rx_wave.txt", waves, rx_post.COLUMNS)
    assert rx_post.main(tmp_path) == 1
    assert "no column lo_en" in capsys.readouterr().out
