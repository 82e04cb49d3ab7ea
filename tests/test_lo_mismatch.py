import math

import numpy as np
import pytest

from tests import synthetic
from wimnpath import lo_mismatch_post, measure
from wimnpath.measure import MeasureError

PERIOD = 1 / 433e6
VDD = 1.8
VON = 1.3
EDGE = 60e-12           # 0 to vdd
STEP = 1e-12
STOP = 4e-9


def trapezoid(time, starts, stops, edge=EDGE):
    """0 to VDD pulses whose ramps begin at each start and each stop."""
    values = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        rising = np.clip((time - start) / edge, 0, 1)
        falling = np.clip((time - stop) / edge, 0, 1)
        values += VDD * (rising - falling)
    return values


def lo_waves(q_delay=0.0, i_wider=0.0, q_wider=0.0, q_spacing=0.0, qb_spacing=0.0, clk_duty=0.5, lo_en_low=False,
             stop=STOP):
    """Columns of lo_mismatch_wave.txt for ideal quadrature gates with the given errors, in seconds.

    q_delay moves the 90 and 270 degree pulses later; i_wider and q_wider widen a channel's pulses at both
    ends by half each; q_spacing and qb_spacing move the rising edges of q and qb at the divider outputs.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    cycles = np.arange(-1, round(stop / PERIOD) + 2) * PERIOD
    columns = {"time": time}
    for phase in (0, 90, 180, 270):
        delay = q_delay if phase in (90, 270) else 0.0
        wider = q_wider if phase in (90, 270) else i_wider
        starts = cycles + phase / 360 * PERIOD + delay - wider / 2 - EDGE / 2
        columns[f"gate{phase}"] = trapezoid(time, starts, starts + PERIOD / 4 + wider)
    for name, offset, shift in (("i", 0.0, 0.0), ("q", 0.25, q_spacing), ("ib", 0.5, 0.0), ("qb", 0.75, qb_spacing)):
        starts = cycles + offset * PERIOD + shift - EDGE / 2
        columns[name] = trapezoid(time, starts, cycles + (offset + 0.5) * PERIOD - EDGE / 2)
    columns["clk_in"] = clock(time, clk_duty)
    columns["lo_en"] = np.where(lo_en_low & (time > stop / 2), 0.0, VDD)
    columns["von"] = np.full_like(time, VON)
    columns["vdd"] = np.full_like(time, VDD)
    return columns


def clock(time, duty):
    """clk_in at twice the LO frequency with the given duty cycle."""
    starts = np.arange(-1, round(2 * time[-1] / PERIOD) + 2) * PERIOD / 2 - EDGE / 2
    return trapezoid(time, starts, starts + duty * PERIOD / 2)


def analyse(folder, waves):
    synthetic.write(folder / "lo_mismatch_wave.txt", waves, lo_mismatch_post.COLUMNS)
    return lo_mismatch_post.analyse(measure.read_table(folder / "lo_mismatch_wave.txt", lo_mismatch_post.COLUMNS))


def expected_gain_ratio(i_wider, q_wider):
    """Q over I fundamental of the overdrive, whose ramps span EDGE * (1 - VON / VDD) above VON: the ratio of
    sines of the widths halfway up the overdrive."""
    middle = EDGE * VON / VDD
    i_width = PERIOD / 4 + i_wider - middle
    q_width = PERIOD / 4 + q_wider - middle
    return math.sin(math.pi * q_width / PERIOD) / math.sin(math.pi * i_width / PERIOD)


# KNOWN ANSWERS

def test_quadrature_gates_read_no_error(tmp_path):
    figures = analyse(tmp_path, lo_waves())
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["width_error_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["image_rejection_db"] > 70
    assert figures["clk_in_duty_pct"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("delay", [1 / 360 * PERIOD, -1 / 360 * PERIOD])
def test_one_degree_of_q_delay(tmp_path, delay):
    # Q late by one degree of the 433 MHz period (6.415 ps) reads +1 degree, and early reads -1; either way the
    # image sits at cot(0.5 degree), 41.18 dB, below the wanted signal.
    figures = analyse(tmp_path, lo_waves(q_delay=delay))
    sign = math.copysign(1, delay)
    assert figures["phase_error_deg"] == pytest.approx(sign * 1.0, abs=0.005)
    assert figures["phase_error_ps"] == pytest.approx(delay * 1e12, abs=0.03)
    assert figures["width_error_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=0.05)


@pytest.mark.parametrize("i_wider, q_wider", [(10e-12, 0.0), (0.0, 10e-12)])
def test_wider_pulses_read_as_gain_error(tmp_path, i_wider, q_wider):
    figures = analyse(tmp_path, lo_waves(i_wider=i_wider, q_wider=q_wider))
    ratio = expected_gain_ratio(i_wider, q_wider)
    assert figures["width_error_ps"] == pytest.approx((i_wider - q_wider) * 1e12, abs=0.02)
    assert figures["gain_error_pct"] == pytest.approx((ratio - 1) * 100, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.002)
    assert figures["image_rejection_db"] == pytest.approx(20 * math.log10((1 + ratio) / abs(1 - ratio)), abs=0.05)


def test_clk_in_duty(tmp_path):
    figures = analyse(tmp_path, lo_waves(clk_duty=0.51))
    assert figures["clk_in_duty_pct"] == pytest.approx(51.0, abs=0.01)


# WORST SPACING, BOTH ORDERS

@pytest.mark.parametrize("q_spacing, qb_spacing, worst", [(3e-12, -8e-12, -8.0), (8e-12, -3e-12, 8.0)])
def test_larger_spacing_error_is_taken(tmp_path, q_spacing, qb_spacing, worst):
    figures = analyse(tmp_path, lo_waves(q_spacing=q_spacing, qb_spacing=qb_spacing))
    assert figures["spacing_error_ps"] == pytest.approx(worst, abs=0.02)


# INPUTS THAT MUST FAIL

def test_missing_column_fails(tmp_path):
    columns = {name: column for name, column in lo_mismatch_post.COLUMNS.items() if name != "von"}
    synthetic.write(tmp_path / "lo_mismatch_wave.txt", lo_waves(), columns)
    with pytest.raises(MeasureError, match="no column"):
        measure.read_table(tmp_path / "lo_mismatch_wave.txt", lo_mismatch_post.COLUMNS)


def test_garbled_file_fails(tmp_path):
    synthetic.write(tmp_path / "lo_mismatch_wave.txt", lo_waves(), lo_mismatch_post.COLUMNS)
    lines = (tmp_path / "lo_mismatch_wave.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "lo_mismatch_wave.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_table(tmp_path / "lo_mismatch_wave.txt", lo_mismatch_post.COLUMNS)


def test_bench_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lo_mismatch_post.main([str(tmp_path)]) == 1


def test_lo_en_that_falls_fails(tmp_path):
    with pytest.raises(MeasureError, match="lo_en is not high"):
        analyse(tmp_path, lo_waves(lo_en_low=True))


def test_stuck_gate_fails(tmp_path):
    waves = lo_waves()
    waves["gate180"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="gate180 holds 0 pulses"):
        analyse(tmp_path, waves)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the read window ends"):
        analyse(tmp_path, lo_waves(stop=lo_mismatch_post.READ_START + 0.9 * PERIOD))


# FIRST PART AND HAND-OVER

def settle_waves(lo_en_at):
    time = np.arange(0, 40e-9, STEP)
    clk_in = np.where(time < 25e-9, clock(time, 0.45), clock(time, 0.507))
    return {"time": time, "clk_in": clk_in, "lo_en": np.where(time >= lo_en_at, VDD, 0.0), "vdd": np.full_like(time, VDD)}


def test_settled_duty_is_read_at_the_end():
    assert lo_mismatch_post.settled_duty(settle_waves(4e-9)) == pytest.approx(50.7, abs=0.01)


def test_lo_en_late_in_the_first_part_fails():
    with pytest.raises(MeasureError, match="lo_en rises inside the window"):
        lo_mismatch_post.settled_duty(settle_waves(35e-9))


@pytest.mark.parametrize("settled", [50.0 - 0.2, 50.0 + 0.2])
def test_duty_step_between_parts_fails(settled):
    figures = {"clk_in_duty_pct": 50.0, "image_rejection_db": 40.0}
    with pytest.raises(MeasureError, match="clk_in duty went from"):
        lo_mismatch_post.combine(figures, settled, {"xlodiv.ctl": 1.0})


def test_hand_over_keeps_the_settled_duty():
    figures = lo_mismatch_post.combine({"clk_in_duty_pct": 50.05, "image_rejection_db": 40.0}, 50.02,
                                       {"xlodiv.ctl": 1.07})
    assert figures["clk_in_duty_pct"] == 50.02
    assert figures["duty_step_pct"] == pytest.approx(0.03)
    assert figures["ctl_v"] == 1.07


def test_divider_nodes_reach_into_the_flops():
    nodes = lo_mismatch_post.divider_nodes(lo_mismatch_post.DIVIDER.read_text())
    assert {"xlodiv.ctl", "xlodiv.in1_gate", "xlodiv.xflop_i.y", "xlodiv.xflop_q.state_pass", "i", "qb"} <= set(nodes)
    assert not {"vdd", "vss", "clk_lo", "lo_en", "clk_en", "xlodiv.vdd", "xlodiv.xflop_i.clk"} & set(nodes)
    assert len(nodes) == len(set(nodes))


def test_state_with_a_missing_node_fails():
    log = "state xlodiv.ctl = 1.07\nstate i = 1.8\n"
    assert lo_mismatch_post.read_state(log, ["xlodiv.ctl", "i"]) == {"xlodiv.ctl": 1.07, "i": 1.8}
    with pytest.raises(MeasureError, match="no final value of qb"):
        lo_mismatch_post.read_state(log, ["xlodiv.ctl", "i", "qb"])


def test_garbled_state_fails():
    with pytest.raises(MeasureError, match="printed"):
        lo_mismatch_post.read_state("state xlodiv.ctl = 1.0x7\n", ["xlodiv.ctl"])
