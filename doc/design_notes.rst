Design notes
============

These notes keep each design failure met, with its cause and fix, and the run time of
the benches. Figures name the deck and corner that made them. Runs in a scratch folder outside the
project are named by their deck only and are not part of CI.

LO divider and mixer core
-------------------------

- The first divider drew 264 uA. Cross-coupled keepers in a four-stage clock splitter and in the flip-flop
  outputs fought at every edge (the flip-flop keepers alone cost about 66 uA). We removed every keeper and
  cut the splitter to a NAND or a pass gate plus one inverter per leg, which gives 184 uA at tt.
- The I-to-Q skew was -15 ps at tt, because the complement leg's pass gate at 1 um was faster than the
  true leg's NAND. At 0.42 um it was +9 ps at ss_cold. At 0.5 um the divider's own skew is -1.6 ps (tt),
  +1.5 ps (ss_cold), -4.7 ps (ss_hot) and -3.2 ps (ff_hot) with a 50 % clock.
- ``ib`` fell 29 ps (tt) and 52 ps (ss_cold) after ``i`` rose. A minimum-size common inverter gave a slow
  edge that the pass-gate leg made worse. A stronger common inverter and a retuned inverting leg bring
  the pairs within 6.5 ps.
- Adjacent switch gates overlapped by 16 to 64 ps and crossed at 1.1 to 1.5 V. Besides the ``ib``
  error, the middle input of the AND3 stack was slower than its top input because the stack node has
  to charge. The input that ends a pulse now sits on top and the one that starts it in the middle,
  and a mild skew of the driver chain gives the gap. Adjacent gates now cross at 0.77 to 0.93 V, below
  the switch threshold at every corner.
- A strong driver skew gave gaps of 65 to 200 ps, because the gap is very sensitive to the stage ratios.
  The cell keeps a mild skew.
- Balancing the flip-flop's rise and fall in the common inverter broke the ``i``/``ib`` alignment at
  ss_cold (26 ps). The balance was moved into the flip-flop's output stage instead.
- The switch at 28 um gave 83 ohm at ss_hot with ``vcm`` at 0.5 V and 122 ohm at 0.6 V. It is now
  30 um, 78 ohm at ss_hot and 0.5 V. Rsw rises steeply with ``vcm``, so the 85 ohm budget at ss_hot
  holds only for ``vcm`` at or below 0.53 V, which ``wimn_bias`` keeps (0.3 vdd).
- The gate rose slowly through the switch threshold at ss_cold (126 ps). The final p-device of the
  driver went from 10 um to 12 um, and the rise is now 105 ps.
- On the first drawing adjacent gates crossed at 1.15 V at ss, -40 C, 1.98 V (ss_cold_hv), because
  each slice ended its pulse 10 to 14 ps later than it started the next: the NAND3 output rose through
  one 0.84 um pfet slower than its stack fell. Wider NAND3 pfets alone (schematic, stack 1.2 um, all
  ten corners) lowered the crossing but left it at 0.30 vdd at ff_hot_lv and 0.40 vdd at ss_cold_hv,
  and 1.47 um pfets left no handover above 0.3 V at any corner.
- On the redrawn core with resistance extracted (``core`` bench, scratch copies outside CI), the
  crossing as a fraction of vdd followed the stage ratios more than the NAND3. With inv1 p at 1.5 um
  the cold corners crossed 0.03 vdd below the hot ones, and 0.12 vdd below once inv2's pull-down went
  from 2.5 to 4 um. A stronger inv1 p (1.7 to 2 um) brings them level, and a wider inv3 n lowers the
  crossing most at 1.98 V. The cell now has a 2.1 um stack, 1.5 um NAND3 pfets, inv1 p at 1.7 um and
  inv3 n at 16.8 um, which keep the crossing between 0.40 and 0.42 vdd at all ten corners
  with resistance extracted (``core`` bench; the locked corners from ``signoff run`` of
  ``wimnpath_core``, the crossed ones from ``benches/crossed_core.toml``, the C-only column from a
  scratch copy):

  ============  =======  =========  =========
  Corner        vdd      C only     With R
  ============  =======  =========  =========
  tt            1.80 V   0.635 V    0.723 V
  ss_cold       1.62 V   0.617 V    0.681 V
  ss_hot        1.62 V   0.605 V    0.671 V
  ff_hot        1.98 V   0.711 V    0.830 V
  ss_cold_hv    1.98 V   0.708 V    0.825 V
  ff_hot_lv     1.62 V   0.559 V    0.642 V
  ss_cold_hrc   1.62 V   0.617 V    0.680 V
  ss_hot_hrc    1.62 V   0.605 V    0.670 V
  ff_cold_lrc   1.98 V   0.718 V    0.838 V
  ff_hot_lrc    1.98 V   0.713 V    0.831 V
  ============  =======  =========  =========

  The gates cross 0.06 to 0.12 V higher with resistance. The gate lines slow both gate edges by a fifth
  or more (at ss_hot the rise goes from 107 to 128 ps and the fall from 59 to 74 ps), and slower
  edges the same time apart meet higher, so the row is judged on the resistance extraction.
- A crossing that is a fixed fraction of vdd is the limit of this chain. With the worst 1.98 V corner at
  0.84 V, the 1.62 V corners cross at 0.64 to 0.68 V, well under the 1.1 V at which a switch starts to
  conduct at ss (R21), and the gap this leaves costs S11 and gain at ss_hot (figures under Mixer core
  layout). A crossing that falls as a fraction of vdd as the supply rises would take feedback or a
  supply-dependent skew, which this chain does not have.
- The 60 um switches of the second round load each driver a third more. inv2 (3.3 and 7.2 um) and the
  inv3 p (24 um) were scaled with the switch, inv3 n stays at 16.8 um and inv1 p went to 1.65 um.
  Adjacent gates now cross at 0.45 to 0.47 vdd at the 1.98 V corners and at 0.42 to 0.47 vdd at
  1.62 V (``core`` bench with resistance extracted, the locked corners from ``signoff run`` of
  ``wimnpath_core``, the crossed ones from ``benches/crossed_core.toml``; the C-only column from a
  scratch copy):

  ============  =======  =========  =========
  Corner        vdd      C only     With R
  ============  =======  =========  =========
  tt            1.80 V   0.633 V    0.807 V
  ss_cold       1.62 V   0.536 V    0.696 V
  ss_hot        1.62 V   0.642 V    0.767 V
  ff_hot        1.98 V   0.704 V    0.926 V
  ss_cold_hv    1.98 V   0.689 V    0.917 V
  ff_hot_lv     1.62 V   0.525 V    0.687 V
  ss_cold_hrc   1.62 V   0.536 V    0.695 V
  ss_hot_hrc    1.62 V   0.641 V    0.766 V
  ff_cold_lrc   1.98 V   0.639 V    0.891 V
  ff_hot_lrc    1.98 V   0.705 V    0.926 V
  ============  =======  =========  =========

  The gates cross 0.13 to 0.25 V higher with resistance, about twice the first round's difference,
  so the row stays on the resistance extraction. The gap between pulses at
  ss_hot is narrower than on the first-round core (0.767 V against 0.671 V), but S11 depends on it only
  weakly now (see Mixer core layout).
- The MIM bottom-plate estimate of the DC block was first 10 % of its capacitance (6 pF on ``rf_in``),
  which took S11 from -10.9 dB to -5.1 dB in a quick estimate with resistive baseband loads. The met3
  plate's capacitance to substrate in the kit's extraction rules (12.4 aF/um2 and 41 aF/um) gives about
  0.6 pF for 33 plates of 30 um, which is the estimate now in the cell.

LO input stage
--------------

