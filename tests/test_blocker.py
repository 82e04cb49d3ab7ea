import math

import numpy as np
import pytest

from tests import synthetic
from wimnpath import blocker_post, measure
from wimnpath.measure import MeasureError

NO_DROP = ((0.0, 0.0), (0.0, 0.0), (0.0, 0.0))


def blocker_analyse(folder, waves=None, **settings):
    synthetic.write(folder / "blocker_wave.txt", waves or synthetic.blocker_waves(**settings), blocker_post.COLUMNS)
    return blocker_post.analyse(measure.read_table(folder / "blocker_wave.txt", blocker_post.COLUMNS))


# KNOWN DROPS

@pytest.mark.parametrize("drops, worst", [
    (((0.0, 0.0), (0.4, 0.2), (1.6, 0.8)), (0.4, 1.6)),
    (((0.0, 0.0), (0.2, 0.4), (0.8, 1.6)), (0.4, 1.6)),
])
def test_worse_channel_drop(tmp_path, drops, worst):
    figures = blocker_analyse(tmp_path, drops=drops, tau=20e-9, offset_tau=20e-9)
    assert figures["gain_drop_db"] == pytest.approx(worst[0], abs=0.01)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(worst[1], abs=0.01)
    assert figures["gain_drop_i_db"] == pytest.approx(drops[1][0], abs=0.01)
    assert figures["gain_drop_q_db"] == pytest.approx(drops[1][1], abs=0.01)
    assert figures["gain_drop_5dbm_i_db"] == pytest.approx(drops[2][0], abs=0.01)
    assert figures["gain_drop_5dbm_q_db"] == pytest.approx(drops[2][1], abs=0.01)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.02)


def test_half_amplitude_reads_6_db(tmp_path):
    figures = blocker_analyse(tmp_path, drops=((0.0, 0.0), (6.02, 0.0), (0.0, 6.02)), tau=20e-9, offset_tau=20e-9)
    assert figures["gain_drop_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["gain_drop_q_db"] == pytest.approx(0.0, abs=0.01)


def test_gain_settling_costs_little(tmp_path):
    # The gains settle with the 1 MHz mode's time constant after wake-up and after each blocker step.
    figures = blocker_analyse(tmp_path, tau=160e-9, offset_tau=20e-9)
    assert figures["gain_drop_db"] == pytest.approx(0.4, rel=0.1)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(1.6, rel=0.05)


def test_deck_windows(tmp_path):
    # The deck's first window from 1.1 us and 0.3 us gaps. A single pole started from zero at lo_en is slower
    # than the receiver, whose weaker channel reads within 0.02 dB of the 1.2 us window at tt, so this reads
    # the gain 0.06 dB low and the -10 dBm drop 0.07 dB low.
    figures = blocker_analyse(tmp_path, tau=160e-9, offset_tau=20e-9, t_read=1.1e-6, gap=0.3e-6)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.1)
    assert figures["gain_drop_db"] == pytest.approx(0.4, rel=0.2)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(1.6, rel=0.1)


