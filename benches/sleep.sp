wimnpath sleep: reception, fall of wake, the required clk_ref cycles, then sleep with clk_ref stopped
.include ../cells/wimn_rx.spice
.include ../build/seq/wimn_seq.spice
.include receiver_setup.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param bw_mode=1
.param duty=0.5
* wake falls 0.14 us (60 LO periods) after lo_en, with every enable high and
* the LO running. Each 0.1 us of LO activity costs about 100 s in this deck,
* which also simulates the sequencer as kit cells, and the run sets CI's wall
* time.
.param twake_fall=0.65u
.param cycles_after_wake=4

* RF SOURCE
* The antenna stays connected with no signal.
vrfsource rf_src 0 0

.tran 200p 2u 0 200p
.meas tran lo_en_high when v(xdut.lo_en)={vdd/2} rise=1
.meas tran lo_en_low when v(xdut.lo_en)={vdd/2} fall=1
.meas tran bias_en_low when v(xdut.bias_en)={vdd/2} fall=1

.control
save i(vdd) i(viref) v(xdut.lo_en) v(xdut.bias_en) v(xdut.tia_en)
run

* CURRENT ASLEEP
* The current into iref counts too, since the host's source feeds it.
meas tran vdd_current avg i(vdd) from=1.5u to=2u
meas tran iref_current avg i(viref) from=1.5u to=2u
let vdd_ua = -vdd_current*1e6
let iref_ua = iref_current*1e6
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
