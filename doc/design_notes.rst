Design notes
============

These notes keep each design failure met on the first cut, with its cause and fix, and the run time of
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
- The MIM bottom-plate estimate of the DC block was first 10 % of its capacitance (6 pF on ``rf_in``),
  which took S11 from -10.9 dB to -5.1 dB in a quick estimate with resistive baseband loads. The met3
  plate's capacitance to substrate in the kit's extraction rules (12.4 aF/um2 and 41 aF/um) gives about
  0.6 pF for 33 plates of 30 um, which is the estimate now in the cell.

LO input stage
--------------

The widths below are the mean widths at vdd/2 of the I pulses (0 and 180 degrees) less those of the Q
pulses (90 and 270 degrees), from a scratch deck of the divider and the core with resistive baseband
loads, outside the project. About +7 ps reads as balanced, because the gate width at vdd/2 is not the
conduction width.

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

Sequencer
---------

- The first synthesis used a power-management cell (``lpflow_inputiso1p_1``) as an OR gate, since abc
  may pick any cell of the Liberty. The script excludes the lpflow and probe cells.
- A transient of the synthesised netlist stopped with "Timestep too small" at a ``clk_ref`` breakpoint,
  at 27 C and 85 C alike, and Gear, a shunt and KLU did not help. A 50 ps maximum step cures it, so the
  ``sleep`` bench uses one.
- The first netlist converter dropped underscores, so a Yosys name such as ``_01_`` became ``01``, which
  ngspice can take as ground. The converter now keeps the name, prefixes ``n`` where it does not begin
  with a letter, and refuses names that would merge in ngspice, which ignores case.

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
  block then takes about 0.45 us to charge. The first segment now lasts 2.0 us, which the limit of
  2 us needs anyway, and its final value is taken from the I/Q map of the later segments rather than
  from a fit of its own tail, which the charging of the DC block had distorted.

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

Run time of the benches in CI (``.ci/run`` on a clean clone of commit a6a34f9, eight cores, each
ngspice run on one thread while eight ran at once, so wall time per run is about its CPU time):

=================================  ===============  ==========  ===================================
Run                                Simulated time   Time        CPU-minutes per simulated us
=================================  ===============  ==========  ===================================
``rx`` 1 MHz mode, tt              3.95 us          1080 s      4.6
``rx`` 1 MHz mode, other corners   3.95 us          903-1037 s  3.8 to 4.4
``rx`` 250 kHz mode, tt            5.0 us           1366 s      4.6
``rx`` 250 kHz mode, other corners 5.0 us           1132-1340 s 3.8 to 4.5
``sleep``, tt, 1.98 V, 85 C        2.0 us           487 s       4.1
``stability``, one mode and temp   AC               8 s
``blocker``, tt                    6.8 us           1718 s      4.2
=================================  ===============  ==========  ===================================

The budget was 3.5 us for the 1 MHz mode, 5 us for the 250 kHz mode and 200 CPU-minutes for the whole
of CI. The 1 MHz run lasts 3.95 us, 0.45 us over, because the DC block takes about 0.45 us to charge
after ``lo_en`` and the wake-up segment must end settled. The whole CI took 45 minutes of wall time
and 281 CPU-minutes, 41 % over the budget. It misses the budget because the receiver costs about 4.5 CPU-minutes per simulated microsecond rather than the 1.7
of the plan's calibration deck: it holds about 120 analog MOSFETs and four kit buffers, its LO edges
force steps of about 25 ps on average while the LO runs, and the mismatch row adds five runs of the
1 MHz mode.

Bandwidth window
----------------

- Attempt 1 (the CI run above): with ``Rf`` at 3.93 kohm the 1 MHz mode gave 1258 kHz at ss_cold and
  698.6 kHz at ff_hot, 0.2 % under the window. The 250 kHz mode gave 320.0 kHz at ss_cold and 183.1 kHz
  at ff_hot. The 1 MHz mode wants ``Rf`` 1.7 % lower, which would take the 250 kHz mode to about
  325 kHz at ss_cold, the edge of its window. The next attempt lowers ``Rf`` by 1.7 % and widens the
  ``Cf`` bank by 3 % (70 to 73 units), which by scaling gives about 1279 and 711 kHz in the 1 MHz mode
  and 316 and 181 kHz in the 250 kHz mode. It has not been run.
