Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through the plan and reported only faults they could show. The table keeps each finding with its
failing case, the fix that the plan took (or why none), and the test or run that covers it now. A second
reading of the plan added R12 to R15, a review of the first cut added R16 to R28, a review of the
landed IP added R29 to R38, and a reading of the documents added R39.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Asleep at tt, 1.98 V, 85 C with ``clk_ref`` running, eleven hd flip-flops clocked at 16 MHz draw
       about 4.5 uA, and a d_cosim sequencer draws nothing, so the sleep row would pass falsely.
     - ``clk_ref`` reaches the flip-flops through an hd clock gate. The ``sleep`` bench runs the
       synthesised sequencer as kit cells at transistor level.
     - ``sleep_current`` row (``sleep`` bench, synthesised netlist in the deck)
   * - R2
     - serious
     - RC of the bandwidth spans about 0.72 (ss_cold) to 1.34 (ff_hot) of tt, which nearly fills the
       +-30 % window, and the OTA's finite bandwidth lowers f3dB by a further 1 to 5 %.
     - ``Rf`` at least 2 um wide, ``Cf`` in large MIM units, the -3 dB point of the transistors centred
       at tt, OTA delay held under 2 % of RfCf.
     - ``bandwidth_250k`` and ``bandwidth_1m`` at every corner (``rx`` bench)
   * - R3
     - serious
     - A class-A output stage needs 0.8 to 1 mA per side for the second pole near 300 MHz that 55
       degrees of margin requires, which costs 8.1 to 9.6 mW in all.
     - Push-pull class-AB second stage, ``Cf`` bottom plates on the OTA input side, ``CL`` of 2 pF or
       less, bottom-plate estimate in the TIA schematic.
     - ``phase_margin_dm``, ``phase_margin_cm``, ``power``
   * - R4
     - serious
     - A 13 us run in the 250 kHz mode costs 22 to 33 CPU-minutes, and the whole CI about 300.
     - ``rx`` lasts 3.5 us (1 MHz mode) and 5 us (250 kHz mode), settling is fitted, image rejection
       is taken in the 1 MHz mode only, and the fault aims at the AC ``stability`` bench.
     - CI run time, recorded in the design notes
   * - R5
     - serious
     - Without an input capacitor, Zbb at the LO harmonics is tens of ohms, so Zin moves to about
       60 - j26 ohm and the gain falls about 1.4 dB below a model that uses Zbb at baseband only.
     - The model must evaluate Zbb at every harmonic. Rsw budgeted at 85 ohm at ss_hot, switch sized on
       the simulated S11.
     - ``s11`` and ``conversion_gain`` at every corner; ``model_agreement`` at every corner, whose
       model takes the TIA's impedance from 1 kHz to 20 GHz and evaluates it at 63 harmonics either side
   * - R6
     - moderate
     - Chopped blocker current near 413, 453 and 886 MHz passes through ``Cf`` into the output node,
       0.8 to 1 mA peak against a 0.6 mA class-A stage.
     - The class-AB output stage of R3.
     - ``blocker`` (tt), ``blocker_5dbm`` (stretch)
   * - R7
     - moderate
     - An I-to-Q edge skew of d widens the I pulses and narrows the Q pulses by d. 30 dB of image
       rejection allows about 23 ps in all.
     - Two identical TSPC flip-flops on a matched true and complement pair of ``clk_lo``.
     - ``function_typical``, ``function``, ``function_mismatch``; ``make crossed`` runs ss_cold at the
       ends of the accepted duty range (49.5 and 50.5 %) with 340 ps edges
   * - R8
     - moderate
     - If power-down opened the ``iref`` diode, the host's current would charge the pin towards the
       host's supply and dump that charge onto the mirrors at wake.
     - The diode stays connected. Since R13, the host's source is off while ``wake`` is low.
     - ``sleep_current``, ``wakeup``
   * - R9
     - moderate
     - In the 250 kHz mode ``ready`` would rise while the gain is still 1.8 to 2.9 dB short.
     - ``bw_sel`` goes to the sequencer, and ``ready`` waits 44 cycles in that mode (R20).
     - ``sequencer_bench`` (both modes, exact step counts)
   * - R10
     - moderate
     - The baseband common mode reaches the DC-block capacitor through the closed switches, which adds
       12 to 15 pF of common-mode load and couples the I and Q loops.
     - The common-mode probe closes all four switches with both TIAs live. The differential probe
       keeps them open.
     - ``phase_margin_cm``
   * - R11
     - moderate
     - With the TIA biased and its outputs held low, the CMFB winds up. Above about 0.8 V at ss_cold
       the input pair cuts off and ``Rf`` holds a stable wrong state.
     - ``tia_en`` gates the bias and the output pull-downs together, and a clamp keeps the common mode
       below the input pair's range.
     - ``wakeup`` at every corner, and a start from the high state at ss_cold (result below)
   * - R12
     - serious
     - The host stops ``clk_ref`` as ``wake`` falls. ``tia_en`` and ``bias_en`` wait for clock edges that
       never come, and about 2.65 mA flows for the whole sleep period.
     - The pin table requires 4 ``clk_ref`` cycles after ``wake`` falls. The ``sleep`` bench lets
       ``wake`` fall with every enable high and the LO running (0.14 us after ``lo_en``, before
       ``ready``, to keep the run short), gives exactly 4 cycles, then stops the clock.
     - ``sleep_current``
   * - R13
     - serious
     - The ``iref`` diode sinks the host's 10 uA in sleep, outside the current that the bench measured.
     - The host switches ``iref`` off while ``wake`` is low. The benches start it with ``wake``, and
       the sleep current adds the current into ``iref`` to that into ``vdd``.
     - ``sleep_current``, ``wakeup``
   * - R14
     - serious
     - A wake pulse shorter than the synchroniser closes the clock gate with a 1 left in a synchroniser
       flip-flop, so ``bias_en`` stays high or the next wake starts from a stale state.
     - Both synchroniser flip-flops are terms of the clock gate's enable.
     - ``sequencer_bench`` (wake pulses of one to three cycles at four clock phases), and the planted
       fault ``seq_gate_without_sync``, which drops the second stage from the gate's enable
   * - R15
     - moderate
     - The I-to-Q delay equals the high time of ``clk_lo``, so a 45 % duty clock costs about 9 degrees
       of quadrature and image rejection falls to about 22 dB.
     - The pin table gives ``clk_lo`` a duty range of 49.5 to 50.5 %, from ``rx`` runs at tt that gave
       25.5 dB at 48.5 % (first cut), and 30.2 dB at 49.25 % and 34.7 dB at 50.75 % (1.8 pF output
       capacitors). The ``rx`` bench drives ``clk_lo`` at 49.5 %, the worse end at tt.
     - ``function_typical``, ``function``, ``function_mismatch``