``clk_lo`` is AC coupled (0.1 pF MIM) onto a first inverter that a 40 kohm resistor from its own output
biases at its threshold. A second inverter of the same p/n ratio follows it DC coupled, so its
threshold tracks the first one's. Both use low-threshold devices, because standard devices at ss,
-40 C, 1.62 V sit near their thresholds at mid-supply and gave a gain below one at 866 MHz. A third
inverter carries a second pull-down whose strength the control voltage ``ctl`` sets, and a driver
gives ``clk_in``. The duty loop holds the average of ``clk_in`` (two RC sections, 3 ns each) at a
reference from a resistor divider, which runs through a copy of the same filter. A two-stage
integrator with lvt devices and a zero (100 kohm, 60 fF) drives ``ctl``. Every stage runs from
``clk_en`` (the sequencer's ``tia_en``, 187 ns before ``lo_en``). In sleep each stage holds its output
high, ``ctl`` is parked at vdd and the loop's bias is off. While ``lo_en`` is low a copy of the
complement leg's pass gate hangs the same load on ``clk_in``, so the loop need not trim again when the
flip-flops start.

The pin takes:

=====================================  ==============================================================
Input                                  Range
=====================================  ==============================================================
Sine from a 50 ohm source              0.2 V peak at the pin and above (0.15 V checked at every corner)
Full-swing clock                       10-90 % edges up to 340 ps, duty 49.5 to 50.5 %
=====================================  ==============================================================

We judged the stage by the ``clk_in`` duty once the loop has settled and by the spacing of the divider
outputs, in scratch runs of the divider alone from sleep (``clk_en`` at 1 ns, ``lo_en`` at 188 ns,
outputs loaded with 30 fF, schematic, 16 to 20 s of CPU time each). The spacings are the mean
departures from 577.4 ps of the rising edge of ``q`` after ``i`` and of ``qb`` after ``ib``, read
after ``lo_en``:

=======  =================  ==============  ============  ============  ===========
Corner   Input              ``clk_in``      i to q        ib to qb      Settled
                            duty            (ps)          (ps)          (0.5 %)
=======  =================  ==============  ============  ============  ===========
tt       sine 0.15 / 0.2 V  50.06 / 50.07   +0.9 / +1.3   +1.0 / +1.2   51 ns
tt       sine 0.9 V         50.07 %         +1.1          +1.2          51 ns
tt       clocks (6 cases)   50.05 to 50.07  +0.4 to +1.2  +0.3 to +1.1  51 ns
ss_cold  sine 0.15 / 0.2 V  50.08 / 50.06   +3.7 / +2.8   +3.2 / +2.4   51 ns
ss_cold  sine 0.9 V         50.02 %         +1.9          +1.0          51 ns
ss_cold  clocks (6 cases)   50.00 to 50.02  +0.5 to +1.6  +0.4 to +1.4  51 ns
ss_hot   sine 0.15 / 0.2 V  50.03 / 50.03   +1.7 / +1.1   +1.2 / +0.8   41 ns
ss_hot   sine 0.9 V         49.98 %         -1.0          -1.6          41 ns
ss_hot   clocks (6 cases)   49.96 to 49.99  -2.3 to -0.7  -2.9 to -1.5  41 ns
ff_hot   sine 0.15 / 0.2 V  50.04 / 50.04   +0.9 / +0.6   +0.5 / +0.9   71 ns
ff_hot   sine 0.9 V         50.05 %         +0.6          +0.7          71 ns
ff_hot   clocks (6 cases)   50.03 to 50.06  +0.4 to +0.9  +0.0 to +0.9  41 to 71 ns
=======  =================  ==============  ============  ============  ===========

The clocks are the limited sine of the receiver bench with 60 and 340 ps edges at 49.5, 50 and 50.5 %.
The last column is the time after ``clk_en`` from which every 10 ns window stays within 0.5 % of 50 %.
The duty of ``clk_in`` after ``clk_en`` with a 0.2 V sine (10 ns windows, the first from 1 to 11 ns):

==========  =====================================================================================
Corner      ``clk_in`` duty (%)
==========  =====================================================================================
ss_cold     53.07, 51.94, 47.06, 49.80, 50.80, 50.20, 49.83, 50.01, 50.11, 50.06, 50.04, 50.05
ff_hot      56.27, 51.88, 51.43, 49.75, 48.57, 48.66, 49.29, 49.82, 50.12, 50.24, 50.23, 50.18
==========  =====================================================================================

With the full-swing clock (340 ps edges, 49.5 %) ss_cold reads 56.20, 53.33, 47.18, 49.46, 51.06, 49.98,
49.77, 50.12 % and ff_hot 58.16, 52.37, 51.50, 50.34, 49.43, 49.21, 49.43, 49.73, 49.97, 50.11 %. The
first windows sit high because ``ctl`` starts at vdd.

The stages and the loop draw, before ``lo_en`` with a 0.2 V sine (full-swing clocks in brackets):
141 uA at tt (134 to 137), 105 uA at ss_cold (114 to 121), 117 uA at ss_hot (119 to 124) and 203 uA
at ff_hot (162 to 166). The whole divider draws 0.106 uA asleep at tt, 1.98 V, 85 C with ``clk_lo``
held, against 0.093 uA for the replica-biased stages.

At the switch gates (divider and core, core extracted with resistance, baseband nodes held at
0.54 V, loop settled from sleep with a 0.2 V sine, ``lo_en`` at 188 ns, read from two LO periods
after ``lo_en`` to 210 ns) we read:

==========  ===========  ==========================  ========  =========  ==========  ==========
Corner      I less Q     Gate spacing departures     Q/I gain  Phase      Image       Highest
            width        0-90, 90-180, 180-270,      error     error      rejection   crossing
                         270-0 (ps)
==========  ===========  ==========================  ========  =========  ==========  ==========
tt          +1.8 ps      +0.2, +8.8, +0.4, -9.4      -0.37 %   -0.05 deg  54.5 dB     0.708 V
ss_cold     +5.5 ps      +1.5, +8.3, +2.2, -12.0     -1.07 %   -0.11 deg  45.3 dB     0.661 V
ss_hot      +0.8 ps      -0.2, +14.6, -0.3, -14.1    -0.19 %   -0.07 deg  58.8 dB     0.658 V
ff_hot      +1.0 ps      -0.1, +5.4, +0.3, -5.6      -0.22 %   -0.04 deg  58.7 dB     0.831 V
==========  ===========  ==========================  ========  =========  ==========  ==========

With the full-swing clock the same runs give +3.0 ps, +0.2, +9.3, +1.1, -10.6 ps, -0.60 %, -0.10 deg
and 50.0 dB at ss_cold (340 ps edges, 49.5 %), +0.9 ps, -0.8, +10.5, -0.0, -9.6 ps, -0.20 %, -0.10 deg
and 57.8 dB at ss_cold (60 ps, 50.5 %), and +0.9 ps, +0.1, +5.8, -0.0, -5.9 ps, -0.21 %, -0.04 deg and
59.3 dB at ff_hot (340 ps, 49.5 %), with the gates crossing at 0.661 to 0.832 V.

Widths are taken at vdd/2. The gain and phase come from the fundamentals at 433 MHz of each
channel's overdrive above 0.72 vdd, and the image rejection from those two. The I-to-Q spacings
(0-90, 180-270) stay within 2.2 ps. The Q-to-I ones follow ``q`` to ``ib`` and ``qb`` to ``i`` at the
divider, where ``out_b`` of each flip-flop rises 6 to 15 ps later than its ``out`` over the corners.
They widen one Q pulse and narrow the other, which moves neither channel's fundamental. The ``core``
bench (``wimnpath_core``, resistance extracted) reads 0.723 V at tt, 0.683 V at ss_cold, 0.672 V at
ss_hot and 0.830 V at ff_hot, within 2 mV of main's, at about 96 s of CPU time each. These runs of
210 ns cost 128 to 239 s of CPU time each.

``rx`` in the 1 MHz mode (``--samples 0``, this tree, and main's tree for ss_cold):

==================  ============  ============  ============  ============
Figure              tt            tt, main      ss_cold       ss_cold, main
==================  ============  ============  ============  ============
Gain                29.18 dB      29.20 dB      25.81 dB      25.70 dB
Image rejection     50.3 dB       50.1 dB       41.7 dB       31.9 dB
S11                 -10.31 dB     -10.32 dB     -8.41 dB      -8.44 dB
Bandwidth           942.3 kHz     936.9 kHz     1287.5 kHz    1281.2 kHz
Wake-up             0.783 us      0.78 us       0.551 us      0.535 us
Power               5.94 mW       5.94 mW       4.68 mW       4.58 mW
==================  ============  ============  ============  ============

The ``rx`` deck steps at 100 ps. In a copy of it at ss_cold that saves ``clk_in``, the duty read
58.6 % just after ``tia_en``, 49.2 % from 150 to 170 ns and 50.0 to 50.4 % from 200 ns on, so the
loop is still trimming when ``lo_en`` rises there, which is the likely cause of the 16 ns of wake-up.

In sleep ``s1`` is held at vdd, so a full-swing ``clk_lo`` that keeps running swings the first
stage's gates from 1.05 to 2.53 V (divider alone, tt, 340 ps edges), beyond the 1.8 V devices'
rating. The replica-biased stages did the same (1.05 to 2.48 V). This is open.

LO mismatch bench
~~~~~~~~~~~~~~~~~

``lo_mismatch`` runs on 30 seeds at tt with a 0.2 V sine. The core extracted with resistance costs
about 1.2 s of CPU time per simulated nanosecond, and the loop needs some 60 ns, so the bench runs in
two parts. The divider alone first settles its loop from the tt operating values (69.3 ns, flip-flops
running from 4 ns, each output loaded with the 15 fF of two NAND3 inputs), and prints every node of
the divider at the last point. The divider and the core then run for 3.5 ns from that state (.ic on
every node, the sine at the same phase). The divider is instantiated first in both parts, so it draws
the same mismatch. The script checks that ``clk_in`` keeps its duty across the hand-over within 0.1 %
(it moved by -0.047 to +0.017 %). On seeds 1 to 3 a single run of the divider and the core over the
same 72.8 ns, outside CI, gave the same figures within 0.02 ps of phase error, 0.35 ps of width error,
0.2 dB of image rejection and 0.03 % of duty, at 62 s of CPU time per seed. The figures are read over one LO period from 0.5 ns:

- phase error, from the fundamentals at 433 MHz of each channel's overdrive above 1.3 V
  (I = g0 - g180, Q = g90 - g270), in degrees and ps,
- gain error, the Q/I ratio of those fundamentals less one,
- image rejection, (1 + 2G cos(phi) + G^2) / (1 - 2G cos(phi) + G^2) with G the Q/I gain and phi
  the phase error,
- width error, the mean width at vdd/2 of the I pulses less that of the Q pulses,
- spacing error, the larger departure of ``i`` to ``q`` and ``ib`` to ``qb`` from 577.4 ps,
- the settled ``clk_in`` duty and ``ctl`` at the end of the first part.

The baseband nodes are held at 0.54 V, the virtual ground that the TIAs give them. The TIAs would move
no gate edge and cost more than the core. Results on 30 seeds, with the 45 um switches of the first
redrawn core:

===============  =========  ========  =========
Figure           Mean       Sigma     Worst
===============  =========  ========  =========
Phase error      -0.06 deg  0.30 deg  -0.54 deg
Phase error      -0.35 ps   1.90 ps   -3.49 ps
Width error      +0.9 ps    9.9 ps    -24.8 ps
Gain error       -0.21 %    1.80 %    +4.47 %
Image rejection  44.0 dB    6.9 dB    33.2 dB
Spacing error    +0.6 ps    7.5 ps    -20.9 ps
``clk_in`` duty  50.18 %    0.39 %    51.04 %
``ctl``          1.10 V     0.13 V    1.40 V
===============  =========  ========  =========

Each sample costs 6.0 s of ngspice CPU time on average (3.3 s for the first part, 2.7 s for the
second), 180 s for the 30 (``Total analysis time`` in the two logs of each run folder). The row holds
the LO path alone at 35 dB, 5 dB above the receiver's corner rows, because the image power of every
other mismatch adds to it. One seed in 30 misses it (33.2 dB). The spread is almost all ``clk_in``
duty: a duty error widens the I pulses and narrows the Q pulses by the same amount of high time
(11.5 ps per 1 %), which is a gain error and no phase error.

On the 60 um core the ``signoff run`` of ``wimnpath_core`` gives a mean image rejection of 43.9 dB
(sigma 7.2 dB) and the same seed as the worst, 32.1 dB (width error -28.8 ps, gain error +5.0 %,
``clk_in`` duty 49.53 %). The next worst is 36.9 dB. Phase error has a sigma of 0.35 deg (2.2 ps),
at worst -0.87 deg, and width error a sigma of 10.0 ps.

Design failures met:

- A self-biased stage that clips returns the average of its clipped output, which equals its
  threshold only at vdd/2. In a scratch run two replica-free inverters like the old ones gave 42.3 %
  at ss_cold with a 0.3 V sine. The lvt first stage stays close to linear at the minimum swing, the
  second tracks its threshold, and the loop takes out the rest.
- Under mismatch the loop itself sets the duty. Its comparison of ``avg`` against ``vref`` is off by
  7.9 mV (sigma, 10 divider-only seeds at tt, 130 ns runs), about 0.43 % of duty, from its 4/1 input
  pair and 4/1 mirror. With the doubled trim of the next bullet, an 8/2 pair and 40 kohm in place of
  160 kohm after the first filter section cut it to 5.6 mV and settled at every corner, while an 8/2
  pair with 160 kohm, or 2/2 and 4/2 mirror devices, rang at every corner. With the first trim the
  same 8/2 pair and 40 kohm settled in the divider's own runs, but the ``rx`` run at ss_cold read
  1300.8 kHz (limit 1300) and a 0.687 us wake-up, so the pair is back at 4/1.
- At ss_hot the loop sets ``ctl`` at 1.29 V of 1.62 V, and mismatch took it to the rail in 4 of 10
  seeds (divider alone), where ``clk_in`` stayed at 49.0 to 49.6 %. A trim path of twice the width
  (with twice the integrator capacitance) kept ``ctl`` at 0.82 to 0.97 V there, but the ``core``
  bench, which ties ``clk_en`` high and starts from the operating point, then found ``ctl`` at the
  rail at ss_cold, 58.2 % duty and the flip-flops dividing by three. The trim is back at its first
  width and the ss_hot case is open.
- The first form of the mismatch bench carried only the slow nodes into the second part. The stages
  started from their DC solution, and the first ``clk_in`` pulse put 0.1 V on the first filter
  node (duty 50.43 % before, 49.69 % after). Every node of the divider is now carried over.
- With the flip-flops stopped in the first part, their clock load moved ``clk_in`` by about 0.07 %
  at the hand-over, and 3 of 30 seeds failed the 0.1 % check. They now run from 4 ns.

Earlier design of this stage:

- With the first splitter, the I and Q widths parted as the ``clk_lo`` edges slowed: 0.0 ps at 60 ps
  edges, 16.4 ps at 150 ps and 35.2 ps at 250 ps at tt, and 33.7 ps at 150 ps at ss_cold. The NAND of
  the true leg and the pass gate of the complement leg switch at different input levels.
- A shared NAND input stage ahead of the splitter gave both legs one edge, but its own threshold
  moved from 0.455 vdd at ss_cold to 0.524 vdd at ff, 85 C, 1.62 V (DC sweeps), and slow edges turned
  that into a duty error of 47 ps at ss_cold with 250 ps edges. No ratio of the p and n devices held
  the threshold within 0.029 vdd of the middle over the corners, because the threshold moves with
  temperature.
- We AC couple ``clk_lo`` (0.1 pF) onto the gate of an inverter that a replica of itself biases at its
  own threshold through 40 kohm, so the edge is taken at the middle of the input swing. A second
  inverter after it still moved the duty by 14 ps over the corners, so the second stage is built the
  same way. Replicas scaled down from their inverters (2/1 against 8/4) did not track at ss_hot
  (9 ps of duty error), so each replica equals its inverter.
- With a sharp on-chip edge the splitter itself moved by 40 ps between ss and ff, because the pass
  gate's delay follows its resistance. A weak cross-coupled pair across the legs made it worse (more
  than 100 ps), and was removed. Wider legs (pass gate 1 um, NAND nfets 2 um) and a strong second
  stage (5/2.5) give +5.4 ps at tt, +13.3 ps at ss_cold, +0.3 ps at ss_hot and +4.1 ps at ff_hot with
  60 ps edges, and +23.3 ps at ss_cold with 250 ps edges.
- The ``core`` bench read a gate crossing of 1.31 V at ss_cold with 340 ps edges, against 0.96 V with
  60 ps edges. Each coupling capacitor settles for about 20 ns once its input starts to toggle, and
  the stages were enabled by ``lo_en``, so the first LO periods carried a duty error that slow edges
  made large. The input stages now run from ``tia_en`` (the divider's ``clk_en``), three ``clk_ref``
  cycles before ``lo_en``, and the crossing is 0.961 V again (``core`` bench on the extracted core,
  ss_cold).

TIA and bias
------------

- The first operating point found the latched high state, with both outputs at 1.75 V. Fixed
  first-stage loads sank as much current as the clamp could push through a starved tail. The whole
  load current is now steered by the common-mode feedback, with no fixed part.
- The output common mode sat 56 mV off ``vcm``, because devices drawn with ``nf`` do not scale with the
  finger count in these models (w=24 nf=12 gave 14 times the unit, not 12). Unit devices with ``m``
  replaced them. A remaining -30 to -45 mV offset put ss_hot at 0.447 V, and 46 tail units instead of
  48 bring the offset under 10 mV at every corner.
- The loop gain at DC was only 32 dB, with the input pair near triode and the output devices at
  0.15 um. The pair is now 200/0.5 and the output devices 0.25 um long.
- The differential phase margin was 40 degrees in the 1 MHz mode, because the open ``Cf`` bank still
  hung 11.6 pF on each output through its bottom plate. A second bank switch on the output side and a
  nulling resistor raised from 0.28 to 0.69 kohm fixed it. In the 250 kHz mode the bank's load gave
  42 degrees, and a 3.6 pF Miller capacitor switched in by ``bw_sel`` fixed that.
- The common-mode phase margin was 33 to 40 degrees, from the mixer's common-mode load through ``Cf``
  and the mirror pole at ``vcmfb``. 10 kohm of degeneration in the error pair (crossover from 28 to
  17 MHz) and loads at 0.5 um fixed it.
- A weak error pair (1/2) left its tail in triode, and the outputs settled at 0.07 V. The pair went back
  to 4/0.35 with degeneration, and the ``stability`` bench now prints no figure when an output common
  mode is more than 0.1 V from ``vcm``.
- The MIM bottom-plate estimates were first 10 % of each capacitance, which put 4.4 pF (1 MHz mode)
  and 12.7 pF more (250 kHz mode) on each OTA input. The kit's extraction rules give about 17 fF for a
  30 um unit (met3 to substrate), about 1 % of its 1.8 pF, so every estimate is now 1 %. Phase margin
  rose, since less capacitance sits at the virtual ground.

- Wake-up was 1.58 us at tt and 1.85 us at ff_hot. At ``tia_en`` the first stage rises from 0 and
  kicks the class-AB gates above vdd through their 1 pF coupling capacitors, and the charge drained
  through 200 kohm for about 1 us. Three fixes failed first:

  - Parking the first stage and the tail at vdd in sleep, to preset the coupling capacitors, left the
    output common mode 310 mV off at ``lo_en`` in the 250 kHz mode at ff_hot, because the 5.4 pF
    Miller capacitors charged to vdd in sleep discharged through a small first-stage current.
  - A 50 kohm bias resistor left the gates 106 mV off at ``lo_en`` at ff_hot. The common-mode loop
    moves the first stage against the gate, so the drain takes about three times RC, and a resistor
    low enough would cut the class-AB action.
  - A one-shot window timed by a resistor and a capacitor ran from 78 to 154 ns, shortest at ss_cold,
    which needs about 106 ns, and left 167 mV on the gates.

  The fix ties the gates to ``vbp2`` through transmission gates for a window after ``tia_en``, with the
  ``vbp2`` branch at 70 uA so that it sinks the start charge in about 40 ns. A 5 uA copy of the bias
  current charges 1.15 pF, and an inverter that trips near the nfet threshold ends the window, so it
  runs from 126 ns (ss_hot) to 150 ns (ss_cold) and ends at least 37 ns before ``lo_en``. The gates are
  within 1.2 mV of their bias at ``lo_en`` and the output common mode within 20 mV of ``vcm`` 434 to
  441 ns after ``wake`` at every corner, against 911 to 1218 ns before (``tia_startup``, 1 MHz mode).
- Splitting the CMFB tail (R26) moved the output common mode up by 18 to 29 mV through the mirrors'
  drain voltages. The input tail went from 46 to 47 units, which brings it back within 3.6 to 7.7 mV of
  ``vcm`` at every corner.
- The sleep bench read almost no entry charge for the first cut, because its TIAs had not finished
  starting when ``wake`` fell at 0.75 us. With ``wake`` falling at 1.2 us the first cut drew 0.296 nC
  (4.30 mA peak) at entry into sleep, and the cells with the gate pull-ups draw 0.018 nC (2.58 mA
  peak, the quiescent current) (``sleep`` bench, tt, 1.98 V, 85 C). The sleep current fell from
  0.835 to 0.466 uA, because the gates no longer leak the output pfets on through 200 kohm.

Sequencer
---------

- The first synthesis used a power-management cell (``lpflow_inputiso1p_1``) as an OR gate, since abc
  may pick any cell of the Liberty. The script excludes the lpflow and probe cells.
- A transient of the synthesised netlist stopped with "Timestep too small" at a ``clk_ref`` breakpoint,
  at 27 C and 85 C alike, and Gear, a shunt and KLU did not help. A 50 ps maximum step cured it. The
  ``sleep`` bench later moved to 200 ps with a shorter LO phase (see Simulation and run time), which
  finishes at every run so far.
- The first netlist converter dropped underscores, so a Yosys name such as ``_01_`` became ``01``, which
  ngspice can take as ground. The converter now keeps the name, prefixes ``n`` where it does not begin
  with a letter, and refuses names that would merge in ngspice, which ignores case.
- The sequencer now goes through the stock OpenROAD flow on sky130hd (``syn/flow/``), and the ``sleep``
  bench simulates its powered final netlist. The Yosys script was removed, since nothing else used it.
  The platform's don't-use list keeps the lpflow and probe cells out, as the script did.
- The flow puts a ``clkdlybuf4s15_1`` on every pin but ``clk_ref``, and clock-tree synthesis adds three
  ``clkbuf_8``, so the netlist has 61 cells with devices against 44 (plus 25 tap and 172 fill cells,
  which the converter leaves out because they hold no devices). The sleep current moved from 0.463 to
  0.464 uA in a ``sleep`` run at its corner outside CI.
- The flow lists the ports in alphabetical order, which would have broken the positional ``xseq``
  line of ``wimn_rx``. The converter takes the order from ``--ports`` and refuses a list that does not
  match.
- ``wake`` and ``rst_n`` are false paths. Only ``wake_meta`` samples ``wake``, and every other flop
  that either pin clears loads its cleared value again on the first edge after release.
- The stock final report gives only the worst setup and hold over both corners, so ``syn/flow/final.tcl``
  writes the slack at each corner. In OpenROAD 26Q2 ``report_worst_slack`` has no ``-corner`` option,
  but ``worst_slack -corner`` does.
- The flow's make tracks the RTL and the kit but not the configuration, constraints or hook, so a stamp
  restarts the flow when any of them changes.
- A first ``flow`` target cleared MAKEFLAGS to keep the top-level variables out of the flow's make.
  ``make -n flow`` then ran the flow for real. MAKEFLAGS now passes through, since the flow uses none of
  the top-level names.
- The slow corner uses the ss view at 1.60 V and -40 C and the fast corner the ff view at 1.95 V and
  -40 C, the nearest to the operating range. A timing run of the final layout on the 100 C views gave
  more slack at both (setup 47.88 ns, hold 0.263 ns against 0.250 ns).
- The testbench (``benches/wimn_seq_tb.sv``) compares the four outputs with its own model of the step
  table 1 ps after every ``clk_ref`` edge and after every ``wake``, ``rst_n``, ``bw_sel`` and output
  change (15,848 checks). As built, ``bias_en`` rises on the third ``clk_ref`` edge after ``wake``,
  ``tia_en`` on the sixth, ``lo_en`` on the ninth and ``ready`` on the 19th (1 MHz mode) or 47th
  (250 kHz mode), which is the step table counted from the synchronised ``wake``.
- A ``wake`` pulse of exactly two ``clk_ref`` cycles gives ``bias_en`` one 62.5 ns pulse, which begins
  on the first edge after ``wake`` has fallen. The testbench accepts it, because it ends within the
  three edges that the pin table allows for the fall.
- The reset test starts eight copies with every flop and input unknown and samples every output each
  quarter period from the first ``rst_n`` edge (9,080 samples). Removing the reset from the state flops,
  from ``tia_en_q`` or from the ``lo_en`` and ``ready`` flops gave 158, 80 and 106 unknown samples in
  runs of patched copies outside the project.
- Of the slips tried on copies of the RTL for the planted fault, dropping ``tia_en_q`` or ``step`` from
  ``busy`` was not caught, since either gives the same behaviour, and neither was ``bias_en`` falling
  with ``tia_en``, which the three-edge rule allows. The planted fault drops ``wake_sync`` from the
  gate's enable, the failing case of the design review's R14, and the testbench reports 12 failures.

Model
-----

The model (``wimnpath/ltv.py``) follows Wu's mixer-first analysis (Low Noise RF CMOS Circuits and
Systems for Wireless Communications, Section 2.6.1). Wu's closed forms take the baseband impedance at
the offset only and put an ideal switch behind a fixed resistance. Our TIA has no input capacitor, so
its impedance at the LO harmonics is tens of ohms, and the skewed gate edges leave a gap with no switch
on. The model therefore solves the switch currents of Wu's (2.43) and (2.44) on 127 LO sidebands
(offset plus and minus 63 harmonics), with each switch a conductance that varies over the LO period and
each baseband node loaded by the TIA's impedance at that sideband. Noise folds through the same solution
(Figure 2.23): the source at every sideband, each switch as a current of 4kT g(t) whose sidebands are
correlated, and the TIA's input noise voltage and current at the offset.

The ``model`` bench makes its parameters at the corner:

- the TIA's differential and common-mode input impedance and its transimpedance from 1 kHz to 20 GHz
  (AC, with ``Cf``, ``CL``, the bias block and the 1 pF loads), in both modes, and its input common
  mode;
- the TIA's output noise with two noiseless source resistances (200 ohm and 20 kohm), which give its
  input noise voltage and current (``.noise`` without KLU); the run fails if either feedback resistor
  makes no thermal noise;
- the conductance of each switch over one LO period, from two 15 ns transients of the extracted core
  under the schematic divider and the real ``clk_lo`` (340 ps edges, 49.5 % duty), with the baseband
  nodes held 20 mV either side of the TIA's input common mode in alternating signs; the difference of
  the two runs removes the charge that the gates couple in;
- the capacitance at ``rf_in`` (0.48 pF at tt, most of it the DC block's bottom plate), the DC block
  (62.6 pF), the switch node (0.21 pF) and each baseband node (41 fF), from AC runs of the extracted
  core with the switches open and with one closed;
- the transistor gain, from a 1.0 us run (0.85 us until the 60 um core) of the whole receiver with every enable high from the start
  and one 180-degree step of a zero-IF tone at -40 dBm. Each segment is fitted with one settling curve,
  and half the step of the (I, Q) output over EMF/2 is the gain. The model is compared on the power mean
  of its I and Q gains, which the step reads.

At tt the effective switch resistance (a quarter period over the integral of g) is 33.2 ohm, against
27 ohm at the peak of g, so the gaps and edges cost about a fifth of the conduction. The model bench at
the four corners gave the figures below, first outside CI on the working tree and then, the same to
every digit printed, in CI on commits 49814ec and f3b2744:

==========  ============  ===============  =========  ==============  ===========
Corner      Model gain    Transistor gain  Error      Model Zin       Model NF
==========  ============  ===============  =========  ==============  ===========
tt          29.53 dB      29.67 dB         -0.10 dB   50.7 - j32.7    15.3 dB
ss_cold     26.60 dB      26.67 dB         +0.09 dB   65.6 - j37.9    13.9 dB
ss_hot      26.61 dB      26.73 dB         -0.06 dB   73.4 - j40.0    16.2 dB
ff_hot      31.34 dB      31.51 dB         -0.17 dB   47.0 - j30.3    16.5 dB
==========  ============  ===============  =========  ==============  ===========

- The four corners took 13.3 CPU-minutes with four runs sharing eight cores. The receiver run took
  155 to 219 s of each and the block runs and the model 41 to 46 s.
- With ideal switches the truncated sideband grid converges slowly, because a rectangular pulse has
  harmonics that fall only as 1/k. The known-answer tests use 127 orders either side and hold the
  gain within 1 % of (2 sqrt 2 / pi) R_B / (Rs + Rsw + R_B). The real pulses have edges of 50 to
  100 ps, and 31 or 63 orders give the same gain within 0.01 dB.
- The switch runs first held the baseband nodes at 0.3 vdd, the ``vcm`` that ``wimn_bias`` sets. They
  now take the TIA's input common mode from its operating point (0.545 V at tt), because the switch
  conductance falls steeply as the common mode rises and a shift of it must reach the model.
- The first runs of the figures and plots took 36 CPU-minutes for 7 minutes of wall time, because
  numpy's BLAS started a thread per core in every solve. The package now limits BLAS to one thread.
- The noise figure at 100 kHz is 13.9 to 16.5 dB against the 7 dB of the stretch row. At tt the TIA
  gives 93 % of the output noise there, the source 4 % and the switches 3 %. The TIA's noise at 100 kHz
  is mostly flicker noise of its nfet_01v8_lvt loads (``XM3C``, ``XM4C``) and its pfet_01v8_lvt input
  pair, and the white floor above 1 MHz is 10.5 dB. No quieter TIA has been tried.
- The noise figure counts the source noise at both sidebands of the LO (f_LO plus and minus the offset)
  as signal, as a zero-IF receiver does, and the source at 290 K.
- ngspice has no periodic noise analysis, so the noise figure is an estimate from the TIA's ``.noise``
  folded by the model.

Mixer core layout
-----------------

The core was redrawn after the third review (R29, R32, R37). One slice is drawn in the upper left
quadrant with the RF hub at the origin. It is turned by 180 degrees for the 180 degree slice, and a
second version, with the start and stop pins swapped in the NAND3 wiring, is mirrored into the 90 and
270 degree quadrants, so every matched device has vertical poly. Each switch has 16 fingers of 3.75 um
(60 um), each contacted at one end, top and bottom in turn, and a dummy finger at each end whose gate
sits on the switch's own tap ring. The four rings together surround the switch quad. The switch gates
are joined by m1 bars along both ends of the fingers. An m3 strap beside the switch joins both bars and
climbs over the vss rail to the m2 strap of the last inverter, and every driver stage drives the next
on m1 and m2. The NAND3's start and stop pins lie on the quadrant's diagonal, so that the LO lines
have equal lengths in both slice versions and run at the same distance from the rails and rings. The
vdd and vss rings carry labels on all four sides. The DC block's bottom plates are one m3 sheet on
``rf_in``, and its top plates meet a 2.3 um m4 bar below the array, which a 5 um m4 spoke joins to the
hub. The core measures 98 by 396 um (38,771 um2), of which the DC block takes 98 by 348 um and the
slices with their rings 44 by 44 um.

Resistance of the first and the redrawn core, from ``signoff extract`` with ``parasitics = "rc"`` and a
script outside the project that solves the extracted network:

=============================================  ==============  ==============
Path                                           First drawing   Redrawn
=============================================  ==============  ==============
Last inverter to all gates of one switch       450 ohm         83 ohm
Worst single switch finger                     1.8 kohm        0.84 kohm
Added between ``rf_in`` and a bb port          14.6 ohm        7.9 ohm
=============================================  ==============  ==============

The last row takes each switch as 33 ohm and the DC block as 6 ohm. About 5 ohm of the 7.9 ohm are the
switches' diffusion contacts (185 ohm for each licon in Magic's rules, 11 on a strip), which no wiring
removes, so the receiver's figures still move by more than 0.1 dB when resistance is extracted.

The 60 um switch of the second round has 16 contact strips on each side instead of 12. The same script
gives 3.2 ohm from the DC block's plates to a switch and 2.5 ohm from the switch to its bb port, against
4.2 and 3.1 ohm for the 45 um switch, and 64 ohm from the last inverter to all gates of one switch
instead of 83 ohm. The C-only extraction puts 103 fF of wiring on ``rf``, 30.8 fF on each gate,
8.53, 8.52, 8.11 and 8.11 fF on ``i``, ``ib``, ``q`` and ``qb``, and 470 fF from ``rf_in`` to the
substrate.

- The first resistance extraction of the redrawn core did not finish the ``core`` bench at tt within
  its 10 minutes. signoff keeps only device and capacitor nodes of Magic's network, and the
  continuous tap strips under the rails and in the rings left dense vss and vdd meshes (5,522
  resistors on vss, nodes of degree up to 133). Tap islands along the rails, and KLU in the core's
  configuration, bring the bench to 79 s at tt (23 s with capacitance only and KLU, 44 s with the
  default solver). KLU and the default solver gave the same crossing to six digits (0.811617 and 0.811618 V on
  an intermediate drawing).
- The generator centres a device on its poly, so one with a gate contact at one end only had its
  diffusion 0.155 um (nfet) or 0.1775 um (pfet) away from the drawn row, which broke via enclosures and
  m1 spacing. The placement now moves it back.
- The switch rings first stood 0.25 um apart at the axes (diff/tap.3). They now abut.
- Magic wants m1 0.03 um beyond a via1 in one direction over the via's whole width, which a 0.23 um
  source strip does not give. The strips are widened over each via column.
- With 1.7 um NAND3 pfets the far-side gate contacts ran into pins at fixed heights and LVS failed. The
  pins now follow the NAND3's width.
- The north LO routes first ran along the vdd rail, and ``i`` and ``ib`` carried 8.35 fF of wiring
  against 7.35 fF on ``q`` and ``qb``. With the pins on the diagonal the four lines carry 8.38, 8.37,
  8.14 and 8.14 fF (C-only extraction), and each crosses an rf spoke of the same width.
- Magic counts the m4 over the m3 bottom plates as 2.72 pF between ``rf`` and ``rf_in``, in parallel
  with the 60 pF of MIM. The top plate shields it in silicon, so the extracted DC block reads 4.5 %
  high.
- The extraction puts 86 fF of wiring on ``rf`` (84 fF on the first drawing), 25.6 fF on each gate
  (12 fF) and 470 fF from ``rf_in`` to the substrate (478 fF).
- ``rx`` in the 1 MHz mode on the redrawn core, with capacitance only and with resistance, from
  scratch copies of ``signoff/wimnpath.toml`` outside CI (the copy with resistance also uses KLU, and
  took 17 minutes at ss_hot and 27 minutes at tt against 5 and 9 minutes):

  ============  ==============  ==============  ==============  ==============
  Figure        tt, C           tt, RC          ss_hot, C       ss_hot, RC
  ============  ==============  ==============  ==============  ==============
  Gain          29.24 dB        28.48 dB        25.95 dB        25.13 dB
  S11           -10.43 dB       -9.99 dB        -8.05 dB        -7.10 dB
  Zin           57.5 - j33.0    66.8 - j34.7    87.8 - j42.8    100.7 - j48.1
  Bandwidth     929.3 kHz       935.8 kHz       1214.2 kHz      1224.7 kHz
  IR            46.4 dB         50.5 dB         43.3 dB         41.4 dB
  Wake-up       0.785 us        0.773 us        0.699 us        0.709 us
  ============  ==============  ==============  ==============  ==============

  Resistance still costs 0.8 dB of gain, and S11 at ss_hot fails with it (-7.10 dB against -8 dB),
  so the receiver's rows can't rest on the capacitance-only extraction. With capacitance only, S11 at
  ss_hot fell from -8.88 dB on the first drawing to -8.05 dB, because adjacent gates there now cross
  at 0.61 V instead of 0.86 V (``core`` bench, C only, ss_hot) and the gap between pulses is wider.
  A sizing that let the 1.98 V corners cross at 0.88 V (inv1 p 1.75 um, inv3 n 15 um) gave -8.23 dB
  there, and one at 0.81 V (inv1 p 1.5 um, inv3 n 12 um) gave -8.12 dB.

Input match with resistance extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the second round the switches were widened from 45 to 60 um, so that S11 at ss_hot meets its limit
with resistance extracted. Widening every switch and the last two driver stages by 4/3 and by 1.5 in
the extracted netlist of the first round gave -9.21 and -9.44 dB at ss_hot with capacitance only
(``rx``, 1 MHz mode, scratch decks), against -8.04 dB. We took 4/3, which leaves power for the TIA.
Each attempt below was measured with ``rx`` at ss_hot in the 1 MHz mode on both extractions, and with
the ``core`` bench on the resistance extraction:

=======  ==========================================  ========  ========  ======  =======  ======  ======  ==========
Attempt  Core                                        S11, C    S11, RC   tt      ss_cold  ss_hot  ff_hot  ss_cold_hv
=======  ==========================================  ========  ========  ======  =======  ======  ======  ==========
1        a1f730a, 45 um switches                     -8.04 dB  -7.06 dB  0.723   0.681    0.671   0.830   0.825
2        60 um, inv2 1.65/3.6, inv3 14.4/24          -9.22 dB  -8.56 dB  0.878   0.760    0.843   1.002   0.996
3        as 2, inv3 n 16.8, inv1 p 1.65              -9.11 dB  -8.45 dB  0.807   0.696    0.767   0.926   0.917
=======  ==========================================  ========  ========  ======  =======  ======  ======  ==========

Crossings are in volts. Attempt 1's S11 figures are from the present 1.95 us ``rx`` deck (-8.05 and
-7.10 dB on the older deck). Widths are n/p in um, for the whole stage.

