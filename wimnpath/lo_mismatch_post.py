"""Command of the lo_mismatch bench: the divider settles its duty loop alone, then drives the drawn core, and
the I/Q timing at the switch gates gives the image rejection that it implies."""

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from wimnpath import measure
from wimnpath.bench import BenchError, copy_signoff_files, print_values, run_folder, run_ngspice
from wimnpath.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SETTLE_DECK = ROOT / "benches" / "lo_mismatch_settle.sp"
GATE_DECK = ROOT / "benches" / "lo_mismatch.sp"
DIVIDER = ROOT / "cells" / "wimn_lodiv.spice"

F_LO = 433e6
PERIOD = 1 / F_LO
PHASES = (0, 90, 180, 270)
COLUMNS = {f"gate{phase}": f"v(xcore.gate{phase})" for phase in PHASES} | {
    "i": "v(i)", "q": "v(q)", "ib": "v(ib)", "qb": "v(qb)", "clk_in": "v(xlodiv.clk_in)",
    "lo_en": "v(lo_en)", "von": "v(von)", "vdd": "v(vdd)"}
SETTLE_COLUMNS = {"clk_in": "v(xlodiv.clk_in)", "lo_en": "v(lo_en)", "vdd": "v(vdd)"}
PORTS = {"clk_lo", "lo_en", "clk_en", "vdd", "vss"}   # driven by the decks' sources
READ_START = 0.5e-9     # the core's first edges have passed
READ_PERIODS = 1        # whole LO periods read
GRID = 1e-12            # resampling step of the conduction waveforms
SETTLED_WINDOW = 10e-9  # end of the first part, where the settled clk_in duty is read
DUTY_STEP_LIMIT = 0.1   # percent; larger, the second part did not take over the divider's state


# EDGES AND PULSES

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])


def pulses(time, values, level, start, stop, name):
    """(rise, fall) of each pulse above level that starts inside the window; exactly one per LO period."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"{name} rises at {rise * 1e9:.3f} ns and never falls")
        found.append((float(rise), float(later[0])))
    periods = round((stop - start) / PERIOD)
    if len(found) != periods:
        raise MeasureError(f"{name} holds {len(found)} pulses above {level:.3g} V in {periods} LO periods, "
                           "where it must hold one per period")
    return found


def fundamental(time, values, level, start, stop):
    """Complex amplitude at the LO frequency of the gate's overdrive above level, over whole periods."""
    grid = np.linspace(start, stop, round((stop - start) / GRID), endpoint=False)
    overdrive = np.maximum(np.interp(grid, time, values) - level, 0.0)
    return 2 * np.mean(overdrive * np.exp(-2j * math.pi * F_LO * grid))


def image_rejection_db(gain_ratio, phase_error):
    """Image rejection of a quadrature pair whose Q path has gain_ratio times the I gain and phase_error radians
    off quadrature."""
    cross = 2 * gain_ratio * math.cos(phase_error)
    image = 1 - cross + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10((1 + cross + gain_ratio ** 2) / image)


def spacing_error(time, data, level, start, stop):
    """Departure of the I-to-Q edge spacing at the divider outputs from a quarter LO period, in seconds: the
    larger of the i-to-q and ib-to-qb spacings in magnitude, each averaged over the window."""
    worst = 0.0
    for first, second in (("i", "q"), ("ib", "qb")):
        lead = crossings(time, data[first], level, True)
        lag = crossings(time, data[second], level, True)
        lead = lead[(lead >= start) & (lead < stop)]
        spacings = [float(lag[lag > edge][0] - edge) for edge in lead if np.any(lag > edge)]
        if len(spacings) < READ_PERIODS:
            raise MeasureError(f"{second} follows {first} on {len(spacings)} edges in the window")
        error = float(np.mean(spacings)) - PERIOD / 4
        if abs(error) > abs(worst):
            worst = error
    return worst


