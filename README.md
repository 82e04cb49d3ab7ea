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

RESULTS_TABLE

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