- Attempt 2 met S11 but crossed at 1.002 V at ff_hot and 0.996 V at ss_cold_hv, because the weaker
  inv3 n, against a load a third larger, ends each pulse later. An inv3 n of 15.6 um gave 0.961 V at
  ff_hot, 0.959 V at ss_cold_hv and 0.922 V at ff_cold_lrc (S11 -9.27 dB with capacitance only and
  -8.58 dB with resistance). At 16.8 um ss_cold_hv still crossed at 0.962 V and ss_hot at 0.803 V
  (S11 -9.11 and -8.49 dB), so above 15.6 um inv3 n no longer moves the crossing at ss_cold_hv.
- inv1 p moves the crossing at every corner by about the same fraction of vdd. With inv3 n at 16.8 um,
  inv1 p of 1.7, 1.6, 1.5 and 1.3 um gave 0.962, 0.869, 0.762 and 0.496 V at ss_cold_hv, and 1.7, 1.6
  and 1.5 um gave 0.803, 0.728 and 0.644 V at ss_hot (``core`` bench, the extracted netlist with inv1 p
  scaled, scratch decks). Attempt 3 takes 1.65 um, which holds the 1.98 V corners near 0.92 V.
- Within attempts 2 and 3 the ss_hot crossing moved from 0.77 to 0.84 V and S11 with resistance moved
  by only 0.13 dB. The gain in S11 comes from the switch's lower resistance, and resistance now costs
  0.66 dB of S11 at ss_hot instead of 0.98 dB.

