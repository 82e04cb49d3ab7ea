# wimnpath

wimnpath is a SKY130 mixer-first receiver front end for a duty-cycled 433 MHz sensor-node radio. A 50 ohm
antenna drives a 4-phase passive N-path mixer through an on-chip DC block, and two fully differential
TIAs give I and Q baseband with -3 dB bandwidths of 250 kHz or 1 MHz. There is no shunt capacitor at the
TIA inputs: the blocker swing is set by the switch size, the TIA feedback network and the OTA's loop gain
(Wu, Low Noise RF CMOS Circuits and Systems for Wireless Communications, Section 2.6.1), so the front end
tolerates out-of-band blockers without a SAW filter. A small SystemVerilog sequencer orders wake-up from
a 16 MHz reference clock.

```
            +-------------- wimn_core ---------------+
 rf_in --||-+--[sw 0]---- bb0   --+                 |   +-- wimn_tia (I) --+
        Cdc |  [sw 90]--- bb90  --|-----------------+---| Rf||Cf, CL       |-- out_ip/out_in
            |  [sw 180]-- bb180 --+                 |   +------------------+
            |  [sw 270]-- bb270 ---------------------+---+ wimn_tia (Q) +---- out_qp/out_qn
            |  AND3 + taper x4 <--- i, q, lo_en     |
            +---------------------------------------+
 clk_lo --> wimn_lodiv (gate, true/complement, TSPC /2, clear) --> i, ib, q, qb
 iref ----> wimn_bias (diode, mirrors, vcm, power-down) --> TIA bias, vcm
 clk_ref, rst_n, wake, bw_sel --> wimn_seq (RTL) --> bias_en, tia_en, lo_en, ready
 bw_sel ---------------------------------------> both TIAs (Cf bank)
```

## Results

Every figure below is from transistor-level schematics (no layout is extracted yet), made by the
`signoff run signoff/wimnpath.toml` that `.ci/run` ran on a clean clone of commit a6a34f9. Corners are
tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, low R and C), ss_hot (1.62 V, 85 C, low R and C) and ff_hot
(1.98 V, 85 C, high R and C). Rows not met are listed in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain, weaker of I and Q | at least 24 dB | 29.7 dB (1 MHz), 30.1 dB (250 kHz) | 26.6 dB, ss_hot, 1 MHz | met |
| S11 at 433 MHz | at most -8 dB | -10.1 dB (1 MHz), -11.0 dB (250 kHz) | -8.7 dB, ss_hot, 1 MHz | met |
| Bandwidth, 1 MHz mode | 700 to 1300 kHz | 918 kHz | 698.6 kHz, ff_hot (1258 kHz at ss_cold) | missed by 0.2 % |
| Bandwidth, 250 kHz mode | 175 to 325 kHz | 234.9 kHz | 183.1 kHz, ff_hot, and 320.0 kHz, ss_cold | met |
| Wake-up to within 1 dB, 1 MHz mode | at most 2 us | 1.58 us | 1.85 us, ff_hot | met |
| Phase margin, differential | at least 55 deg | 80.7 deg | 72.3 deg, ss, 1 MHz, 85 C | met |
| Phase margin, common mode | at least 55 deg | 65.7 deg | 61.2 deg, ss, 1 MHz, -40 C | met |
| Power while receiving | at most 8 mW | 5.14 mW (both modes) | tt only | met |
| Sleep current, tt, 1.98 V, 85 C | at most 2 uA | 0.835 uA (vdd 0.835, iref 0.000) | tt only | met |
| Image rejection, 1 MHz mode (`function_typical`, `function`) | at least 30 dB | 36.1 dB | 36.1 dB, tt | met |
| Image rejection under mismatch, 5 samples | at least 25 dB | 37.3 dB (worst sample; 37.3 to 38.3 dB) | tt only | met |
| Gain drop, -10 dBm blocker 20 MHz away | at most 1 dB | 0.25 dB (wanted tone at -50 dBm) | tt only | met |
| Gain drop, -5 dBm blocker (stretch) | at most 1 dB | 1.61 dB | tt only | stretch, missed |
| Model agreement, noise figure (stretch) | within 1 dB, at most 7 dB | not built | | pending |
| Sequencer testbench, reset, routing, slack | 0 | not built | | pending |

The 1 MHz mode's worst corners are 1258 kHz (ss_cold) and 698.6 kHz (ff_hot), a ratio of 1.80 against
the 1.857 that the window allows, so the window can hold both. The 250 kHz mode sits at 320.0 kHz of
325 at ss_cold, which rules out raising both modes together through `Rf`.

The planted fault (`tests/faults/miller_cap_unit.patch`, Miller capacitors drawn with the wrong unit)
was caught by the differential phase-margin row in the same run. That run ended SIGNOFF FAIL, because
the 1 MHz bandwidth row was not yet on the pending list. With it listed, the same figures give
SIGNOFF OPEN.

![rx bench outputs at tt, 1 MHz mode](doc/rx_tt_bw_mode_1.png)

![bandwidth at each corner against its window](doc/bandwidth_corners.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, one domain |
| `rf_in` | input | 50 ohm antenna port, DC-blocked on chip |
| `clk_lo` | input | 866 MHz LO clock, CMOS levels, duty cycle 49.5 to 50.5 % |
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
small change of pulse width into a larger gain error between I and Q. In `rx` runs at tt, 48.5 % gave
25.5 dB (first cut), and 49.25 % and 50.75 % gave 30.2 dB and 34.7 dB (with 1.8 pF output capacitors),
against 30 dB. The range is therefore 49.5 to 50.5 %, and the `rx` bench drives `clk_lo` at 49.5 %,
the worse end.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Yosys
with `read_slang`, Python 3 with the packages in `requirements.txt`, and the sign-off command
`signoff`, which is a required tool. The last line of `signoff run` decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

On a fresh machine with those tools:

```
make rx      # installs the Python packages, builds the sequencer, runs the rx bench at tt
make test    # the tests of the measurement code
```

`make sim BENCH=stability CORNER=ss_cold` runs one bench at one corner, `make signoff` runs every
check, and `make ci` runs what CI runs (`.ci/run`).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE of the leaf cells and the top netlist `wimn_rx` |
| `rtl/`, `syn/`, `scripts/` | the sequencer, its Yosys script and the netlist converter |
| `benches/` | ngspice decks of the `rx`, `blocker`, `stability` and `sleep` benches |
| `wimnpath/` | the measurement code of the post-scripts, and the datasheet plots |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes, the design review and the datasheet plots |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/` |
