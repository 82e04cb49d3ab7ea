wimnpath sleep: reception, fall of wake, the required clk_ref cycles, then sleep with clk_ref stopped
.include ../cells/wimn_rx.spice
.include ../build/seq/wimn_seq.spice
.include receiver_setup.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param bw_mode=1
.param duty=0.5
* wake falls 0.14 us (60 LO periods) after lo_en, with every enable high and
* the LO running. Each 0.1 us of LO activity costs about 50 s in this deck,
* which also simulates the sequencer as kit cells.
.param twake_fall=0.65u
.param cycles_after_wake=4
.csparam half_supply={vdd/2}

* RF SOURCE
* The antenna stays connected with no signal.
vrfsource rf_src 0 0

.tran 200p 1.5u 0 200p

.control
save i(vdd) i(viref) v(xdut.lo_en) v(xdut.bias_en) v(xdut.tia_en)
run

* SEQUENCE
* Every measure stays in the control section. A .meas card beside a run in
* the control section makes ngspice in batch mode simulate the deck twice.
meas tran lo_en_high when v(xdut.lo_en)=$&half_supply rise=1
meas tran lo_en_low when v(xdut.lo_en)=$&half_supply fall=1
meas tran bias_en_low when v(xdut.bias_en)=$&half_supply fall=1

* CURRENT ASLEEP
* The current into iref counts too, since the host's source feeds it. The
* window opens 83 ns after the last clk_ref edge and lasts exactly 433 LO
* periods. clk_lo keeps running and swings i(vdd) by some 30 uA either way,
* so the charge is taken with meas integ, which interpolates the ends of the
* window. meas avg does not, and it read 0.7 % more when the points at the
* ends of the window moved by a rounding error.
meas tran vdd_charge integ i(vdd) from=1u to=1.5u
meas tran iref_charge integ i(viref) from=1u to=1.5u
let vdd_ua = -vdd_charge/0.5e-6*1e6
let iref_ua = iref_charge/0.5e-6*1e6
let total_ua = vdd_ua + iref_ua
echo "vdd_current_ua = $&vdd_ua"
echo "iref_current_ua = $&iref_ua"
echo "current_ua = $&total_ua"

* ENTRY INTO SLEEP
* Charge from vdd over 0.4 us from the fall of tia_en, which holds the
* shutdown of both TIAs and the fall of bias_en. Nothing is subtracted, since
* the current before the fall is not in the window and sleep adds under 1 fC.
let half_vdd = vecmax(v(xdut.bias_en)) / 2
let tia_en_fall = -1
meas tran tia_en_fall when v(xdut.tia_en)=$&half_vdd fall=1
if tia_en_fall > 0
  let entry_end = tia_en_fall + 0.4e-6
  meas tran entry_charge integ i(vdd) from=$&tia_en_fall to=$&entry_end
  meas tran entry_peak min i(vdd) from=$&tia_en_fall to=$&entry_end
  let entry_nc = -entry_charge * 1e9
  let entry_ma = -entry_peak * 1e3
  echo "entry_charge_nc = $&entry_nc"
  echo "entry_peak_ma = $&entry_ma"
else
  echo "no entry figures: tia_en never falls"
end
.endc
.end