- ``rx`` on the core of attempt 3 with capacitance only and with resistance, 1 MHz mode, from scratch
  copies of ``signoff/wimnpath.toml`` outside CI:

  ==========  ============  ============  ============  ============  ============  ============  ============  ============
  Figure      tt, C         tt, RC        ss_cold, C    ss_cold, RC   ss_hot, C     ss_hot, RC    ff_hot, C     ff_hot, RC
  ==========  ============  ============  ============  ============  ============  ============  ============  ============
  Gain        29.81 dB      29.36 dB      26.56 dB      25.95 dB      26.95 dB      26.35 dB      31.99 dB      31.56 dB
  S11         -10.18 dB     -10.51 dB     -9.39 dB      -8.67 dB      -9.11 dB      -8.45 dB      -9.96 dB      -10.59 dB
  Zin         48.7 - j32.1  55.5 - j32.5  70.2 - j37.6  77.9 - j40.9  71.8 - j39.2  80.6 - j41.8  41.6 - j29.4  46.7 - j29.7
  Bandwidth   936.6 kHz     933.9 kHz     1288.2 kHz    1306.7 kHz    1206.0 kHz    1214.6 kHz    703.1 kHz     697.9 kHz
  IR          44.4 dB       44.7 dB       33.1 dB       34.1 dB       43.5 dB       40.2 dB       47.4 dB       46.3 dB
  Wake-up     0.807 us      0.750 us      0.670 us      0.530 us      0.716 us      0.706 us      0.918 us      1.024 us
  Power       6.16 mW       6.15 mW       4.75 mW       4.75 mW       5.18 mW       5.17 mW       7.99 mW       7.98 mW
  ==========  ============  ============  ============  ============  ============  ============  ============  ============

  In the 250 kHz mode at ss_hot the same runs give 27.26 and 26.58 dB of gain, S11 of -10.04 and
  -9.24 dB (Zin 68.8 - j34.1 and 77.7 - j36.5 ohm), 302.1 and 304.5 kHz, and 42.5 and 38.8 dB of image
  rejection, C only and with resistance. Resistance costs 0.4 to 0.7 dB of gain at every corner and
  0.7 to 0.8 dB of S11 at ss_cold and ss_hot. At tt and ff_hot, where the real part of Zin sits under
  50 ohm, it improves S11. Power at tt rises from 5.94 to 6.15 mW.
