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
 clk_lo --> wimn_lodiv (self-biased input, duty loop, splitter, TSPC /2) --> i, ib, q, qb
 iref ----> wimn_bias (diode, mirrors, vcm, power-down) --> TIA bias, vcm
 clk_ref, rst_n, wake, bw_sel --> wimn_seq (RTL) --> bias_en, tia_en (also the divider's clk_en), lo_en, ready
 bw_sel ---------------------------------------> both TIAs (Cf bank, Miller bank)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, one domain |
| `rf_in` | input | 50 ohm antenna port, DC-blocked on chip |
| `clk_lo` | input | 866 MHz LO, AC coupled on chip. A sine of at least 0.2 V peak at the pin from 50 ohm, or a CMOS clock with 10 to 90 % edges of at most 340 ps and a duty cycle of 49.5 to 50.5 %. Stopped while `wake` is low |
| `clk_ref` | input | 16 MHz sequencer clock, CMOS levels. It must run for at least 4 cycles after `wake` falls and may stop after that |
| `rst_n` | input | asynchronous reset of the sequencer, active low |
| `wake` | input | 1 to receive, 0 to sleep, asynchronous |
| `bw_sel` | input | 0 selects 250 kHz, 1 selects 1 MHz, static while receiving |
| `iref` | input | 10 uA reference current sunk by the IP, switched on by the host with `wake` and off while `wake` is low |
| `out_ip`, `out_in`, `out_qp`, `out_qn` | output | I and Q baseband, each loaded by 1 pF |
| `ready` | output | high once the wake-up sequence has ended |

The `clk_lo` limits come from runs of the divider alone at the four corners (minimum swing at ss, -40 C,
1.62 V, with 0.15 V checked as margin) and from `rx`, which drives the slowest accepted edge at 49.5 %
duty. The datasheet gives the reasons and the electrical limits of every pin.

## Results

Every part of the specification is built, and every binding row is met at the four locked corners. Of
the two stretch rows, the noise figure is missed and the -5 dBm blocker gives no figure, because its
read window is no longer a clean tone. The table comes from `.ci/run` on a clean clone of commit
bd32910 with an empty HOME, which ended SIGNOFF PASS for `wimnpath` and `wimnpath_rc` and SIGNOFF
OPEN for `wimnpath_core`, whose own LO mismatch row misses on one seed of 30 (listed in
`signoff/pending`). Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, low R and C), ss_hot
(1.62 V, 85 C, low R and C) and ff_hot (1.98 V, 85 C, high R and C). Every `rx` run drives `clk_lo`
with 340 ps edges at 49.5 % duty.

The extraction column says how the drawn core was simulated: C is Magic's capacitance-only
extraction, RC its extraction with resistance as well. The divider, TIAs and bias block are schematics
with estimated wire loads, and the sequencer runs as d_cosim RTL (`rx`, `blocker`) or as the flow's
netlist of kit cells (`sleep`). With resistance the gain reads about 0.5 dB lower and S11 about
0.6 dB worse at the slow corners, so `wimnpath_rc` holds gain, S11 and image rejection there on the RC
extraction too.