def test_long_window_at_low_if(tmp_path):
    figures = blocker_analyse(tmp_path, f_if=250e3, t_read=2e-6, read=4e-6, gap=1e-6, tau=160e-9, offset_tau=100e-9)
    assert figures["gain_drop_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(1.6, abs=0.01)


# OFFSETS ARE NOT SIGNAL

@pytest.mark.parametrize("offsets, offset_tau", [
    (((0.0, 0.0), (-0.006, 0.002), (-0.011, 0.006)), 20e-9),
    (((0.0, 0.0), (-0.006, 0.002), (-0.011, 0.006)), 100e-9),
    (((0.0, 0.0), (-0.006, 0.002), (-0.011, 0.006)), 400e-9),
    (((0.0, 0.0), (-0.006, 0.002), (-0.011, 0.006)), 2e-6),
    (((0.0, 0.0), (0.025, -0.015), (0.06, -0.04)), 100e-9),
])
def test_offset_step_is_no_drop(tmp_path, offsets, offset_tau):
    # The first offsets are those of the tt run, the last are several times the tone
    figures = blocker_analyse(tmp_path, drops=NO_DROP, offsets=offsets, tau=20e-9, offset_tau=offset_tau)
    for name in ("gain_drop_i_db", "gain_drop_q_db", "gain_drop_5dbm_i_db", "gain_drop_5dbm_q_db"):
        assert abs(figures[name]) < 0.1


def test_offset_shift_is_reported(tmp_path):
    figures = blocker_analyse(tmp_path, drops=NO_DROP, tau=20e-9, offset_tau=20e-9)
    assert figures["offset_shift_mv"] == pytest.approx(25.0, abs=0.1)
    assert figures["offset_shift_5dbm_mv"] == pytest.approx(60.0, abs=0.1)


def test_ripple_is_no_signal(tmp_path):
    figures = blocker_analyse(tmp_path, drops=NO_DROP, tau=20e-9, offsets=NO_DROP, blocker_ripple=1.0)
    assert abs(figures["gain_drop_db"]) < 0.01
    assert abs(figures["gain_drop_5dbm_db"]) < 0.01


def test_unsettled_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="departs from tone plus offset"):
        blocker_analyse(tmp_path, drops=NO_DROP, tau=20e-9, offset_tau=20e-9, gap=0.01e-6)


def test_large_unsettled_offset_is_caught(tmp_path):
    # Offset steps of 0.3 and 0.6 V that are still settling in the read windows
    offsets = ((0.0, 0.0), (0.3, -0.3), (0.6, -0.6))
    with pytest.raises(MeasureError, match="departs from tone plus offset"):
        blocker_analyse(tmp_path, drops=NO_DROP, offsets=offsets, tau=20e-9, offset_tau=300e-9, gap=0.01e-6)


# RECORDED LEVELS

def recorded_levels(folder, levels_dbm, window_levels_dbm=None, keys=("level_a", "level_b")):
    waves = synthetic.blocker_waves(tau=20e-9, offset_tau=20e-9)
    emfs = [blocker_post.available_emf(level) for level in window_levels_dbm or levels_dbm]
    waves["blocker"] = np.select([waves["blocker"] == 0.2, waves["blocker"] == 0.3557], emfs, waves["blocker"])
    for key, level in zip(keys, levels_dbm):
        waves[key] = np.full_like(waves["time"], level)
    synthetic.write(folder / "blocker_wave.txt", waves, blocker_post.COLUMNS | blocker_post.LEVEL_COLUMNS)
    return blocker_post.main(folder)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().split("\n"))}


@pytest.mark.parametrize("levels", [(-20, -15), (0, 3), (-10, -5)])
def test_recorded_levels_find_their_windows(tmp_path, capsys, levels):
    assert recorded_levels(tmp_path, levels) == 0
    figures = printed(capsys.readouterr().out)
    assert (figures["level_a_dbm"], figures["level_b_dbm"]) == levels
    assert figures["gain_drop_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["gain_drop_5dbm_db"] == pytest.approx(1.6, abs=0.01)


def test_default_levels_print_no_level(tmp_path, capsys):
    synthetic.write(tmp_path / "blocker_wave.txt", synthetic.blocker_waves(tau=20e-9), blocker_post.COLUMNS)
    assert blocker_post.main(tmp_path) == 0
    assert "level_a_dbm" not in printed(capsys.readouterr().out)


def test_levels_that_miss_the_windows_fail(tmp_path, capsys):
    assert recorded_levels(tmp_path, (-20, -15), window_levels_dbm=(-10, -5)) == 1
    assert "0 read windows with a blocker of 0.06325 V EMF" in capsys.readouterr().out


def test_one_recorded_level_fails(tmp_path, capsys):
    assert recorded_levels(tmp_path, (-20,), window_levels_dbm=(-20, -15)) == 1
    assert "no column v(level_b)" in capsys.readouterr().out


def test_changing_level_fails(tmp_path):
    waves = synthetic.blocker_waves(tau=20e-9)
    waves["level_a"] = np.where(waves["time"] > 3e-6, -5.0, -10.0)
    waves["level_b"] = np.full_like(waves["time"], -5.0)
    with pytest.raises(MeasureError, match="holds more than one level"):
        blocker_post.analyse(waves)


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert blocker_post.main(tmp_path) == 1
    assert "no such waveform file" in capsys.readouterr().out


@pytest.mark.parametrize("column", ["fif", "read", "blocker", "qout"])
def test_missing_column_fails(tmp_path, capsys, column):
    waves = synthetic.blocker_waves()
    del waves[column]
    synthetic.write(tmp_path / "blocker_wave.txt", waves, blocker_post.COLUMNS)
    assert blocker_post.main(tmp_path) == 1
    assert f"no column {blocker_post.COLUMNS[column]}" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    synthetic.write(tmp_path / "blocker_wave.txt", synthetic.blocker_waves(), blocker_post.COLUMNS)
    lines = (tmp_path / "blocker_wave.txt").read_text().split("\n")
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "blocker_wave.txt").write_text("\n".join(lines))
    assert blocker_post.main(tmp_path) == 1
    assert "unreadable data" in capsys.readouterr().out