- The bandwidth row of the 1 MHz mode fails at both ends with resistance extracted, at ss_cold
  (1306.7 kHz against 1300 kHz) and at ff_hot (697.9 kHz against 700 kHz), and passes with capacitance
  only. The first-round core with resistance gave 1296.2 kHz at ss_cold and 709.3 kHz at ff_hot on the
  same deck (gain 24.88 and 30.72 dB, S11 -7.49 and -10.91 dB, image rejection 30.7 and 39.9 dB), so
  the wider switch widens the spread over the corners by about 2.4 %. The ratio of the two corners
  with resistance is now 1.87, against 1.86 for the window, so a new ``Rf`` alone can't bring both
  inside it, and the TIA's spread over the corners must narrow.
- With the duty-looped LO input stage merged, ``rx`` in the 1 MHz mode reads (``signoff sim`` of this
  tree, ``--samples 0``, with resistance from a scratch copy of ``signoff/wimnpath.toml`` with
  ``parasitics = "rc"`` and KLU):

  ==========  ============  ============  ============  ============  ============  ============
  Figure      tt, RC        ss_cold, C    ss_cold, RC   ss_hot, RC    ff_hot, C     ff_hot, RC
  ==========  ============  ============  ============  ============  ============  ============
  Gain        29.38 dB      26.66 dB      26.08 dB      26.44 dB      31.97 dB      31.46 dB
  S11         -10.34 dB     -9.28 dB      -8.65 dB      -8.57 dB      -9.98 dB      -10.54 dB
  Bandwidth   940.7 kHz     1282.6 kHz    1283.4 kHz    1218.2 kHz    712.6 kHz     707.3 kHz
  IR          43.6 dB       41.5 dB       46.3 dB       42.6 dB       44.2 dB       43.7 dB
  Wake-up     0.771 us      0.539 us      0.555 us      0.783 us      0.929 us      0.985 us
  Power       6.16 mW       4.85 mW       4.85 mW       5.23 mW       7.68 mW       7.67 mW
  CPU         696 s         204 s         588 s         489 s         260 s         783 s
  ==========  ============  ============  ============  ============  ============  ============

  The 250 kHz mode with resistance gives 26.79 dB, -9.42 dB, 297.9 kHz and 39.4 dB at ss_hot (734 s),
  26.51 dB, -9.58 dB, 315.9 kHz and 40.0 dB at ss_cold (718 s), and 31.54 dB, -11.19 dB, 183.1 kHz and
  44.3 dB at ff_hot (951 s), against 324.7 and 176.8 kHz with capacitance only in CI (commit
  a3a59af).
  Every receiver row is met with resistance at the four corners. The bandwidth at ss_cold and ff_hot
  moved back inside the window with the new stage, which holds ``clk_in`` at 50 % where the old one
  passed on the bench's 49.5 %. Resistance still costs 0.5 to 0.6 dB of gain, so the slow corners
  run on it in CI (``signoff/wimnpath_rc.toml``), and the other receiver runs stay on the
  capacitance-only core (``rx_capacitance_only`` in ``signoff/pending``).
- Runs on the resistance extraction do not repeat. signoff extracts the same layout into networks
  with the same element values whose device terminals sit on different resistor nodes from run to
  run, and ngspice with KLU gave 29,674 and 29,724 time points on one netlist run twice. ``rx`` at
  ss_cold in the 1 MHz mode read, in the ``signoff sim`` run above, in ``wimnpath_rc`` in CI (commit
  a3a59af) and with the CI's netlist run again:

  ================  ==========  ==========  ==========
  Figure            sim         CI          CI again
  ================  ==========  ==========  ==========
  Gain              26.08 dB    25.97 dB    26.19 dB
  S11               -8.65 dB    -8.59 dB    -8.66 dB
  Image rejection   46.3 dB     37.9 dB     52.2 dB
  Bandwidth         1283.4 kHz  1295.6 kHz  1261.7 kHz
  Wake-up           0.555 us    0.553 us    0.632 us
  ================  ==========  ==========  ==========

  The capacitance-only runs use the default solver and repeat to every digit. The spread shows how
  much the ss_cold reading moves under small numerical changes. We have not found its cause; the LO
  input stage's loop is still trimming when ``lo_en`` rises there, which is a candidate.
  ``wimnpath_rc`` gates gain, S11 and image rejection, whose spread stays far from their limits, and
  holds no bandwidth row.
- The resistance extraction made every ``rx`` run 2.7 to 3.5 times as long: 786, 652, 561 and 815 s
  of CPU at tt, ss_cold, ss_hot and ff_hot in the 1 MHz mode and 697 s at ss_hot in the 250 kHz mode,
  against 231, 191, 209, 233 and 247 s with capacitance only. Of the 3,825 resistors that signoff
  keeps, 2,232 are on vss and 624 on vdd, so the supply and tap networks still dominate the netlist.
- ``signoff run signoff/wimnpath_core.toml -j 1`` ended SIGNOFF PASS in 535 s on one core, with both
  faults caught, before the LO mismatch row was added. With it the run ends SIGNOFF OPEN (one of 30
  seeds under 35 dB, see LO mismatch bench) in 418 s on three cores (764 s of CPU). ``lodiv_weak_complement`` gives crossings of 1.57, 1.50 and 1.62 V at tt, ss_hot and
  ff_hot, and at ss_cold the LO does not hand over in every period, so no figure is printed.

The first drawing (one slice turned four ways):

- The generator's own well around a 6 um p dummy reached below the drawn row well and left an
  nwell.2a notch. The drawn well was lowered.
- LVS found three ``rf_in`` nets, because the MIM generator joins bottom plates only within a column.
  The columns' bottom plates are joined by a met4 bar above the array and the top plates by one below
  it, so the two never meet.
- The first drawing crossed adjacent gates at 1.08 V at tt. ``and_b`` carried 4.2 fF of wiring and a
  ``stop`` strap ran beside it, and the crossing moves by about 0.11 V per fF on ``and_b`` at ss_cold.
  Rows aligned at their inner edges, a 1.2 um row gap, ``stop`` on met2 around the far side and a first
  inverter without far-side gate contacts bring ``and_b`` to 1.97 fF and the ss_cold crossing from
  1.045 V to 0.961 V (``core`` bench, extracted core).
- Met1 on the first inverter's gate contacts touched its source stripes and shorted vdd to vss in
  LVS. The gates went back to li with one contact each.
- A jog of the ``start`` contact left a 0.13 um li.3 notch, which moved onto the p gate contact.
- The ``core`` bench's handover count, taken as mean times length, came out as 3.9999 against 4 and
  failed a good run. It allows half a count.
- The extraction puts 84 fF on ``rf`` (the estimate was 100 fF), 12 fF on each gate (30 fF) and 478 fF
  from ``rf_in`` to the substrate (600 fF). At ss_cold the gate crossing of the drawn core (0.961 V)
  sits higher than the schematic's with its estimates (0.89 V), because the lighter gate lines rise
  faster.

Receiver
--------

- The first ``rx`` run at tt gave 24.3 dB of gain, S11 of -5.6 dB (Zin 101 - j71 ohm) and 23.7 dB of
  image rejection (``rx`` bench, 1 MHz mode, tt). The TIA had no output capacitor, and an AC run of
  the TIA alone gave a differential input impedance of 98 ohm at 433 MHz, almost all of it resistive.
  The mixer translates the baseband impedance at the LO harmonics into the input impedance, so the
  input looked like about 100 ohm in series with a capacitor. Short transient runs of the core, both
  TIAs and the bias block, started with the RF node at ``vcm``, gave these input impedances at tt:

  ========================================  ==================  =========
  Change                                    Zin (ohm)           S11 (dB)
  ========================================  ==================  =========
  first cut                                 106.9 - j71.1       -5.5
  switches 60 um                            88.4 - j63.2        -6.3
  ``CL`` 1.8 pF                             76.1 - j48.7        -7.8
  ``CL`` 1.8 pF, switches 45 um             63.5 - j45.2        -8.3
  ``CL`` 3.6 pF, switches 45 um             52.5 - j33.7        -10.1
  ========================================  ==================  =========

  We took ``CL`` of 3.6 pF and 45 um switches, with the last two driver stages scaled by 1.5. This
  goes past the plan's ``CL`` of 2 pF or less, which was set for phase margin. The ``stability``
  bench still gives at least 72 degrees (differential) and 63 degrees (common mode) at tt, ss_cold
  and ff_hot in both modes at -40 C and 85 C.
- The bench's first LO clock ran at a quarter of 866 MHz, because its period was written as 2/433 MHz.
  The divider then ran at 108 MHz and the outputs showed no signal. The period is now 1/866 MHz, and
  the bench clock is a limited sine (see run time below).
- The output common mode takes about 0.45 us after ``lo_en`` to settle, because the TIAs charge the
  60 pF DC block through the switches once the LO starts. Wake-up still meets the limit (1.58 us at
  tt and 1.85 us at ff_hot in the CI run below).
- Image rejection is set by the I/Q pulse widths more than by their timing. With ``clk_lo`` at
  48.5 % duty, the I pulses conduct about 10 % less than the Q pulses, because the switch conducts
  only while its gate is about 0.8 V above the baseband node, so the 17 ps change of the 50 % width is
  a larger share of the conducting time. The fitted I/Q map of the first run had I and Q amplitudes of
  52.7 mV and 58.5 mV and 90.7 degrees between them, which gives 25.5 dB.
- The first ``blocker`` measurement gave a gain rise of 2.1 dB under the -10 dBm blocker. The blocker
  moves the output offset by about 25 mV, which settles more slowly than the wanted signal, and the
  fit took that drift for signal. Each blocker step now comes with a segment that the measurement
  leaves out.
- After the output capacitors and wider switches, the ``rx`` bench with ``Rf`` of 3.87 kohm gave
  1296 kHz at ss_cold and 724 kHz at ff_hot in the 1 MHz mode (``rx``, 1 MHz mode, each corner). The
  window's edges are 1300 and 700 kHz, so ``Rf`` went back up to 3.93 kohm, which centres the ratio
  of the two corners in the window. An AC run of the TIA alone gives 1240 and 733 kHz at those
  corners, so the TIA-only bandwidth is not a safe guide to the receiver's.
- The wake-up segment of the ``rx`` bench lasted 1.5 us at first, and the output at tt was still
  1.5 dB short of its final value at its end, because the LO starts 0.51 us after ``wake`` and the DC
  block then takes about 0.45 us to charge. The first segment was made 2.0 us long, which the limit of
  2 us needs anyway, and its final value was taken from the I/Q map of the later segments rather than
  from a fit of its own tail, which the charging of the DC block had distorted. Since the TIA start
  window it ends at 1.2 us again and is fitted (see the next bullet).

- The first segment of every ``rx`` run is fitted from 300 ns after ``lo_en``, so four RF phases
  over-determine the I/Q map. On the same waveforms (``rx``, tt, 1 MHz mode, the first cut's 3.95 us
  deck with the start window in) the four-phase map read 42.4 dB of image rejection and the old
  three-phase map 46.8 dB, with gain within 0.02 dB and bandwidth within 0.1 %. Moving the fit's start
  from 100 to 600 ns after ``lo_en`` moved image rejection between 41.7 and 43.2 dB and bandwidth
  between 938 and 931 kHz, so the image rejection figure is good to a few dB above 40 dB.
- The length of the first segment moves the 250 kHz bandwidth, because the tail of the start-up runs
  into the later segments. At ff_hot the ``rx`` deck (first segment to 1.3 us, then 0.9 us segments)
  gave 177.7 kHz, and the same deck with its first segment held to 3.2 us gave 179.6 kHz (``rx``,
  ff_hot, 250 kHz mode, ``t1=3.2u``). With 0.6 us later segments at tt, a first segment to 1.2 us read
  237.5 kHz and 29.92 dB, and one to 1.3 us read 235.7 kHz and 29.96 dB (``rx``, tt, 250 kHz mode,
  scratch decks). The bandwidth is centred with that in mind, and the first segment of this mode
  stays at 1.3 us.
- The S11 phasors were first taken by resampling the port waveforms at 64 points a period. The port
  current carries spikes a few picoseconds wide at the switch edges, and each window's grid caught a
  different part of them. S11 read -10.45 dB with the RF phases at 0, 180, 90 and 270 degrees and
  -10.28 dB with every phase turned by 45 degrees, which should not move it (``rx``, tt, 1 MHz mode,
  2.55 us deck). The phasor is now integrated exactly over the straight lines between the simulator's
  points, over the last 80 LO periods (185 ns) of each segment, and the two runs read -10.40 and
  -10.35 dB. On the same waveforms the change moved S11 at tt by +0.05 dB in the 1 MHz mode and by
  -0.06 dB in the 250 kHz mode.