def duty_cycle(time, values, level, start, stop, name="clk_in"):
    """Mean high time over mean period of the whole cycles that start inside the window, in percent."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    rises = rises[(rises >= start) & (rises <= stop)]
    highs = [float(falls[falls > rise][0] - rise) for rise in rises[:-1] if np.any(falls > rise)]
    if len(highs) < 2:
        raise MeasureError(f"{name} does not toggle in the window")
    return 100 * float(np.mean(highs)) / float(np.mean(np.diff(rises)))


# FIGURES

def analyse(data):
    """Figures of the second part: I/Q timing at the switch gates and at the divider outputs."""
    time = data["time"]
    vdd = float(np.median(data["vdd"]))
    von = float(np.median(data["von"]))
    if not 0 < von < vdd:
        raise MeasureError(f"the switch's conduction level {von:.3g} V is not between 0 and vdd")
    if np.any(data["lo_en"] < vdd / 2):
        raise MeasureError("lo_en is not high throughout the second part")
    start = READ_START
    stop = start + READ_PERIODS * PERIOD
    if stop > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the read window ends at {stop * 1e9:.2f} ns")

    # PULSE WIDTHS AT HALF SUPPLY
    widths = {}
    for phase in PHASES:
        found = pulses(time, data[f"gate{phase}"], vdd / 2, start, stop, f"gate{phase}")
        widths[phase] = float(np.mean([fall - rise for rise, fall in found]))

    # FUNDAMENTALS OF THE CONDUCTION
    # Each switch conducts in proportion to its gate's overdrive above von. The I channel takes the 0 and
    # 180 degree switches in opposite sign, the Q channel the 90 and 270 degree ones, and Q lags I by 90 degrees.
    conduction = {phase: fundamental(time, data[f"gate{phase}"], von, start, stop) for phase in PHASES}
    i_channel = conduction[0] - conduction[180]
    q_channel = conduction[90] - conduction[270]
    if abs(i_channel) == 0 or abs(q_channel) == 0:
        raise MeasureError("a channel's switches give no conduction at the LO frequency")
    ratio = q_channel / i_channel * 1j
    phase_error = -float(np.angle(ratio))
    gain_ratio = float(abs(ratio))

    return {
        "phase_error_deg": math.degrees(phase_error),
        "phase_error_ps": phase_error / (2 * math.pi * F_LO) * 1e12,
        "width_error_ps": ((widths[0] + widths[180]) - (widths[90] + widths[270])) / 2 * 1e12,
        "gain_error_pct": (gain_ratio - 1) * 100,
        "image_rejection_db": image_rejection_db(gain_ratio, phase_error),
        "spacing_error_ps": spacing_error(time, data, vdd / 2, start, stop) * 1e12,
        "clk_in_duty_pct": duty_cycle(time, data["clk_in"], vdd / 2, time[0], time[-1]),
    }


def settled_duty(settle):
    """clk_in duty in percent at the end of the first part, where the loop has settled with the flip-flops
    running."""
    time = settle["time"]
    vdd = float(np.median(settle["vdd"]))
    start = time[-1] - SETTLED_WINDOW
    if measure.logic_rise(time, settle["lo_en"], vdd, "lo_en") > start:
        raise MeasureError("lo_en rises inside the window where the settled duty is read")
    return duty_cycle(time, settle["clk_in"], vdd / 2, start, time[-1])


def divider_nodes(netlist):
    """Every node of wimn_lodiv, as the decks name it under xlodiv, except the ports that sources drive."""
    cells = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I):
        cells[name.lower()] = (ports.lower().split(), [line.split("$")[0].lower().split() for line in body.splitlines()])

    def walk(cell, prefix, outside):
        ports, lines = cells[cell]
        nodes = []
        for words in lines:
            if not words or words[0].startswith(("*", ".")):
                continue
            if words[0].startswith("c"):
                pins = words[1:3]
            else:
                end = next(index for index, word in enumerate(words) if index > 0 and ("=" in word or word in cells or word.startswith("sky130_")))
                pins = words[1:end]
                if words[end] in cells:
                    inner = dict(zip(cells[words[end]][0], [outside.get(pin, prefix + pin) for pin in pins]))
                    nodes += walk(words[end], f"{prefix}{words[0]}.", inner)
            nodes += [outside.get(pin, prefix + pin) for pin in pins]
        return nodes

    top = "wimn_lodiv"
    if top not in cells:
        raise BenchError(f"no .subckt {top} in the divider's netlist")
    outside = {port: port for port in cells[top][0]}
    found = dict.fromkeys(node for node in walk(top, "xlodiv.", outside) if node not in PORTS)
    return list(found)


def read_state(log, nodes):
    """Final value of each node of the divider, from the 'state NODE = VALUE' lines of the first part."""
    state = {}
    for node, value in re.findall(r"^state (\S+) = (\S+)\s*$", log, re.M):
        try:
            state[node] = float(value)
        except ValueError:
            raise MeasureError(f"the first part printed '{value}' for {node}") from None
    missing = [node for node in nodes if node not in state]
    if missing:
        raise MeasureError(f"the first part gave no final value of {', '.join(missing)}")
    if not all(math.isfinite(value) for value in state.values()):
        raise MeasureError("the first part's final values hold nan or inf")
    return state


def combine(gate_figures, settled, state):
    """Figures of one sample. The duty that clk_in had at the end of the first part must carry over into the
    second, or the loop's state did not."""
    step = gate_figures["clk_in_duty_pct"] - settled
    if abs(step) > DUTY_STEP_LIMIT:
        raise MeasureError(f"clk_in duty went from {settled:.3f} % in the first part to "
                           f"{gate_figures['clk_in_duty_pct']:.3f} % in the second")
    return gate_figures | {"clk_in_duty_pct": settled, "duty_step_pct": step, "ctl_v": state["xlodiv.ctl"]}