Second review, after the first cut
----------------------------------

The first cut was read again with its netlists and waveforms, and its ``rx`` method was cross-checked by
low-IF tones read by a DFT. R16 to R28 continue the numbering. Where a figure of the review came from
short runs of single blocks outside the project, our own shortest run that confirms it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - serious
     - The 1 MHz mode gave 698.6 kHz at ff_hot against 700 kHz, and 1258 kHz at ss_cold. Both modes
       share ``Rf``, and the 250 kHz mode sat at 320.0 of 325 kHz at ss_cold.
     - ``Rf`` 1.7 % lower and the ``Cf`` bank 73 units instead of 70, which centres both modes
       together. The windows are read again on the extracted core.
     - ``bandwidth_1m``, ``bandwidth_250k`` at every corner
   * - R17
     - serious
     - CI took 178 to 281 CPU-minutes, 90 to 140 minutes on a two-core machine.
     - Wake-up shortened (R18), so the first segment of every ``rx`` run is fitted and ends at 1.2 us
       (1 MHz mode) or 1.3 us (250 kHz mode), later segments of 0.25 us and 0.5 us (0.45 us and
       0.9 us until the third review), a shorter ``blocker`` bench, a ``sleep`` deck that runs once, faults on the ``stability``, ``core`` and ``sequencer`` benches and the
       layout, a model whose receiver run lasts 0.85 us (1.0 us since the 60 um core), and the tests and the core's configuration
       run beside the build.
     - CI's ``times`` line and the run-time table of the design notes
   * - R18
     - serious
     - Wake-up 1.85 us at ff_hot. The class-AB gates were kicked above vdd at ``tia_en`` and drained
       through 200 kohm for about 1 us. Confirmed by ``tia_startup`` from sleep (output common mode
       within 20 mV of ``vcm`` 0.91 to 1.22 us after ``wake``).
     - A start window of 126 to 150 ns after ``tia_en`` ties the gates to a 70 uA ``vbp2`` branch. A
       timer charged from the bias mirror sets the window, so the slow corners get the longest one.
       No precharge of ``rf`` was needed.
     - ``wakeup`` at every corner, ``tia_startup`` at every corner
   * - R19
     - serious
     - A precharge through the NAND3 slices would put a series device on the pulse-ending edge.
     - No precharge is used (R18), so the slices are unchanged.
     - ``core_gate_overlap``
   * - R20
     - moderate
     - ``ready`` came 24 cycles after the synchronised ``wake`` while the gain settled only at 1.85 us.
     - ``ready`` counts set from the slowest wake-up measured after R18, with margin. ``rx`` prints
       the gain error at the ``ready`` edge in the 1 MHz mode.
     - ``rx`` (``ready_error_db``), ``sequencer_bench`` (16 and 44 cycles)
   * - R21
     - moderate
     - A DC switch resistance misses the conduction that the skewed gate edges cut off.
     - The model takes the switch conductance from a transient of the extracted core.
     - ``model_agreement`` at every corner, from two runs of the core with opposite baseband steps
   * - R22
     - moderate
     - S11 at ss_hot was 0.7 dB from its limit on the schematic, and the drawn core adds capacitance at
       ``rf``.
     - The trunk is drawn short on met4, with the DC block's met3 plate on ``rf_in``. The extraction
       gives 84 fF on ``rf``, against the 100 fF estimate.
     - ``s11`` at every corner on the extracted core
   * - R23
     - moderate
     - Three fitted RF phases determine the I/Q map exactly, so any error of a fitted final value goes
       straight into it.
     - The first segment is fitted too, from 300 ns after ``lo_en``, so four phases over-determine the
       map, and ``rx`` prints its residual (``map_residual_pct``).
     - ``function``, ``function_mismatch``, tests of the measurement code
   * - R24
     - moderate
     - At entry into sleep the class-AB gates were dragged low, so the output pfets drove the outputs
       against the pull-downs.
     - A pfet from each gate to vdd, gated by ``tia_en``.
     - ``sleep`` bench, ``entry_charge_nc``
   * - R25
     - serious
     - The two legs of the clock splitter switched at different input levels, so the I and Q pulse
       widths parted as the ``clk_lo`` edges slowed. Confirmed by a scratch deck of the divider and
       core (16.4 ps at tt and 33.7 ps at ss_cold with 150 ps edges).
     - Two AC-coupled stages, each biased at its own threshold by a replica, give both legs one
       on-chip edge taken at the middle of the input swing. The pin takes edges up to 340 ps (a plain
       sine) with a duty of 49.5 to 50.5 %, and every ``rx`` run uses 340 ps edges.
     - ``function`` at every corner; ``make crossed`` runs ss_cold at both duty ends
   * - R26
     - minor
     - ``XMTE`` was 11 mV from leaving saturation at ss, -40 C, 1.62 V with high R, because both
       degeneration resistors carried the tail current.
     - The tail is split in two halves, one to each source, and one 20 kohm resistor joins the sources,
       so it carries no bias current. The margin is 202 mV in both cases (operating point).
     - ``phase_margin_cm``, ``make crossed``
   * - R27
     - moderate
     - No bench carries the pad and ESD capacitance at ``rf_in``.
     - The datasheet gives S11 at 433 MHz against shunt capacitance at ``rf_in`` (0 to 1 pF) at tt
       and ss_hot from the model.
     - Datasheet curve (``doc/model_s11_shunt.png``)
   * - R28
     - moderate
     - The ``blocker`` bench read a zero-IF step, on which the offset that the blocker brings settles,
       and took I and Q together.
     - The wanted tone sits 1 MHz above the LO at -40 dBm and is read in three 1 us windows (no
       blocker, -10 dBm, -5 dBm). Each window is fitted with the tone, its harmonics, DC and drift, and
       the figure is the drop of the worse channel. The blocker ramps up over two periods of the
       20 MHz beat, because a step kicked the outputs by about 90 mV.
     - ``blocker``, ``blocker_5dbm``