- The same 45 degree turn moved the 1 MHz bandwidth from 944.2 to 934.6 kHz and image rejection from
  44.0 to 41.9 dB (``rx``, tt, 1 MHz mode, 2.55 us deck). Each segment's fit leaves 0.1 to 0.3 % of
  the wanted amplitude, which is the size of the simulator's own error at the default ``reltol``, and
  at tt the image is only 0.6 to 0.8 % of the wanted signal. The 1 MHz bandwidth is therefore good to
  about 1 % and image rejection above 40 dB to about 2 dB. Near its limit image rejection reads much
  more closely, for example 33.8 dB at ss_cold on the 1.95 us deck against 33.4 dB on the 2.55 us
  deck in CI.
- Wake-up depends on the RF phase of the first segment, 0.75 us at 0 degrees and 0.83 us at 45 degrees
  (``rx``, tt, 1 MHz mode, both decks), since the outputs' start-up kick adds to the wanted output or
  takes from it. The deck keeps 0 degrees, and at ff_hot the figure is 0.96 us against the 2 us limit.
- The first ``blocker`` bench read the wanted signal at zero IF. Its 1 ns blocker step started the
  20 MHz beat abruptly, and the TIAs answered with a differential kick of about 90 mV that decayed with
  the bandwidth, which the bench took for a slow offset. The blocker now ramps over 100 ns, two beat
  periods.
- A wanted tone at 2 MHz IF with one-period windows (3.9 us run) read within 1 dB depending on the fit
  model and showed gains rising under the blocker, since 2 MHz lies above the bandwidth. The tone now
  sits at 1 MHz with 1 us windows, which makes the run 5.0 us.
- The read windows first took in data from after the next blocker step, because the beat average was
  stamped at its centre. It is stamped at its end.
- With the wanted tone at -50 dBm, each read window's fit left a broadband residual of about 2 mV rms
  under the blocker (5 % of the tone, against 0.1 to 0.4 % without the blocker), spread over 0.5 to
  6 MHz. A run at reltol=1e-4 did not finish within the bench's 60 minutes, so its cause is not
  known. It moved each channel's drop by up to 0.6 dB against a longer check run with 4 us windows at
  a 250 kHz IF (16 us), and a window misfit limit loose enough for the real run let a large unsettled
  offset through in the measurement tests. The first CI run of the drawn core read 1.29 dB (I) and
  1.04 dB (Q) at -10 dBm and -0.16 dB (I) at -5 dBm, which is not monotonic. The wanted tone now sits
  at -40 dBm, the level of the ``rx`` bench, which leaves 1.55 % of misfit, so the limit is 2 % again
  and the test case passes:

  =============================================  ===============  ===============
  Run, tt, drop I / Q                            -10 dBm          -5 dBm
  =============================================  ===============  ===============
  ``blocker``, wanted at -50 dBm (first CI run)  1.29 / 1.04 dB   -0.16 / 1.24 dB
  ``blocker``, wanted at -40 dBm                 0.44 / 0.33 dB   0.61 / 0.92 dB
  longer check at -40 dBm (250 kHz IF, 4 us)     0.19 / 0.02 dB   0.65 / 0.53 dB
  =============================================  ===============  ===============

  The bench reads within 0.4 dB of the longer check, and higher at -10 dBm. In the longer check the I
  channel's window at -5 dBm departs from tone plus offset by 3.07 %, over the 2 % limit, so the
  post-script gives that run no figure, and its drops above were read with the limit lifted in a
  one-off analysis of its waveforms (``blocker``, tt, ``f_if=250000``, ``read=4u``, ``gap=1u``,
  ``t_read=2u``, on the circuits of commit 6f5d786, outside CI). Low-IF runs of the first cut outside the
  project (250 kHz IF, 4 us) had read 0.34 / 0.15 dB and 0.27 / 0.88 dB.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench, and ``rx`` in both modes, at the crossings that the
operating range allows beyond the locked corners: ss at -40 C and 1.98 V (ss_cold_hv), ff at 85 C and
1.62 V (ff_hot_lv), and passives against transistors at both temperature ends (ss with high R and C at
-40 C and 85 C and 1.62 V, ff with low R and C at -40 C and 85 C and 1.98 V). It also runs ``rx`` at
ss_cold with 340 ps ``clk_lo`` edges at 49.5 % and 50.5 % duty. It ran whole once, outside CI, on the
circuits and benches of commit b4820ad. The LO input stage, the core and the ``rx`` deck have changed
since, and only its ``core`` part has run again (on the 60 um core, with resistance extracted): the
gates cross at 0.917 V at ss_cold_hv, 0.687 V at ff_hot_lv, 0.695 V at ss_cold_hrc, 0.766 V at
ss_hot_hrc, 0.891 V at ff_cold_lrc and 0.926 V at ff_hot_lrc, all within the 1.0 V of
``core_gate_overlap``. The figures below are from the whole run on commit b4820ad.

- ``core`` (first drawing, capacitance only, crossing of adjacent gates, at most 1.0 V): 1.152 V at
  ss_cold_hv, which missed, and 0.692 to 0.972 V at the other five. The cause was in each slice (the
  NAND3 output rose more slowly than its stack fell), not in ``ib`` and ``qb`` as first written; the
  redrawn core's NAND3 and driver sizes mend it (see above). ``rx`` at ss_cold_hv still gives 40.2 dB of
  image rejection and 28.2 dB of gain.
- ``stability``: at least 74.5 degrees (differential) and 61.3 degrees (common mode) at every
  crossing, both modes and both temperatures.
- ``tia_startup``: the start window runs from 113 ns (ff_hot_lrc) to 181 ns (ss_cold_hrc), which is
  6 ns inside the 187 ns before ``lo_en``. The output common mode is within 20 mV of ``vcm`` 419 to
  461 ns after ``wake``, and the start from the high state recovers at every crossing (82 to 471 ns).
- ``rx`` at ss_cold with 340 ps edges: 33.4 dB of image rejection at 49.5 % and 32.4 dB at 50.5 %.
- ``rx`` at the crossings:

  ===========  =========  =========  ========  =========  ==========  =========  ===========
  Corner       Gain (dB)  S11 (dB)   IR (dB)   BW 1M      BW 250k     Wake-up    Ready error
  ===========  =========  =========  ========  =========  ==========  =========  ===========
  ss_cold_hv   28.2       -9.65      40.2      1285 kHz   318.8 kHz   0.66 us    -0.05 dB
  ff_hot_lv    30.0       -10.23     46.7      727 kHz    183.8 kHz   1.00 us    -0.55 dB
  ss_cold_hrc  29.5       -10.37     32.6      765 kHz    191.1 kHz   0.85 us    -0.21 dB
  ss_hot_hrc   29.4       -9.68      36.3      722 kHz    182.7 kHz   0.92 us    -0.38 dB
  ff_cold_lrc  29.1       -8.78      39.6      1259 kHz   315.1 kHz   0.63 us    0.06 dB
  ff_hot_lrc   28.5       -9.86      42.5      1189 kHz   299.8 kHz   0.70 us    -0.08 dB
  ===========  =========  =========  ========  =========  ==========  =========  ===========

  Gain is the weaker channel of either mode and S11 the worse mode. Every row's limit holds at every
  crossing. The lowest margins are S11 at ff_cold_lrc (-8.78 dB in the 250 kHz mode), image
  rejection at ss_cold_hrc (32.6 dB) and the 1 MHz bandwidth at ss_cold_hv (1285 kHz).

Blocker level sweep
-------------------

``make blocker-sweep`` sets the two blocker levels of the ``blocker`` bench (``level_a_dbm``,
``level_b_dbm``) and runs -20/-15, -10/-5 and 0/+3 dBm at tt into ``doc/blocker_sweep.csv`` and
``doc/blocker_sweep.png``. It ran once, outside CI, on the circuits of commit 20c371a (the run folders
were under ``build/blksweep/runs``, which the failure messages in the table name). Each run took about
16 CPU-minutes.

- From -20 to -5 dBm the worse channel dropped 0.19, 0.09, 0.44 and 0.92 dB. The -10/-5 run gives the
  CI figures of commit 6f5d786 exactly.
- A run at -60 and -50 dBm, in effect with no blocker, read 0.07 to 0.10 dB, so drops below about
  0.2 dB are within the bench's own floor.
- On the redrawn core the ``blocker`` bench gave no figure at all in CI: its -5 dBm window departed
  from tone plus offset by 2.06 % (I) and 2.87 % (Q) on the 45 um core (``signoff sim`` at tt), and the
  post-script then failed the whole run, -10 dBm row included. Read with the limit lifted, the residual
  sits at 5 to 11 MHz through the whole window rather than at its start, so it is the receiver's own
  distortion near compression, not settling. The post-script now withholds only the drop of a window
  that misfits (``gain_drop_5dbm_misfit_pct`` is printed either way), and a misfitting window with no
  blocker still fails the run. On the 60 um core the -5 dBm window reads 2.38 % (CI of commit
  bd32910), and ``blocker_5dbm_stretch`` in ``signoff/pending`` holds the row.
- The 0/+3 dBm run gave no figure, because the I channel's window at 0 dBm departs from tone plus
  offset by 2.58 %, over the 2 % limit, and the post-script stops at the first such window. A one-off
  analysis of its waveforms with the limit lifted read 2.53 / 2.44 dB (I / Q) at 0 dBm and
  3.19 / 4.78 dB at +3 dBm. These are not bench figures, but they put the 1 dB point between -5 and
  0 dBm.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project:

=========================  ============  ==============================================  ========================
Fault                      Kind          Slip                                            Caught by
=========================  ============  ==============================================  ========================
``miller_cap_unit``        circuit       Miller capacitors drawn with the wrong unit     ``phase_margin_dm``
``lodiv_weak_complement``  circuit       complement output pull-down of both divider     ``core_gate_overlap``
                                         flip-flops at half width                        (``wimnpath_core``)
``lo_label_order``         layout        LO labels of the core in the wrong order        LVS
``seq_gate_without_sync``  logic         second synchroniser stage left out of the       ``sequencer_bench``
                                         clock gate's enable
=========================  ============  ==============================================  ========================

- Under ``lodiv_weak_complement`` the ``core`` bench read crossings of 1.69 V (tt), 1.57 V (ss_cold),
  1.57 V (ss_hot) and 1.72 V (ff_hot) against 1.0 V, in runs of a patched copy outside CI. The
  complement outputs (``ib``, ``qb``) fall late, so the pulses that they end run into the next phase.
- The same fault moves the model, whose switch runs use the same divider and core. The ``model`` bench
  at tt on the patched copy gave an effective switch resistance of 30.9 ohm (33.2 ohm clean), S11 of
  -9.95 dB (-10.21 dB), a noise figure of 15.7 dB (15.3 dB) and a model gain of 29.69 dB (29.53 dB).
  The transistor gain rose to 30.06 dB with it, so ``model_agreement`` still held (-0.31 dB): the model
  follows the overlap, and the check that catches this slip is the gate crossing.
- A first try at this fault cut both devices of the complement output stage to a third. The LO then
  stopped in two slices, and the ``core`` bench gave no figure, which would not count as a catch.

Simulation and run time
-----------------------

- ngspice cuts ``trtol`` from 7 to 1 as soon as XSPICE devices are present (the d_cosim sequencer and
  its bridges). The benches set ``xtrtol=7``, which restores the default.
- A pulse source for ``clk_lo`` puts breakpoints at every edge, and each breakpoint restarts the time
  step small. A limited sine with the same 60 ps edges and duty cycle took 12,518 time points against
  20,967 for the pulse source over the same 0.7 us (tt, maximum step 100 ps), and KLU saved a further
  17 %. With the pulse source and a 40 ps maximum step the LO cost about 5 CPU-minutes per simulated
  microsecond.
- With a maximum step of 10 ps or 20 ps, the ``rx`` deck stopped with "Timestep too small" at an edge
  of ``bias_en`` or of ``lo_en``. At 100 ps every run has finished, so the benches use 100 ps.
- The ``sleep`` bench simulates about 700 more transistors in the synthesised sequencer. With a
  50 ps maximum step over 3.2 us it did not finish within 20 minutes, and over 2.0 us it took about
  30 minutes on a loaded machine. Entering sleep 0.2 us after ``lo_en`` instead of after ``ready``
  and a 200 ps maximum step bring it to about 8 minutes on the same loaded machine, with the same
  sleep current (0.835 uA against 0.834 uA at 50 ps).