def garbled(change):
    waves = synthetic.blocker_waves(tau=20e-9)
    change(waves)
    return waves


@pytest.mark.parametrize("change, message", [
    (lambda waves: waves["read"].__setitem__(waves["time"] > 4.5e-6, 0.0), "not a whole number"),
    (lambda waves: waves["read"].__setitem__(waves["time"] < 2.4e-6, 0.0), "0 read windows with no blocker"),
    (lambda waves: waves["read"].__setitem__(slice(None), 2 * waves["read"]), "range 0 to 1"),
    (lambda waves: waves["read"].__setitem__(slice(None), 1 - waves["read"]), "already high"),
    (lambda waves: waves["read"].__setitem__(slice(None), 0 * waves["read"]), "never high"),
    (lambda waves: waves["blocker"].__setitem__(waves["time"] > 3.8e-6, 0.3), "0 read windows with a blocker of 0.3557"),
    (lambda waves: waves["blocker"].__setitem__(waves["time"] > 1.8e-6, 0.1), "changes inside read window 1"),
    (lambda waves: waves["fif"].__setitem__(waves["time"] > 3.0e-6, 2e6), "not one positive frequency"),
    (lambda waves: waves["fif"].__setitem__(slice(None), -waves["fif"]), "not one positive frequency"),
    (lambda waves: waves["amp"].__setitem__(slice(None), 0.0), "EMF"),
    (lambda waves: waves["qout"].__setitem__(slice(None), 0.0 * waves["qout"] + 0.01), "no wanted tone"),
])
def test_garbled_input_fails(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        blocker_analyse(tmp_path, waves=garbled(change))


def test_two_windows_at_one_level_fail(tmp_path):
    waves = synthetic.blocker_waves(tau=20e-9)
    waves["blocker"] = np.where(waves["blocker"] > 0.3, 0.2, waves["blocker"])
    with pytest.raises(MeasureError, match="2 read windows with a blocker of 0.2"):
        blocker_analyse(tmp_path, waves=waves)


def test_tone_fit_of_known_tone():
    time = np.linspace(0, 2e-6, 20001)
    values = 0.02 * np.cos(2 * math.pi * 1e6 * time + 0.5) + 0.1 + 0.03 * time / 1e-6
    amplitude, slow, misfit = measure.tone_fit(time, values, 1e6, 0.5e-6, 1, 1)
    assert abs(amplitude) == pytest.approx(0.02, rel=1e-4)
    assert math.remainder(np.angle(amplitude) - 0.5 - math.pi, 2 * math.pi) == pytest.approx(0, abs=1e-3)
    assert slow[0] == pytest.approx(0.1 + 0.03, rel=1e-4)
    assert misfit < 1e-5