# RUNS

def run_deck(folder, deck, name, nodes=None):
    """Run a deck in the run folder and return its log; a failed run raises BenchError. The deck's line
    'foreach node STATE_NODES' gets the list of nodes."""
    text = deck.read_text()
    if nodes is not None:
        text, count = re.subn(r"^foreach node STATE_NODES$", "foreach node " + " ".join(nodes), text, flags=re.M)
        if count != 1:
            raise BenchError(f"{deck.name} must hold the line 'foreach node STATE_NODES' once")
    return run_ngspice(folder, name, text, deck.name)


def simulate(folder):
    copy_signoff_files(folder)
    shutil.copyfile(DIVIDER, folder / "wimn_lodiv.spice")

    nodes = divider_nodes(DIVIDER.read_text())
    log = run_deck(folder, SETTLE_DECK, "lo_settle", nodes)
    state = read_state(log, nodes)
    lines = "".join(f".ic v({node})={value:.9g}\n" for node, value in state.items())
    (folder / "lo_mismatch_state.spice").write_text(lines)
    run_deck(folder, GATE_DECK, "lo_mismatch")
    return state


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = run_folder(arguments)
    if folder is None:
        print(f"lo_mismatch bench: run folder {arguments[0] if arguments else '$SIGNOFF_DIR'} does not exist",
              file=sys.stderr)
        return 1
    try:
        state = simulate(folder)
        settled = settled_duty(measure.read_table(folder / "lo_settle_wave.txt", SETTLE_COLUMNS))
        figures = combine(analyse(measure.read_table(folder / "lo_mismatch_wave.txt", COLUMNS)), settled, state)
        wrong = [name for name, value in figures.items() if not math.isfinite(value)]
        if wrong:
            raise MeasureError(f"{', '.join(wrong)} is not finite")
    except (BenchError, MeasureError) as error:
        print(f"lo_mismatch bench: {error}", file=sys.stderr)
        return 1
    print_values(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