- A looser ``reltol`` of 2e-3 cut the ``rx`` run at tt in the 1 MHz mode from 656 s to 431 s, but
  moved its figures by more than their resolution, so the benches keep the default of 1e-3:

  ==========================  ===========  ============
  ``rx``, tt, 1 MHz mode      default      reltol 2e-3
  ==========================  ===========  ============
  gain                        29.70 dB     29.40 dB
  image rejection             46.7 dB      34.0 dB
  bandwidth                   927.8 kHz    935.8 kHz
  S11                         -10.42 dB    -10.68 dB
  wake-up                     0.754 us     0.788 us
  ==========================  ===========  ============

- The extracted core holds 112 transistors against the schematic's 52, since every finger and each of
  the 24 dummies is a device of its own. The ``rx`` run at tt in the 1 MHz mode took 656 s on the
  extraction and 593 s on the schematic, started together on the same machine.

Run time of the benches in the last CI (``.ci/run`` on a clean clone of commit bd32910 with an empty
HOME, eight cores, each ngspice run on one thread, nothing else on the machine). Wall times are read
from the run folders, and with one thread per run they are close to the CPU time:

=========================================  ===============  ================  ==============
Run                                        Simulated time   Wall time each    Sum
=========================================  ===============  ================  ==============
``rx``, 13 runs (4 corners in each mode,   1.95 us and      254 to 543 s      4479 s
five mismatch samples at tt)               2.8 us
``rx`` on the resistance extraction,       1.95 us          647 and 755 s     1402 s
ss_cold and ss_hot (``wimnpath_rc``)
``blocker``, tt                            4.7 us           750 s             750 s
``model``, four corners                    1.0 us and       127 to 198 s      698 s
                                           block runs
``sleep``, tt, 1.98 V, 85 C                1.5 us           213 s             213 s
``stability``, 16 runs and its fault       AC               8 to 24 s         358 s
``core``, 4 corners and its fault          (resistance)     71 to 118 s       760 s
``lo_mismatch``, 30 seeds                  69 ns and 3.5 ns 9 to 20 s         334 s
tests (beside the build)                                    72 s
=========================================  ===============  ================  ==============

