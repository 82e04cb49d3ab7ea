# wimnpath

wimnpath is a SKY130 mixer-first receiver front end for a duty-cycled 433 MHz sensor-node radio. A 50 ohm
antenna drives a 4-phase passive N-path mixer through an on-chip DC block, and two fully differential
TIAs give I and Q baseband with -3 dB bandwidths of 250 kHz or 1 MHz. There is no shunt capacitor at the
TIA inputs: the blocker swing is set by the switch size, the TIA feedback network and the OTA's loop gain
(Wu, Low Noise RF CMOS Circuits and Systems for Wireless Communications, Section 2.6.1), so the front end
tolerates out-of-band blockers without a SAW filter. A small SystemVerilog sequencer orders wake-up from
a 16 MHz reference clock. The mixer core is drawn in Magic and every receiver bench simulates its
extraction.

```
            +-------------- wimn_core (drawn) -------+
 rf_in --||-+--[sw 0]---- bb0   --+                 |   +-- wimn_tia (I) --+
        Cdc |  [sw 90]--- bb90  --|-----------------+---| Rf||Cf, CL       |-- out_ip/out_in
            |  [sw 180]-- bb180 --+                 |   +------------------+
            |  [sw 270]-- bb270 ---------------------+---+ wimn_tia (Q) +---- out_qp/out_qn
            |  NAND3 + taper x4 <--- i, q, lo_en    |
            +---------------------------------------+
 clk_lo --> wimn_lodiv (AC-coupled input stages, gated splitter, TSPC /2, clear) --> i, ib, q, qb
 iref ----> wimn_bias (diode, mirrors, vcm, power-down) --> TIA bias, vcm
 clk_ref, rst_n, wake, bw_sel --> wimn_seq (RTL) --> bias_en, tia_en (also the divider's clk_en), lo_en, ready
 bw_sel ---------------------------------------> both TIAs (Cf bank, Miller bank)
```

## Results

Every receiver figure below comes from the extracted mixer core (`wimn_core`, C-only extraction by
Magic) with the divider, TIAs and bias block as schematics with estimated wire loads, made by the
`signoff run signoff/wimnpath.toml` that `.ci/run` ran on a clean clone of commit 6f5d786. The gate
crossing comes from `signoff run signoff/wimnpath_core.toml` in the same run. Corners are tt (1.80 V,
27 C), ss_cold (1.62 V, -40 C, low R and C), ss_hot (1.62 V, 85 C, low R and C) and ff_hot (1.98 V,
85 C, high R and C). Every `rx` run drives `clk_lo` with 340 ps edges at 49.5 % duty. Rows not met are
listed in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain, weaker of I and Q | at least 24 dB | 29.6 dB (1 MHz), 30.0 dB (250 kHz) | 26.5 dB, ss_cold, 1 MHz | met |
| S11 at 433 MHz | at most -8 dB | -10.5 dB (1 MHz), -11.3 dB (250 kHz) | -8.9 dB, ss_hot, 1 MHz | met |
| Bandwidth, 1 MHz mode | 700 to 1300 kHz | 944 kHz | 706.8 kHz, ff_hot, and 1288 kHz, ss_cold | met |
| Bandwidth, 250 kHz mode | 175 to 325 kHz | 234.9 kHz | 178.3 kHz, ff_hot, and 316.9 kHz, ss_cold | met |
| Wake-up to within 1 dB, 1 MHz mode | at most 2 us | 0.75 us | 0.97 us, ff_hot | met |
| Phase margin, differential | at least 55 deg | 80.5 deg | 72.2 deg, ss, 1 MHz, 85 C | met |
| Phase margin, common mode | at least 55 deg | 64.9 deg | 61.5 deg, ss, 1 MHz, -40 C | met |
| Power while receiving | at most 8 mW | 5.64 mW (both modes) | tt only | met |
| Sleep current, tt, 1.98 V, 85 C | at most 2 uA | 0.463 uA (iref 0.000) | tt only | met |
| Image rejection, 1 MHz mode (`function_typical`, `function`) | at least 30 dB | 44.0 dB | 33.4 dB, ss_cold | met |
| Image rejection under mismatch, 5 samples | at least 25 dB | 35.4 dB (worst sample; 35.4 to 70.8 dB) | tt only | met |
| Gain drop, -10 dBm blocker 20 MHz away, worse channel | at most 1 dB | 0.44 dB (I; Q 0.33 dB), wanted tone at -40 dBm, 1 MHz IF | tt only | met |
| Gain drop, -5 dBm blocker (stretch) | at most 1 dB | 0.92 dB (Q; I 0.61 dB) | tt only | stretch, met |
| Highest crossing of adjacent switch gates (`wimnpath_core`) | at most 1.0 V | 0.911 V | 0.961 V, ss_cold | met |
| Model agreement, noise figure (stretch) | within 1 dB, at most 7 dB | not built | | pending |
| Sequencer testbench, reset, routing, slack | 0 | not built | | pending |

