wimnpath sleep: reception, fall of wake, the required clk_ref cycles, then sleep with clk_ref stopped
.include ../cells/wimn_rx.spice
.include ../build/seq/wimn_seq.spice
.include receiver_setup.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param bw_mode=1
.param duty=0.5
* wake falls 0.2 us after lo_en, with every enable high and the LO running.
* Falling after ready instead would add 1.1 us of LO activity to a deck that
* also simulates the sequencer as kit cells.
.param twake_fall=0.75u
.param cycles_after_wake=4

* RF SOURCE
* The antenna stays connected with no signal.
vrfsource rf_src 0 0

.tran 200p 2u 0 200p
.meas tran lo_en_high when v(xdut.lo_en)={vdd/2} rise=1
.meas tran lo_en_low when v(xdut.lo_en)={vdd/2} fall=1
.meas tran bias_en_low when v(xdut.bias_en)={vdd/2} fall=1

.control
save i(vdd) i(viref) v(xdut.lo_en) v(xdut.bias_en)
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
.endc
.end