The whole CI took 119.8 CPU-minutes (user plus system, from the ``times`` line) and 18.9 minutes of
wall time, against the budget of 160 CPU-minutes and 30 minutes, and no run took more than 13 minutes.
The same CI on commit f1d2bf0 (documents and open list only) took 128.5 CPU-minutes and 20.0 minutes,
and on commit 2438a38 (the command benches' shared code in ``wimnpath/bench.py``) 122.8 CPU-minutes
and 19.6 minutes, with the same model figures.
``blocker`` ends last (1079 s after the core's configuration started). The ``rx`` runs are 62 % of the
CPU time and the two runs of ``wimnpath_rc`` 20 %. The slower two-core machine takes up to about twice
as long per run, which puts ``blocker`` near 25 minutes there.

The clean-clone CI of commit dd8908e, which changes only documents, ran on a host about 3.5 times slower
per ngspice run, with the same eight cores. It took 439.6 CPU-minutes and 72.7 minutes (the CI on
record for the same commit 459.6 CPU-minutes and 72.3 minutes). The ``rx`` runs in the 1 MHz mode took
1195 to 1724 s, the five mismatch samples 1094 to 1119 s, ``rx`` at ss_hot in the 250 kHz mode 1670 s
and the ``core`` runs 432 to 445 s. Three ``rx`` runs in the 250 kHz mode (tt, ss_cold, ff_hot) reached
their 30-minute time-out, both runs of ``wimnpath_rc`` their 40 minutes and ``blocker`` its 45 minutes,
so those rows gave no figure and the run failed. Each configuration therefore sets ``patience = 2``,
which doubles every time-out. The clean-clone CI of commit e14a1c6, which sets it, passed on the same
host with the same verdicts and the same capacitance-only figures as the tables, in 472.1 CPU-minutes
and 74.5 minutes. Its runs took, each against its doubled time-out: ``blocker`` 2962 s (90 minutes),
``rx`` in the 250 kHz mode 1602 to 2396 s (60 minutes, the longest at ff_hot), ``rx`` in the 1 MHz mode
1131 to 1625 s and the five mismatch samples 1147 to 1227 s, and the two runs of ``wimnpath_rc`` 2331 and
2677 s (80 minutes). The tests took 326 s. On such a host the CI is far over its budget of 160
CPU-minutes and 30 minutes, and a two-core machine of that speed would need about four hours.

The first cut's CI took 281 CPU-minutes and 45 minutes on a busy eight-core machine (178 CPU-minutes on
a quieter one), with ``rx`` runs of 3.95 us (1 MHz mode) and 5.0 us (250 kHz mode) and a 6.8 us
``blocker`` run. The shorter wake-up lets the first segment end at 1.2 us (1 MHz mode) or 1.3 us
(250 kHz mode) and be fitted, so the runs lasted 2.55 us and 4.0 us in the CI run below (1.95 us and
2.8 us since, see Shorter receiver runs). The divider's input stage, the TIA start window and the
extracted core (112 transistors against 52) raised the cost per simulated microsecond at the same
time.

Run time of the benches in CI (``.ci/run`` on a clean clone of commit f3b2744 with an empty HOME, eight
cores, each ngspice run on one thread with up to eight at once, nothing else on the machine):

=====================================  ===============  ==============  ============================
Run                                    Simulated time   Wall time       Minutes per simulated us
=====================================  ===============  ==============  ============================
``rx`` 1 MHz mode, four corners        2.55 us          372 to 538 s    2.4 to 3.5
``rx`` 1 MHz mode, five samples at tt  2.55 us          470 to 500 s    3.1 to 3.3
``rx`` 250 kHz mode, four corners      4.0 us           601 to 932 s    2.5 to 3.9
``blocker``, tt                        5.0 us           998 s           3.3
``sleep``, tt, 1.98 V, 85 C            2.0 us           874 s           7.3
``model``, four corners                0.85 us and      154 to 216 s
                                       block runs
``stability``, 16 runs                 AC               12 to 25 s
``sequencer``, ``flow``                                 under 2 s
``wimnpath_core``: DRC, LVS,                            85 s in all
extraction, ``core`` at 4 corners,
and its two faults
faults of ``wimnpath`` (``stability``                   71 s
at 4 corners, the sequencer)
tests (beside the build)                                196 s
``make layout``, then ``make flow``                     8 s and 106 s
and ``make seq``
=====================================  ===============  ==============  ============================

The whole CI took 182.5 CPU-minutes (user plus system, from the ``times`` line) and 27.1 minutes of
wall time, against the budget of 200 CPU-minutes and 30 minutes. signoff starts the runs in the order
of the locked rows, so the eight ``rx`` corner runs take every core first, and ``blocker`` and
``sleep`` start only as they end (at 372 s and 563 s). The ``sleep`` run therefore ends last
(1437 s after ``signoff run`` started) and sets the wall time.

- The first clean-clone CI of this configuration (commit 49814ec) took 194.3 CPU-minutes and
  33.6 minutes. Its ``sleep`` run took 1008 s and ended 1628 s into ``signoff run``, and the tests
  (150 s) and the core's configuration (62 s) ran one after the other around it.
- Three changes brought it under 30 minutes. The tests now run beside the build, and the core's
  configuration runs while the sequencer goes through the flow, since it needs only the core's layout.
  In ``sleep``, ``wake`` now falls 0.14 us after ``lo_en`` instead of 0.24 us. Runs of the first
  1.0 us of the deck outside CI, two or three sharing the machine, took 12.0 minutes with the old fall
  and 10.3 minutes with the new one. With the old fall a 400 ps maximum step took 12.7 minutes, and a
  100 ps step was stopped unfinished after 13 minutes, so the deck keeps 200 ps.
  The sleep current went from 0.464 uA to 0.461 uA, and the entry charge from 0.0184 nC to 0.0175 nC.
- Before the model, the flow and the faults were in, CI on commit 6f5d786 took 160.9 CPU-minutes and
  30.4 minutes with two runs outside CI sharing the machine. A looser ``reltol`` would save about a
  third of the ``rx`` time but moves the figures (see above).

Shorter receiver runs
~~~~~~~~~~~~~~~~~~~~~

The later ``rx`` segments now last 0.25 us in the 1 MHz mode and 0.5 us in the 250 kHz mode, against
0.45 us and 0.9 us, so the runs last 1.95 us and 2.8 us against 2.55 us and 4.0 us. The first segments
keep their length (1.2 us and 1.3 us), since ``ready`` rises at 1.14 us in the 1 MHz mode and a
shorter first segment moves the 250 kHz bandwidth (see Receiver). The ``blocker`` bench reads its
first window from 1.1 us and leaves 0.3 us after each blocker step, against 1.2 us and 0.4 us, so it
lasts 4.7 us against 5.0 us.

Both ``rx`` decks ran on the circuits of this commit at tt. The 1 MHz mode ran again with every RF
phase turned by 45 degrees, which leaves the receiver's figures unchanged and so shows how far each
figure moves with the simulator's own error. Every figure is read by the present post-script, and the
2.55 us and 4.0 us decks' S11 as the earlier post-script read it is in brackets:

============================  ================  ================  ================  ================
``rx``, tt, 1 MHz mode        2.55 us, 0 deg    1.95 us, 0 deg    2.55 us, 45 deg   1.95 us, 45 deg
============================  ================  ================  ================  ================
gain                          29.58 dB          29.60 dB          29.60 dB          29.61 dB
S11                           -10.40 dB         -10.36 dB         -10.35 dB         -10.30 dB
                              (-10.45 dB)                         (-10.28 dB)
Zin                           51.0 - j32.0      51.3 - j32.2      51.2 - j32.2      51.5 - j32.5
bandwidth                     944.2 kHz         936.3 kHz         934.6 kHz         935.9 kHz
wake-up                       0.750 us          0.752 us          0.831 us          0.830 us
gain error at ``ready``       -0.085 dB         -0.102 dB         -0.130 dB         -0.122 dB
image rejection               44.0 dB           41.6 dB           41.9 dB           43.2 dB
power                         5.636 mW          5.635 mW          5.636 mW          5.634 mW
map residual                  0.32 %            0.12 %            0.40 %            0.55 %
settling misfit               0.26 %            0.26 %            0.18 %            0.14 %
============================  ================  ================  ================  ================

============================  ==============  ==============
``rx``, tt, 250 kHz mode      4.0 us          2.8 us
============================  ==============  ==============
gain                          29.98 dB        30.01 dB
S11                           -11.33 dB       -11.29 dB
                              (-11.27 dB)
Zin                           48.1 - j27.6    48.0 - j27.7
bandwidth                     234.9 kHz       234.6 kHz
image rejection               44.1 dB         48.8 dB
power                         5.636 mW        5.636 mW
map residual                  0.51 %          0.33 %
settling misfit               0.07 %          0.06 %
============================  ==============  ==============

============================  ==============  ==============
``blocker``, tt               5.0 us          4.7 us
============================  ==============  ==============
gain, weaker channel          26.30 dB        26.28 dB
drop at -10 dBm, I / Q        0.44 / 0.33 dB  0.40 / -0.06 dB
drop at -5 dBm, I / Q         0.61 / 0.92 dB  0.34 / 0.95 dB
tone misfit                   1.55 %          1.38 %
============================  ==============  ==============

- Against the longer decks, gain, S11, wake-up, power and the 250 kHz bandwidth move by less than
  their rows' resolutions (0.05 dB, 0.05 dB, 0.02 us, 0.02 mW and 0.5 %), and so do both blocker
  drops in the worse channel (0.44 to 0.40 dB and 0.92 to 0.95 dB).
- The 1 MHz bandwidth (0.8 % lower) and image rejection (2.4 dB lower) move by more than 0.5 % and
  1 dB, but by less than the 45 degree turn moves them on the longer deck (see Receiver). The shorter
  deck's two runs differ by 0.04 % and 1.6 dB.
- Each channel's blocker drop moves by up to 0.4 dB, and so it does on the 5.0 us run's own
  waveforms when only the windows are moved: a reference window from 1.1 us raises the I drop at
  -10 dBm from 0.44 to 0.50 dB, and 0.35 us gaps lower the Q drop at -5 dBm from 0.92 to 0.78 dB.
  Each window holds one period of the 1 MHz tone, so the drift of the offset under the blocker and
  the broadband residual reach the tone's amplitude, and a channel's drop is good to only about
  0.2 dB. Only the worse channel is a row.
- The S11 window of 185 ns starts 20 ns after the step in a 0.2 us segment, which read S11 0.10 dB
  higher than the 2.55 us deck (``rx``, tt, 1 MHz mode, a scratch deck of 1.8 us), so the 1 MHz
  segments stay at 0.25 us.

The shorter decks at the corners where the bandwidth windows are tightest, against the longer decks in
the CI run of commit f3b2744 on the same circuits:

==========================  ======================  ==============  ==============  ==========
Bandwidth                   Window                  longer deck     shorter deck    Margin now
==========================  ======================  ==============  ==============  ==========
1 MHz mode, ss_cold         at most 1300 kHz        1288.1 kHz      1293.4 kHz      0.5 %
1 MHz mode, ff_hot          at least 700 kHz        706.8 kHz       708.0 kHz       1.1 %
250 kHz mode, ss_cold       at most 325 kHz         316.9 kHz       317.3 kHz       2.4 %
250 kHz mode, ff_hot        at least 175 kHz        178.3 kHz       178.8 kHz       2.2 %
==========================  ======================  ==============  ==============  ==========

- Every bandwidth moves by less than 0.5 %. The 1 MHz mode at ss_cold keeps only 0.5 % against a
  reading that is good to about 1 %, on either deck.
- The other figures of the same runs of the shorter deck are below. ss_hot was not run on it.

  ==========================  ==========  ==========  ================  ==========  ============
  Shorter deck                Gain        S11         Image rejection   Wake-up     Ready error
  ==========================  ==========  ==========  ================  ==========  ============
  1 MHz mode, ss_cold         26.55 dB    -9.43 dB    33.8 dB           0.694 us    -0.04 dB
  1 MHz mode, ff_hot          31.49 dB    -10.48 dB   50.1 dB           0.959 us    -0.46 dB
  250 kHz mode, ss_cold       27.04 dB    -10.54 dB
  250 kHz mode, ff_hot        31.75 dB    -11.40 dB
  ==========================  ==========  ==========  ================  ==========  ============

Run cost of the same runs (CPU is user plus system time of ``signoff sim ... -j 1``):

=================================  ==============  ==============  ==============
Run                                Simulated time  Time points     CPU
=================================  ==============  ==============  ==============
``rx``, tt, 1 MHz mode, longer     2.55 us         54,459          368 s
``rx``, tt, 1 MHz mode, shorter    1.95 us         40,051          267 s
``rx``, tt, 250 kHz mode, longer   4.0 us          89,422          604 s
``rx``, tt, 250 kHz mode, shorter  2.8 us          60,335          489 s
``blocker``, tt, longer            5.0 us          115,780         893 s
``blocker``, tt, shorter           4.7 us          108,570         796 s
=================================  ==============  ==============  ==============

- The CPU time rose by up to about 20 % when other runs shared the machine, and the longer runs ran
  on a quieter machine than most of the shorter ones. The number of time points does not depend on
  the load, and for the two quiet 1 MHz runs it follows the CPU time (0.735 against 0.726). The
  shorter decks take 0.735 (1 MHz mode), 0.675 (250 kHz mode) and 0.938 (``blocker``) of the longer
  decks' time points.
- Applied to the run times of the last CI (the middle of each range in the table above), the nine
  1 MHz runs give up about 19 CPU-minutes, the four 250 kHz runs about 17 and ``blocker`` about 1,
  which is 36 CPU-minutes in all (31 to 42 over the ranges). CI would then take about 146 CPU-minutes
  before the other work adds 10 to 17. With the rx runs shorter, ``sleep`` starts about 130 s earlier,
  so the wall time on eight cores should fall to about 25 minutes. This is an estimate, since CI was
  not run.
- A slower two-core machine took 12 to 15 minutes for each 1 MHz run of the longer deck and
  24 minutes for a 250 kHz run. By the same ratios the shorter deck's runs would take about 9 to 11
  and 16 minutes there.

Cheaper sleep and model runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``sleep`` deck simulated its whole transient twice. When a deck holds a ``.meas`` card as well as
a ``run`` in its control section, ngspice in batch mode runs the analysis once more after the control
section ends. The three ``.meas`` cards for the enable edges did that, and the second 2.0 us run only
printed those three figures again. They are now measured in the control section, and the log shows a
single run. The deck also ends at 1.5 us instead of 2.0 us and reads the sleep current from 1.0 us to
1.5 us instead of 1.5 us to 2.0 us. The window opens 83 ns after the last ``clk_ref`` edge.

- ``clk_lo`` keeps running in sleep, and i(vdd) swings by some 30 uA either way around an average of
  0.46 uA. ``meas avg`` uses only the simulator's points inside its window and does not interpolate
  the ends, so the reading depends on where the points fall. A first try ended at 1.31 us and averaged
  260 LO periods from 1.0 us. It read 0.4636 uA, but the two halves of its window read 0.4712 and
  0.4733 uA, both above it. The 0.5 us window read 0.4618 uA with ``meas avg`` when the run
  ended at 1.5 us and 0.4651 uA when it ended at 1.51 us, because a rounding error moved the points at
  the window's ends. The deck therefore integrates the charge with ``meas integ``, which interpolates
  the ends, and both run lengths read 0.46198 uA.
- The current has settled by 1.0 us. We integrated the points of a full 2.0 us run exactly over whole
  LO periods. Blocks of 87 periods (0.1 us) from 0.92 us to 1.9 us average 0.456 to 0.470 uA with no
  trend. The halves of the new window (216 and 217 periods) give 0.4633 and 0.4603 uA, and those of
  the old window 0.4620 and 0.4598 uA.

The table compares the 2.0 us deck as committed with the new deck, both run with ``signoff sim`` at
the row's corner on the circuits of this commit. CPU is user plus system time of ``signoff sim ...
-j 1``, and the two runs of the first CPU row ran side by side on a machine shared with other work.

================================  ==============  ==============
``sleep``, tt, 1.98 V, 85 C       2.0 us deck     1.5 us deck
================================  ==============  ==============
current_ua                        0.46089         0.46198
vdd_current_ua                    0.46089         0.46198
iref_current_ua                   5.2e-13         1.7e-09
entry_charge_nc                   0.017549        0.017549
entry_peak_ma                     2.5226          2.5226
time points                       2 x 14,338      11,838
CPU, side by side                 547 s           246 s
CPU, other runs                   488 s, 632 s    229 s
================================  ==============  ==============

- The sleep current moves by 0.24 %, and the entry figures and the enable edges do not move. The
  246 s run of the new deck read the current with ``meas avg`` (0.46183 uA) and was otherwise the
  same deck.
- By time points the new deck costs 0.41 of the old one, and by CPU time 0.42 to 0.45.

The two switch runs of the ``model`` bench took 19.5 s each at tt, a fifth of the bench. They ran to
the eighth LO period after ``lo_en`` at a 2 ps maximum step, which bounded every step, although the
bench reads only the sixth period. They now end 10 ps after it and take a 5 ps maximum step. At tt
the old runs cut at six periods gave every figure to the last digit, and the coarser step moves the
switch resistance by under 0.02 % at every corner. The bench as committed and the new one ran side
by side at each corner:

==========  ======================  ==================  ==================  ==============
Corner      Gain error              Switch resistance   Model Zin, real     CPU
==========  ======================  ==================  ==================  ==============
tt          -0.09787 / -0.09780 dB  33.176 / 33.181     50.661 / 50.658     208 / 183 s
ss_cold     +0.08627 / +0.08632 dB  46.747 / 46.756     65.631 / 65.628     192 / 169 s
ss_hot      -0.05799 / -0.05806 dB  57.665 / 57.672     73.401 / 73.400     160 / 135 s
ff_hot      -0.17131 / -0.17111 dB  29.911 / 29.915     47.017 / 47.011     231 / 208 s
==========  ======================  ==================  ==================  ==============

- The transistor gain, the model's I and Q gains and the feedback resistors' noise share are the same
  to every digit printed. The model gain and the noise figure move by at most 0.001 dB, S11 by under
  0.001 dB and the imaginary part of Zin by at most 0.002 ohm.
- The receiver run takes 170 s of the bench at tt, and we found no safe saving in it. Its steps are
  set by the truncation error (median 46 ps at tt, and 4 of its 18,100 steps reach the 100 ps bound),
  so a larger maximum step would not help.
- A 0.65 us receiver run with the phase step at 0.3 us read the transistor gain at tt 0.16 dB low
  (29.50 dB against 29.66 dB for a 0.86 us run with the same source line, ``model_rx.sp`` outside
  the bench), so the step stays at 0.4 us.
- Ending the 0.85 us run earlier moves the gain by more than 0.03 dB at tt. The bench's own waveforms
  cut at 0.8 us read -0.036 dB at tt and +0.014 dB at ff_hot against the full run, and cut at 0.75 us
  -0.045 dB and +0.053 dB. The run keeps its length.
- On the 60 um core with the duty-looped LO input stage, the second segment of the 0.85 us run
  departed from its settling curve by 1.18 % of the wanted amplitude at ss_cold (CI on a clean clone
  of commit a3a59af), against the bench's 1 %. The residual is a slow ripple of about 0.8 mV either
  way that the single time constant can't follow, and at tt it is about as large against a larger
  step. The run now ends at 1.0 us. With KLU, as the deck first had it, runs of one deck did not
  repeat: at tt three runs read 29.833 (0.85 us), 29.780 and 29.882 dB (1.0 us), and in CI of commit
  4834b10 the 1.0 us run at ss_cold turned its outputs over at 0.83 us, as if the LO phase had
  slipped by half a period (misfit 35 %), while the same deck run again showed no slip. The divider
  alone at ss_cold with the bench's ``clk_lo`` ran 3 us without a slip (scratch deck, 10 ps step). The
  deck now uses the default solver, which repeats to every digit, and reads 29.786 dB at tt and
  26.524 dB at ss_cold (misfit under 1 %) in about 120 s at ss_cold against about 90 s with KLU.
- A form of the same deck with ``lo_en`` raised 187.5 ns after the TIAs, as the sequencer does, read
  a misfit of 19.7 % at ss_cold (with KLU): the outputs sat about 60 mV off and moved by only a tenth
  of the expected step. Its cause was not found, and the deck keeps every enable high from the start.
- The transistor gain is good to about 0.015 dB. The same deck run outside the bench with a 99 ps
  maximum step or ending at 0.86 us read 29.687 dB and 29.664 dB against 29.672 dB at tt, since the
  simulator's own error makes the settled outputs wander by about 0.3 mV against a wanted step of
  96 mV.

Applied to the last CI, ``sleep`` would take about 360 to 390 s against 874 s and give up about
8 CPU-minutes, and the model bench about 1.6 CPU-minutes over its four corners. CI would then take
about 136 CPU-minutes before the other work adds 10 to 17, and ``sleep`` would no longer be the
longest run. This is an estimate, since CI was not run.

Bandwidth window
----------------

- Attempt 1 (the CI run above): with ``Rf`` at 3.93 kohm the 1 MHz mode gave 1258 kHz at ss_cold and
  698.6 kHz at ff_hot, 0.2 % under the window. The 250 kHz mode gave 320.0 kHz at ss_cold and 183.1 kHz
  at ff_hot. The 1 MHz mode wants ``Rf`` 1.7 % lower, which would take the 250 kHz mode to about
  325 kHz at ss_cold, the edge of its window. The next attempt lowers ``Rf`` by 1.7 % and widens the
  ``Cf`` bank by 3 % (70 to 73 units), which by scaling gives about 1279 and 711 kHz in the 1 MHz mode
  and 316 and 181 kHz in the 250 kHz mode.
- Attempt 2, with ``Rf`` 1.7 % lower (3.86 kohm), the bank at 73 units, the extracted core, the new LO
  input stage and the TIA start window (``rx`` at each corner, both modes, working tree before the
  blocker and fit changes): 1273.3 kHz at ss_cold and 707.0 kHz at ff_hot in the 1 MHz mode, and
  315.3 kHz and 177.7 kHz in the 250 kHz mode. Every figure is in its window, but both modes sit about
  0.7 % below the geometric centres of their windows (954 and 238.5 kHz), with 1.0 % to spare at
  ff_hot in the 1 MHz mode, and the 250 kHz reading is about 1 % low (see Receiver).
- Attempt 3 lowers ``Rf`` by a further 0.9 % (3.83 kohm). The CI run on commit 6f5d786 gives
  1288.1 kHz at ss_cold and 706.8 kHz at ff_hot in the 1 MHz mode, and 316.9 kHz and 178.3 kHz in the
  250 kHz mode, so both modes meet their windows at every corner with 0.9 to 1.9 % to spare. The
  ff_hot figure of the 1 MHz mode did not move with ``Rf`` (707.0 kHz before), while tt and ss_cold
  rose by 1.7 % and 1.2 %, so the spread of the 1 MHz mode grew to a ratio of 1.82 against the 1.857
  that the window allows. A further centring would gain at most 0.9 % at each edge.
