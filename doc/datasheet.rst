wimnpath datasheet
==================

wimnpath is a mixer-first receiver front end in SKY130 for a duty-cycled 433 MHz sensor-node radio. A
50 ohm antenna drives a 4-phase passive N-path mixer through an on-chip DC block, and two fully
differential TIAs give I and Q baseband with a -3 dB bandwidth of 250 kHz or 1 MHz. The mixer's input
impedance is the TIAs' virtual ground translated up to the LO, so the front end matches the antenna
with no external network. There is no shunt capacitor at the TIA inputs: the blocker swing is set by
the switch size, the TIA feedback and output capacitors and the OTA's loop gain (Wu, Low Noise RF CMOS
Circuits and Systems for Wireless Communications, Section 2.6.1), so the receiver tolerates
out-of-band blockers without a SAW filter. A small sequencer, clocked by a 16 MHz reference, wakes the
receiver to within 1 dB of its gain in about 1 us in the 1 MHz mode, and the receiver sleeps at
0.6 uA or less (tt, 1.98 V, 85 C).

Block diagram
-------------

::

               +-------------- wimn_core (drawn) -------+
    rf_in --||-+--[sw 0]---- bb0   --+                 |   +-- wimn_tia (I) --+
           Cdc |  [sw 90]--- bb90  --|-----------------+---| Rf||Cf, CL       |-- out_ip/out_in
               |  [sw 180]-- bb180 --+                 |   +------------------+
               |  [sw 270]-- bb270 ---------------------+---+ wimn_tia (Q) +---- out_qp/out_qn
               |  NAND3 + taper x4 <--- i, q, lo_en    |
               +---------------------------------------+
    clk_lo --> wimn_lodiv (self-biased input, duty loop, splitter, TSPC /2) --> i, ib, q, qb
    iref ----> wimn_bias (diode, mirrors, vcm, power-down) --> TIA bias, vcm
    clk_ref, rst_n, wake, bw_sel --> wimn_seq (hd cells) --> bias_en, tia_en, lo_en, ready
    bw_sel ---------------------------------------> both TIAs (Cf bank, Miller bank)

The 866 MHz ``clk_lo`` is divided by two into four 25 % pulses at 433 MHz, which close the four
nfet_01v8 switches in turn. The I TIA sits between the 0 and 180 degree baseband nodes and the Q TIA
between 90 and 270 degrees. Each TIA is a two-stage Miller amplifier with a class-AB output,
res_high_po feedback resistors (3.83 kohm) and MIM feedback and output capacitors, and ``bw_sel``
switches a second feedback capacitor and a second Miller capacitor in for the 250 kHz mode.

Pins
----

==============================================  =========  ===========================================================
Pin                                             Direction  Function
==============================================  =========  ===========================================================
``vdd``, ``vss``                                supply     1.62 to 1.98 V, one domain
``rf_in``                                       input      50 ohm antenna port, DC-blocked on chip
``clk_lo``                                      input      866 MHz LO, AC coupled on chip: a sine of at least 0.2 V
                                                           peak at the pin from 50 ohm, or a CMOS clock with edges
                                                           (10 to 90 %) of at most 340 ps and a duty cycle of 49.5
                                                           to 50.5 %; stopped while ``wake`` is low
``clk_ref``                                     input      16 MHz sequencer clock, CMOS levels; it must run for at
                                                           least 4 cycles after ``wake`` falls and may stop after that
``rst_n``                                       input      asynchronous reset of the sequencer, active low
``wake``                                        input      1 to receive, 0 to sleep, asynchronous
``bw_sel``                                      input      0 selects 250 kHz, 1 selects 1 MHz; static while receiving
``iref``                                        input      10 uA reference current sunk by the IP, switched on by the
                                                           host with ``wake`` and off while ``wake`` is low
``out_ip``, ``out_in``, ``out_qp``, ``out_qn``  output     I and Q baseband, each loaded by 1 pF
``ready``                                       output     high once the wake-up sequence has ended
==============================================  =========  ===========================================================

The ``clk_lo`` duty range follows from the image rejection limit. The I and Q switches take their edges
from opposite edges of ``clk_lo``, so a duty error makes the I pulses narrower than the Q pulses (or
wider). The switch conducts only while its gate is about 0.8 V above the baseband node, which turns a
small change of pulse width into a larger gain error between I and Q. In ``rx`` runs of the first cut at
tt, 48.5 % gave 25.5 dB, and 49.25 % and 50.75 % gave 30.2 dB and 34.7 dB, against 30 dB.