| Row | Limit | tt | Worst corner | Bench, extraction | Status |
|---|---|---|---|---|---|
| Conversion gain, weaker of I and Q | at least 24 dB | 29.8 dB (1 MHz), 30.4 dB (250 kHz) | 26.7 dB, ss_cold, 1 MHz | `rx`, C | met |
| Conversion gain with resistance, 1 MHz mode | at least 24 dB | | 26.05 dB, ss_cold | `rx`, RC | met |
| S11 at 433 MHz | at most -8 dB | -10.1 dB (1 MHz), -11.2 dB (250 kHz) | -9.1 dB, ss_hot, 1 MHz | `rx`, C | met |
| S11 with resistance, 1 MHz mode | at most -8 dB | | -8.57 dB, ss_hot | `rx`, RC | met |
| Bandwidth, 1 MHz mode | 700 to 1300 kHz | 946.4 kHz | 712.6 kHz, ff_hot, and 1282.6 kHz, ss_cold | `rx`, C | met |
| Bandwidth, 250 kHz mode | 175 to 325 kHz | 232.5 kHz | 176.8 kHz, ff_hot, and 324.7 kHz, ss_cold | `rx`, C | met |
| Wake-up to within 1 dB, 1 MHz mode | at most 2 us | 0.79 us | 0.93 us, ff_hot | `rx`, C | met |
| Phase margin, differential | at least 55 deg | 80.4 deg | 72.0 deg, ss, 1 MHz, 85 C | `stability`, C | met |
| Phase margin, common mode | at least 55 deg | 64.6 deg | 60.6 deg, ss, 1 MHz, -40 C | `stability`, C | met |
| Power while receiving | at most 8 mW | 6.16 mW (both modes) | tt only | `rx`, C | met |
| Sleep current, tt, 1.98 V, 85 C | at most 2 uA | 0.593 uA | tt only | `sleep`, C | met |
| Image rejection, 1 MHz mode (`function_typical`, `function`) | at least 30 dB | 50.9 dB | 36.7 dB, ss_hot | `rx`, C | met |
| Image rejection with resistance, 1 MHz mode | at least 30 dB | | 42.6 dB, ss_hot | `rx`, RC | met |
| Image rejection under mismatch, 5 samples | at least 25 dB | 40.9 dB (worst sample; 40.9 to 58.2 dB) | tt only | `rx`, C | met |
| Gain drop, -10 dBm blocker 20 MHz away, worse channel | at most 1 dB | 0.43 dB (I; Q 0.11 dB) | tt only | `blocker`, C | met |
| Gain drop, -5 dBm blocker (stretch) | at most 1 dB | no figure (window 2.38 % from a tone, limit 2 %) | tt only | `blocker`, C | stretch, not measured |
| Model gain less transistor gain, 1 MHz mode | within 1 dB | -0.06 dB | +0.22 dB, ss_hot | `model`, C | met |
| Noise figure at 100 kHz, 1 MHz mode (stretch) | at most 7 dB | 15.3 dB | 16.5 dB, ff_hot | `model`, an estimate | stretch, missed |
| Highest crossing of adjacent switch gates (`wimnpath_core`) | at most 1.0 V | 0.807 V | 0.925 V, ff_hot | `core`, RC | met |
| Image rejection of the LO path alone, 30 seeds (project's own) | at least 35 dB | 32.1 dB (worst seed; 32.1 to 69.5 dB, mean 43.9 dB) | tt only | `lo_mismatch`, RC | open |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0 (15,848 checks), 0 | logic | `sequencer` | met |
| Sequencer routing violations, worst slack with 5 % derate | 0, at least 0 ns | 0, 0.250 ns (hold, fast) | slow and fast | `flow` | met |

Conversion gain is referred to the available voltage of the 50 ohm source, half its EMF, so it carries
the input mismatch. Referred to the voltage at `rf_in` it is lower by `20 log10 |2 Zin / (Zin + 50 ohm)|`,
about 2 dB at ss_cold and ss_hot by the `model` bench's Zin (67.2 - j39.0 and 68.9 - j39.3 ohm).

The wake-up figures hold for `wake` 7 ns before a `clk_ref` edge and an RF phase of 0 degrees. A later
`wake` adds up to one `clk_ref` period (62.5 ns), and the RF phase about 0.08 us (`rx` at tt, 0 against
45 degrees, design notes), which takes ff_hot past 1 us.

Five samples do not bound the spread of image rejection under mismatch. The LO path alone gives 32.1 dB
on one of 30 seeds, and the TIAs' gain mismatch adds to it.

Runs on the resistance extraction do not repeat exactly (`rc_runs_repeat` in `signoff/pending`). Over
five runs of one layout at ss_cold the gain read 25.97 to 26.19 dB and the image rejection 37.9 to
52.2 dB, and S11 at ss_hot read -8.48 to -8.58 dB over four. `rx` with resistance at tt and ff_hot, and
in the 250 kHz mode, ran outside CI and met every row (design notes, "Input match with resistance
extracted").

That run took 119.8 CPU-minutes (user plus system, from the `times` line) and 18.9 minutes on eight
cores, against a budget of 160 CPU-minutes and 30 minutes. The same CI on commit f1d2bf0, which
changes only documents and the open list, took 128.5 CPU-minutes and 20.0 minutes with the same
verdicts, and on commit 2438a38, which moves the command benches' shared code into `wimnpath/bench.py`, 122.8
CPU-minutes and 19.6 minutes with the same verdicts and the same model figures. On a host about 3.5 times
slower per ngspice run, where the CI of commit dd8908e (documents only) failed on time-outs, each
configuration sets `patience = 2`, which doubles every time-out; the clean-clone CI of commit e14a1c6
then passed with the same verdicts and capacitance-only figures, in 472.1 CPU-minutes and 74.5 minutes,
far over the budget (design notes, "Simulation and run time"). Each of the four planted faults was caught:
`miller_cap_unit` (TIA Miller capacitors with the wrong unit) by the differential phase margin,
`lodiv_weak_complement` (the divider's complement output pull-down at half width) by the gate crossing,
`lo_label_order` (LO labels of the drawn core in the wrong order) by LVS, and `seq_gate_without_sync`
(the second synchroniser stage left out of the clock gate's enable) by the sequencer's testbench.

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, every row with its margin,
and the curves: gain against offset, S11 against frequency and against pad capacitance, the noise
figure estimate, gain drop against blocker level, the wake-up waveform and the drawn core. The noise
figure is an estimate from the TIA's `.noise` folded by the model at every LO harmonic, since ngspice
has no periodic noise analysis.

The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, the model
and its parameter runs, the planted faults, the run time of each bench and the crossed-corner runs of
`make crossed`. The design review (`doc/design_review.rst`) keeps the faults found in the plan and in
each review of the IP, with the runs that cover them. Open items are in `signoff/pending`, which CI prints.

![rx bench outputs at tt, 1 MHz mode](doc/rx_tt_bw_mode_1.png)

![the drawn mixer core](doc/wimn_core_layout.png)

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Yosys
with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout,
Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is a
required tool. The last line of `signoff run` decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

On a fresh machine with those tools:

```
make rx      # installs the Python packages, builds the sequencer and the core layout, runs rx at tt
make test    # the tests of the measurement code and the model
```

`make sim BENCH=stability CORNER=ss_cold` runs one bench at one corner, `make signoff` runs every
check of the three configurations, and `make ci` runs what CI runs (`.ci/run`). `make flow` takes the
sequencer through the stock flow into `build/flow` in about 1.5 minutes, and `make seq` runs it too.
Outside CI, `make crossed` runs the crossed corners, `make blocker-sweep` runs the `blocker` bench at
blocker levels from -20 to +3 dBm into `doc/blocker_sweep.csv`, and `make plots` draws the datasheet's
curves from the runs of `signoff run` (`make layout-plot` draws the core).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE of the leaf cells and the top netlist `wimn_rx` |
| `layout/` | the Magic script that draws `wimn_core`, and the script of its picture |
| `rtl/`, `syn/`, `scripts/` | the sequencer, its OpenROAD flow script (`syn/flow/`) and the netlist converter |
| `benches/` | ngspice decks of the `rx`, `blocker`, `stability`, `sleep`, `tia_startup`, `core` and `lo_mismatch` benches, the model's block decks (`benches/model/`), the sequencer's testbench and reset test, and the crossed-corner configurations |
| `wimnpath/` | the LTV model (`ltv.py`, `model.py`), the commands of the `model`, `sequencer`, `flow` and `lo_mismatch` benches, the measurement code of the post-scripts, and the datasheet plots |
| `signoff/` | the sign-off configurations (`wimnpath` and `wimnpath_rc` of kind models, `wimnpath_core` of kind analog), the locked limits and the list of open items |
| `doc/` | the datasheet, design notes, the design review and the datasheet plots |
| `tests/` | tests of the measurement code, the model and the bench commands, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