The `rx` bench also prints the gain error at the rising edge of `ready` in the 1 MHz mode: -0.08 dB at
tt and -0.49 dB at ff_hot. The map of the four fitted RF phases leaves a residual of at most 0.64 % of
the wanted amplitude. The drawn core is DRC clean in the kit's KLayout deck and in Magic, and LVS
matches. Its planted fault (`tests/faults/lo_label_order.patch`, the LO labels of the layout script
in the wrong order) was caught by LVS, and the receiver's (`tests/faults/miller_cap_unit.patch`,
Miller capacitors drawn with the wrong unit) by the differential phase-margin row, in the same run,
which ended SIGNOFF OPEN for the receiver and SIGNOFF PASS for the core. The CI run took 160.9
CPU-minutes and 30.4 minutes on eight cores, which two runs outside CI shared with it.

The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, the
bandwidth attempts, the run time of each bench and the crossed-corner runs of `make crossed`. The
design review (`doc/design_review.rst`) keeps the faults found in the plan and the runs that cover them.

![rx bench outputs at tt, 1 MHz mode](doc/rx_tt_bw_mode_1.png)

![bandwidth at each corner against its window](doc/bandwidth_corners.png)

![the drawn mixer core](doc/wimn_core_layout.png)

The plots are made by `make plots` (`python3 -m wimnpath.plots`) from the runs of `signoff run`, and the
layout picture by `make layout-plot` (`layout/plot_core.py`) from the built GDS.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, one domain |
| `rf_in` | input | 50 ohm antenna port, DC-blocked on chip |
| `clk_lo` | input | 866 MHz LO clock, AC coupled on chip: a CMOS clock or a full-swing sine, edge time (10 to 90 %) at most 340 ps, duty cycle 49.5 to 50.5 % |
| `clk_ref` | input | 16 MHz sequencer clock, CMOS levels; it must run for at least 4 cycles after `wake` falls and may stop after that |
| `rst_n` | input | asynchronous reset of the sequencer, active low |
| `wake` | input | 1 to receive, 0 to sleep, asynchronous |
| `bw_sel` | input | 0 selects 250 kHz, 1 selects 1 MHz; static while receiving |
| `iref` | input | 10 uA reference current sunk by the IP, switched on by the host with `wake` and off while `wake` is low |
| `out_ip`, `out_in`, `out_qp`, `out_qn` | output | I and Q baseband, each loaded by 1 pF |
| `ready` | output | high once the wake-up sequence has ended |

The `clk_lo` duty range follows from the image rejection limit. The I and Q switches take their edges
from opposite edges of `clk_lo`, so a duty error makes the I pulses narrower than the Q pulses (or
wider). The switch conducts only while its gate is about 0.8 V above the baseband node, which turns a
small change of pulse width into a larger gain error between I and Q. In `rx` runs of the first cut at
tt, 48.5 % gave 25.5 dB, and 49.25 % and 50.75 % gave 30.2 dB and 34.7 dB, against 30 dB.

The input stage of the divider AC couples `clk_lo` onto two inverters, each biased at its own threshold
by a replica, so each edge is taken at the middle of the input swing and slow edges add little duty
error. Every `rx` run therefore uses the slowest accepted edge, 340 ps (that of a plain sine at
866 MHz), at 49.5 % duty. `make crossed` also runs ss_cold at 49.5 and 50.5 % with that edge. The
input stages run from `tia_en`, three `clk_ref` cycles before `lo_en`, so their coupling capacitors
have settled when the first LO pulse arrives.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Yosys
with `read_slang`, Magic, Netgen, KLayout, Python 3 with the packages in `requirements.txt`, and the
sign-off command `signoff`, which is a required tool. The last line of `signoff run` decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

On a fresh machine with those tools:

```
make rx      # installs the Python packages, builds the sequencer and the core layout, runs rx at tt
make test    # the tests of the measurement code
```

`make sim BENCH=stability CORNER=ss_cold` runs one bench at one corner, `make signoff` runs every
check of both configurations, `make crossed` runs the crossed corners outside CI, and `make ci` runs
what CI runs (`.ci/run`).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE of the leaf cells and the top netlist `wimn_rx` |
| `layout/` | the Magic script that draws `wimn_core`, and the script of its picture |
| `rtl/`, `syn/`, `scripts/` | the sequencer, its Yosys script and the netlist converter |
| `benches/` | ngspice decks of the `rx`, `blocker`, `stability`, `sleep`, `tia_startup` and `core` benches, and the crossed-corner configurations |
| `wimnpath/` | the measurement code of the post-scripts, and the datasheet plots |
| `signoff/` | the sign-off configurations (`wimnpath` of kind models, `wimnpath_core` of kind analog), the locked limits and the list of open items |
| `doc/` | design notes, the design review and the datasheet plots |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/` |