The input stage of the divider AC couples ``clk_lo`` onto an inverter that a resistor from its own
output biases at its threshold, and a DC-coupled inverter of the same ratio follows it. A duty loop
trims a third stage so that the average of the on-chip clock sits at half the supply, which takes out
the threshold offsets and the duty error of slow edges. In runs of the divider alone the settled duty
was 49.96 to 50.08 % at the four corners for sines of 0.15 to 0.9 V peak and for clocks with 60 and
340 ps edges at 49.5, 50 and 50.5 % (design notes, "LO input stage"). Every ``rx`` run uses the
slowest accepted edge, 340 ps, at 49.5 % duty, and ``make crossed`` also runs ss_cold at 49.5 and
50.5 % with that edge. The input stage and its loop run from ``tia_en``, three ``clk_ref`` cycles
(187 ns) before ``lo_en``, and settle within 0.5 % of duty 41 to 71 ns after it. They draw 105 to
203 uA over the corners while receiving and nothing in sleep.

In sleep the first stage rests at vdd, so a full-swing ``clk_lo`` left running takes its gates to
2.5 V (divider alone, tt). ``clk_lo`` must therefore be stopped while ``wake`` is low. A full-swing LO
started with ``wake`` still does this for the five ``clk_ref`` cycles (about 0.3 us) until ``tia_en``,
which is an open item.

Operating conditions
--------------------

======================================  ==========================================
Condition                               Range
======================================  ==========================================
Supply ``vdd``                          1.62 to 1.98 V
Junction temperature                    -40 to 85 C
Source at ``rf_in``                     50 ohm
Load on each baseband output            1 pF
``clk_lo``                              866 MHz sine of 0.2 V peak or more, or a clock with
                                        49.5 to 50.5 % duty and edges up to 340 ps
``clk_ref``                             16 MHz
``iref``                                10 uA, on only while ``wake`` is high
======================================  ==========================================

Nothing is trimmed. The locked corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, low R and C),
ss_hot (1.62 V, 85 C, low R and C) and ff_hot (1.98 V, 85 C, high R and C).

Performance
-----------