Third review, of the landed IP
------------------------------

Three readers took one view each of the landed IP: the transistor circuits, the drawn core (with a
resistance extraction) and the model. One ``rx`` run on the core extracted with resistance followed.
R29 to R38 continue the numbering. R33 to R35 concern the noise figure and are open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R29
     - serious
     - With resistance extracted the gates crossed at 1.017 V at tt and 1.033 V at ss_cold against
       1.0 V. The 7.5 um switch fingers were contacted at one end and the driver stages joined by
       local-interconnect straps, so each gate sat 1.7 to 1.8 kohm from its driver.
     - Fingers of 3.75 um, gates joined on m1 bars at both ends of the fingers and by an m3 strap
       beside the switch, every driver stage joined on m1 and m2 (64 ohm from the last inverter to all
       gates of a 60 um switch). The core's
       configuration extracts resistance (``parasitics = "rc"``), so ``core_gate_overlap`` is judged
       with gate resistance.
     - ``core_gate_overlap`` at the four locked corners on the resistance extraction, ``make crossed``
       at six more
   * - R30
     - serious
     - At ss, -40 C, 1.98 V the gates crossed at 1.15 V. The NAND3 output rose through one 0.84 um pfet
       more slowly than its stack fell, so the pulse-ending path was the slower one. The cause written
       in ``signoff/pending`` (lagging ``ib`` and ``qb``) was wrong.
     - The NAND3 pfets at 1.5 um and its stack at 2.1 um, inv1 p at 1.65 um, inv2 at 3.3/7.2 um and
       inv3 at 16.8/24 um for the 60 um switches. Adjacent gates cross at 0.42 to 0.47 of vdd with
       resistance extracted, 0.926 V at the highest (ff_hot, ff_hot_lrc). The open item is closed.
     - ``make crossed`` (``core`` at ten corners), ``core_gate_overlap``
   * - R31
     - serious
     - Each input inverter was biased by a separate replica, so threshold mismatch became duty error.
       In three mismatch seeds at tt a 0.3 V sine gave 48.8 to 51.4 % duty and I/Q edges up to 28 ps
       off quadrature. At ss, -40 C, 1.62 V the first stage swung only from 0.21 to 1.03 V.
     - The first inverter (lvt) is biased through 40 kohm from its own output, the second is DC coupled
       with the same ratio, and a duty loop trims a third stage so that the average of ``clk_in`` sits
       at half the supply. The pin takes a sine of 0.2 V peak at ss, -40 C, 1.62 V (0.15 V checked at
       every corner). The stages and loop draw 105 to 203 uA. On 30 seeds at tt the loop's offset
       leaves one seed under the LO path's own 35 dB, which is open.
     - ``lo_image_rejection_mismatch`` (30 samples at tt), ``function``, ``function_mismatch``
   * - R32
     - moderate
     - The four slices were one cell turned by 0, 90, 180 and 270 degrees, so the I devices had
       vertical poly and the Q devices horizontal.
     - Mirrored quadrants with vertical poly everywhere, the start and stop pins swapped in the NAND3
       wiring of the 90 and 270 degree slices.
     - layout script, LVS (``lo_label_order`` fault)
   * - R33
     - serious
     - Noise figure 15.3 dB at tt against the 7 dB stretch row. The TIA's loads give 65 % of its input
       noise at 100 kHz, the pair 29 %.
     - Open: a first stage sized from a noise budget.
     - ``noise_figure`` (stretch), ``noise_figure_stretch`` in ``signoff/pending``
   * - R34
     - serious
     - The model adds the TIA's en and in as independent sources. The correlation at 100 kHz is 0.74,
       and the noise figure reads about 0.6 dB low.
     - Open: a third source resistance and the correlation term.
     - not yet covered
   * - R35
     - moderate
     - ``model_agreement`` can't see the noise folding, and no run checks the baseband source impedance
       that sets most of the noise figure.
     - Open: the source impedance seen by the I TIA at transistor level, beside the model's.
     - not yet covered
   * - R36
     - minor
     - The extraction counts 2.65 pF of m4 over the DC block's m3 plates in parallel with its 60 pF.
     - Noted where the DC block is quoted (2.72 pF on the redrawn core, 4.5 %).
     - design notes, "Mixer core layout"
   * - R37
     - minor
     - The core had its supply pins on one side and no ring around the switches.
     - Supply labels on all four sides of the rings, tap rings around each switch that together
       surround the quad, tap islands along the rails.
     - layout script, LVS, DRC
   * - R38
     - serious
     - The receiver rows were signed off on the capacitance-only core. With resistance, S11 at ss_hot
       was -7.47 dB against -8 dB, and the gain fell 1.2 to 1.4 dB.
     - The R29 repairs, then 60 um switches (three recorded attempts in the design notes). The RF
       path's added resistance fell from 14.6 to 7.9 ohm, and the part through a switch from 7.3 to
       5.7 ohm. With resistance, S11 at ss_hot is
       -8.57 dB and every receiver row is met at tt, ss_cold, ss_hot and ff_hot in the 1 MHz mode and
       at ss_hot in the 250 kHz mode. Resistance still moves gain by about 0.5 dB and S11 by about
       0.6 dB, and costs three times the run time, so ``wimnpath_rc`` runs the slow corners on it in
       CI, and the receiver's own configuration stays on the capacitance-only core.
     - ``wimnpath_rc`` (gain, S11 and image rejection at ss_cold and ss_hot), ``rx`` runs
       with resistance at tt and ff_hot (design notes), ``rx_capacitance_only`` in
       ``signoff/pending``
   * - R39
     - moderate
     - Wake-up was claimed under 1 us, five mismatch samples stood for the spread, and the gain's
       reference voltage was unnamed.
     - Stated under both results tables.
     - datasheet, README

Recorded runs
-------------

- R11, start from the high state. The ``tia_startup`` deck, which CI runs at every corner, holds a
  copy of both TIAs on the open switch quad with their inputs and outputs started at vdd. In the
  first cut at ss_cold the output common mode came back to within 20 mV of ``vcm`` in 44 ns (1 MHz
  mode) and 51 ns (250 kHz mode). With the start window of R18 it takes 74 ns at ss_cold, 65 ns at
  ss_hot, 180 ns at tt and 538 ns at ff_hot in the 1 MHz mode (``tia_startup`` runs of the working
  tree before the bandwidth was centred). A copy of the TIA without the clamp stayed at 1.62 V in a
  scratch run outside the project, which is not kept.
- R12 and R14, sequencer. Directed Icarus runs of the RTL in a scratch folder outside the project (not
  kept) showed that three
  ``clk_ref`` rising edges after the fall of ``wake`` clear every output and close the gate, so the pin
  table asks for four. Wake pulses of one, two and three cycles from sleep, each at three clock phases,
  all ended asleep with the gate closed. With ``clk_ref`` stopped as ``wake`` falls, ``bias_en`` and
  ``tia_en`` stay high, which is the case that the pin-table rule covers.
