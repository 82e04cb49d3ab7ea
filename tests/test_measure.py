import math

import numpy as np
import pytest

from tests import synthetic
from wimnpath import blocker_post, measure, rx_post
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
    within_1db = 0.5e-6 + 160e-9 * math.log(1 / (1 - 10 ** (-1 / 20))) - 3.5e-9
    assert rx_figures["wakeup_us"] == pytest.approx(within_1db * 1e6, abs=0.01)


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
    waves = synthetic.rx_waves(tau=670e-9, one_mhz=False, stop=5e-6,
                               schedule=((0.0, 0.0), (2.0e-6, math.pi), (3.0e-6, math.pi / 2), (4.0e-6, 3 * math.pi / 2)))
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


def test_wakeup_needs_settled_output():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="not within"):
        measure.wakeup_time(time, time * 0.5e6, 1.0, 0.0, 1e-6)


def test_fit_at_range_edge_fails():
    time = np.linspace(0, 1e-6, 200)
    values = 1 - np.exp(-time / 1e-9)
    with pytest.raises(MeasureError, match="edge"):
        measure.fit_settling([(time, [values])], (100e-9, 10e-6))


# BLOCKER

def test_blocker_drops(tmp_path):
    synthetic.write(tmp_path / "blocker_wave.txt", synthetic.blocker_waves(), blocker_post.COLUMNS)
    figures = blocker_post.analyse(measure.read_table(tmp_path / "blocker_wave.txt", blocker_post.COLUMNS))
    assert figures["gain_drop_db"] == pytest.approx(0.4, abs=0.05)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(1.6, abs=0.05)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.1)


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
    synthetic.write(tmp_path / "rx_wave.txt", synthetic.rx_waves(t_lo=1.9e-6), rx_post.COLUMNS)
    figures = rx_post.analyse(measure.read_table(tmp_path / "rx_wave.txt", rx_post.COLUMNS))
    assert "wakeup_us" not in figures
    assert "no wake-up figure" in capsys.readouterr().out
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.1)