Every figure below comes from ``.ci/run`` on a clean clone of commit bd32910 (``signoff run`` of
the three configurations), unless it says otherwise. The source column says what was simulated and
how the drawn core was extracted: C for capacitance only, RC with resistance as well. The divider,
TIAs and bias block are schematics. The model rows come from the LTV model with its parameters from
block runs at the same corner. Margins are to the nearer limit at the worst corner. The tt figures
marked outside CI come from ``signoff sim`` runs of the same circuits (design notes, "Input match with
resistance extracted").

.. list-table::
   :header-rows: 1
   :widths: 28 14 20 22 10 18

   * - Row
     - Limit
     - tt
     - Worst corner
     - Margin
     - Source
   * - Conversion gain, weaker of I and Q
     - at least 24 dB
     - 29.83 dB (1 MHz), 30.38 dB (250 kHz)
     - 26.66 dB, ss_cold, 1 MHz
     - 2.66 dB
     - ``rx``, C
   * - Conversion gain with resistance, 1 MHz mode
     - at least 24 dB
     - 29.38 dB (outside CI)
     - 26.05 dB, ss_cold
     - 2.05 dB
     - ``rx``, RC (``wimnpath_rc``)
   * - S11 at 433 MHz
     - at most -8 dB
     - -10.13 dB (1 MHz), -11.22 dB (250 kHz)
     - -9.14 dB, ss_hot, 1 MHz
     - 1.14 dB
     - ``rx``, C
   * - S11 with resistance, 1 MHz mode
     - at most -8 dB
     - -10.34 dB (outside CI)
     - -8.57 dB, ss_hot
     - 0.57 dB
     - ``rx``, RC (``wimnpath_rc``)
   * - Gain drop, -10 dBm blocker at 20 MHz, 1 MHz mode
     - at most 1 dB
     - 0.43 dB (I; Q 0.11 dB)
     - tt only
     - 0.57 dB
     - ``blocker``, C
   * - Gain drop, -5 dBm blocker (stretch)
     - at most 1 dB
     - no figure: the I window departs from a tone by 2.38 % (limit 2 %)
     - tt only
     - not measured
     - ``blocker``, C
   * - Bandwidth, 1 MHz mode
     - 700 to 1300 kHz
     - 946.4 kHz
     - 712.6 kHz, ff_hot; 1282.6 kHz, ss_cold
     - 12.6 kHz (1.8 %)
     - ``rx``, C
   * - Bandwidth, 250 kHz mode
     - 175 to 325 kHz
     - 232.5 kHz
     - 176.8 kHz, ff_hot; 324.7 kHz, ss_cold
     - 0.26 kHz (0.08 %)
     - ``rx``, C
   * - Wake-up to within 1 dB of final gain, 1 MHz mode
     - at most 2 us
     - 0.79 us
     - 0.93 us, ff_hot
     - 1.07 us
     - ``rx``, C
   * - Phase margin, differential loop
     - at least 55 deg
     - 80.4 deg
     - 72.0 deg, ss, 1 MHz, 85 C
     - 17.0 deg
     - ``stability``, C
   * - Phase margin, common-mode loop
     - at least 55 deg
     - 64.6 deg
     - 60.6 deg, ss, 1 MHz, -40 C
     - 5.6 deg
     - ``stability``, C
   * - Power while receiving
     - at most 8 mW
     - 6.16 mW (both modes)
     - tt only
     - 1.84 mW
     - ``rx``, C
   * - Sleep current, tt, 1.98 V, 85 C (``vdd`` and ``iref``)
     - at most 2 uA
     - 0.593 uA
     - tt only
     - 1.41 uA
     - ``sleep``, C, sequencer as the flow's kit cells
   * - Image rejection, 1 MHz mode (``function_typical``, ``function``)
     - at least 30 dB
     - 50.9 dB
     - 36.7 dB, ss_hot
     - 6.7 dB
     - ``rx``, C
   * - Image rejection with resistance, 1 MHz mode
     - at least 30 dB
     - 43.6 dB (outside CI)
     - 42.6 dB, ss_hot
     - 12.6 dB
     - ``rx``, RC (``wimnpath_rc``)
   * - Image rejection under mismatch, 5 samples
     - at least 25 dB
     - 40.9 dB (worst sample; 40.9 to 58.2 dB)
     - tt only
     - 15.9 dB
     - ``rx``, C
   * - Model gain less transistor gain, 1 MHz mode
     - within 1 dB
     - -0.06 dB
     - +0.22 dB, ss_hot
     - 0.78 dB
     - ``model``: model against a short run of the receiver, C
   * - Noise figure at 100 kHz, 1 MHz mode (stretch)
     - at most 7 dB
     - 15.3 dB
     - 16.5 dB, ff_hot
     - missed by 9.5 dB
     - ``model``, an estimate from ``.noise``
   * - Highest crossing of adjacent switch gates (``wimnpath_core``)
     - at most 1.0 V
     - 0.807 V
     - 0.925 V, ff_hot
     - 0.075 V
     - ``core``, RC
   * - Image rejection of the LO path alone, 30 seeds (``wimnpath_core``, own row)
     - at least 35 dB
     - 32.1 dB (worst seed; mean 43.9 dB, sigma 7.2 dB)
     - tt only
     - missed by 2.9 dB on one seed
     - ``lo_mismatch``, RC
   * - Sequencer testbench failures, unknown outputs after reset
     - 0
     - 0 (15,848 checks), 0 (9,080 samples)
     - logic, no corner
     - met
     - ``sequencer``, Icarus
   * - Sequencer routing violations, worst slack with 5 % derate
     - 0, at least 0 ns
     - 0, 0.250 ns (hold, fast corner)
     - slow and fast corners
     - 0.250 ns
     - ``flow``, stock OpenROAD flow

Conversion gain is referred to the available voltage of the 50 ohm source, half its EMF, so it carries
the input mismatch. Referred to the voltage at ``rf_in`` it is lower by ``20 log10 |2 Zin / (Zin + 50
ohm)|``, about 2 dB at ss_cold and ss_hot by the model's Zin in the table below.

The wake-up figures hold for ``wake`` 7 ns before a ``clk_ref`` edge and an RF phase of 0 degrees. A
later ``wake`` adds up to one ``clk_ref`` period (62.5 ns), and the RF phase about 0.08 us (``rx`` at
tt, 0 against 45 degrees, design notes), which takes ff_hot past 1 us.

Five samples do not bound the spread of image rejection under mismatch. The LO path alone gives
32.1 dB on one of 30 seeds, and the TIAs' gain mismatch adds to it.

The model's own figures in the 1 MHz mode (``model`` bench):

========  ===========  ================  ===============  ==============  ========
Corner    Model gain   Transistor gain   Model Zin        Model S11       NF
========  ===========  ================  ===============  ==============  ========
tt        29.47 dB     29.88 dB          48.1 - j32.5     -10.03 dB       15.3 dB
ss_cold   25.98 dB     26.66 dB          67.2 - j39.0     -9.24 dB        13.8 dB
ss_hot    26.62 dB     26.80 dB          68.9 - j39.3     -9.15 dB        16.2 dB
ff_hot    31.60 dB     32.00 dB          41.3 - j29.7     -9.84 dB        16.5 dB
========  ===========  ================  ===============  ==============  ========

The model gain is that of the weaker channel, and the transistor gain is the power mean of both, which
the agreement row compares with the model's own power mean. The model's S11 agrees with the ``rx``
bench within 0.1 dB at tt (-10.03 against -10.13 dB) and at ss_hot (-9.15 against -9.14 dB). The noise
figure misses its stretch limit. At 100 kHz the TIA gives most of the output noise at tt, mostly
flicker noise of its load and input devices, and above 1 MHz the estimate flattens at about 10.5 dB.

Wake-up and sleep
-----------------

The sequencer counts gated ``clk_ref`` cycles after ``wake`` has passed its two-flop synchroniser:

=====  ======================================  =============================
Step   Cycles after the synchronised ``wake``  Output
=====  ======================================  =============================
0      0                                       ``bias_en``
1      3                                       ``tia_en`` (also starts the LO input stages)
2      6                                       ``lo_en``
3      16 (1 MHz mode) or 44 (250 kHz mode)    ``ready``
=====  ======================================  =============================

``lo_en`` therefore rises 0.50 to 0.56 us after ``wake``, depending on where ``wake`` falls between
``clk_ref`` edges, and ``ready`` about 1.2 us (1 MHz mode) or 2.9 us (250 kHz mode) after it. When
``wake`` falls, ``lo_en`` and ``ready`` fall at once and ``tia_en`` and ``bias_en`` within three
``clk_ref`` edges, which is why ``clk_ref`` must run for four cycles more. In sleep the switches are
open, the divider is cleared, the TIA outputs are pulled to ``vss`` and every mirror line sits at a
rail. ``rst_n`` puts every output low at once.

.. image:: rx_tt_bw_mode_1.png

The picture shows the ``rx`` bench at tt in the 1 MHz mode: the receiver wakes from reset, and the
zero-IF tone steps its phase at each segment.

Curves
------

Conversion gain against offset, from the model at tt in both modes, with the transistor points of
the ``rx`` bench (gain at zero IF, and the -3 dB point at the measured bandwidth):

.. image:: model_gain_offset.png

S11 from 400 to 470 MHz with the LO at 433 MHz, from the model at tt and ss_hot:

.. image:: model_s11_frequency.png

The pad and ESD protection of a chip add capacitance at ``rf_in``, which the IP's own S11 row does not
carry. The curve gives S11 at 433 MHz against that shunt capacitance, from the model at tt and ss_hot:

.. image:: model_s11_shunt.png

At tt, 0.5 pF costs 0.87 dB of S11 (-9.16 dB) and 1 pF costs 1.6 dB (-8.40 dB). At ss_hot, the worst
corner of the ``rx`` bench for S11, the model reaches the -8 dB of the pin at 1.02 pF. A pad and ESD
protection of up to about 1 pF at ``rf_in`` therefore keep S11 within -8 dB at both corners that the
curve covers, on the capacitance-only core. With resistance extracted S11 at ss_hot is about 0.6 dB
worse (-8.57 dB in ``wimnpath_rc``), which by the same slope leaves about 0.5 pF.

Noise figure against offset in the 1 MHz mode. ngspice has no periodic noise analysis, so this is an
estimate: the TIA's noise from ``.noise`` and the source and switch noise, folded at every LO harmonic
by the model.

.. image:: model_nf_offset.png

Gain drop of the wanted signal against the level of a blocker 20 MHz away, at tt in the 1 MHz mode on
the transistors (``make blocker-sweep``, run once outside CI on the circuits of commit 20c371a; the
table is ``blocker_sweep.csv``):

.. image:: blocker_sweep.png

From -20 to -5 dBm the worse channel drops 0.19, 0.09, 0.44 and 0.92 dB. Drops below about 0.2 dB are
within the bench's own floor (0.07 to 0.10 dB in a run with the blocker at -60 and -50 dBm). The run
at 0 and +3 dBm gave no figure, because the I channel's read window at 0 dBm departs from a tone plus
offset by 2.58 %, more than the bench's 2 % limit.

Bandwidth of each mode at each corner:

.. image:: bandwidth_corners.png

Layout
------

Only the mixer core (``wimn_core``) is drawn, by a Magic script from the kit's device generators. It is
DRC clean and matches its schematic in LVS. The four slices sit in mirrored quadrants around the RF
hub, with vertical poly in every matched device, 60 um switches of 16 fingers of 3.75 um, tap rings
around the switches and supply labels on all four sides, and the 60 pF DC block above them. The core
measures 98 by 396 um. The receiver rows of ``wimnpath`` run its capacitance-only extraction, and the
gate crossing, the LO mismatch row and the rows of ``wimnpath_rc`` run its extraction with resistance.

.. image:: wimn_core_layout.png

The divider, TIAs and bias block are schematics with estimated wire loads. The sequencer goes through
the stock OpenROAD flow on sky130hd: 61 cells with devices (12 flip-flops, the clock gate, clock-tree
and pin buffers and 37 gates) on a 46.3 by 46.3 um block, routed with no violation. Against the 62.5 ns ``clk_ref`` with a 5 % derate, the setup slack is 47.8 ns
(slow corner, ss at 1.60 V and -40 C) and 49.3 ns (fast corner, ff at 1.95 V and -40 C), and the hold
slack 0.85 ns and 0.25 ns.

Verification
------------

CI builds the sequencer through the flow and the core's layout, runs the tests of the model and the
measurement code, and runs ``signoff run`` on three configurations: ``wimnpath`` (kind models, every
receiver row at the four corners on the capacitance-only core, the model, the sequencer's testbench
and flow), ``wimnpath_rc`` (kind models, gain, S11 and image rejection in the 1 MHz mode at ss_cold
and ss_hot on the core extracted with resistance) and ``wimnpath_core`` (kind analog, DRC, LVS and
extraction of the drawn core, its gate crossing and the LO mismatch row, with resistance). Each of
the four planted faults was caught in the same run:

=========================  ==========================================================  ========================
Fault                      Slip                                                        Caught by
=========================  ==========================================================  ========================
``miller_cap_unit``        TIA Miller capacitors drawn with the wrong unit             ``phase_margin_dm``
``lodiv_weak_complement``  divider's complement output pull-down at half width         ``core_gate_overlap``
``lo_label_order``         LO labels of the drawn core in the wrong order              LVS
``seq_gate_without_sync``  second synchroniser stage left out of the clock gate        ``sequencer_bench``
=========================  ==========================================================  ========================

What is not covered by CI:

- The crossed corners (``make crossed``) ran once outside CI, before the LO input stage and the core
  were redesigned. Its ``core`` part ran again on the 60 um core with resistance extracted, and the
  gates cross at 0.917 V at the highest of the six crossings (ss, -40 C, 1.98 V) and 0.926 V at the
  highest of all ten corners (ff_hot and ff_hot_lrc). The ``stability``, ``tia_startup`` and ``rx``
  parts were not run again.
- The blocker sweep above ran once outside CI on the circuits of commit 20c371a and was not run
  again on the present core. It has no figure at 0 dBm and above.
- Runs on the resistance extraction do not repeat exactly (``rc_runs_repeat`` in
  ``signoff/pending``), so the figures of ``wimnpath_rc`` carry a spread of about 0.2 dB of gain and
  several dB of image rejection at ss_cold.
- The noise figure is an estimate. ngspice has no periodic noise analysis, so the TIA's noise comes from
  ``.noise`` and is folded by the model, and the jitter of the LO is not in it.
- No bench carries the pad and ESD protection at ``rf_in``; the S11 curve against shunt capacitance
  stands for it.
- Only the mixer core is drawn. The divider, TIAs and bias block are simulated as schematics with
  estimated wire loads, and the sequencer's block has no KLayout DRC or LVS of its own (the flow's
  router reports no violation).
