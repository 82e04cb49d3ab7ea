wimnpath model: capacitances of the RF nodes of the extracted core at 433 MHz
.include header.spice
.include netlist.spice

.param vcm=0.54

* The LO inputs are static. In the copy xon only the 0-degree gate is high.
vdd vdd 0 {vdd}

* SWITCHES OPEN, RF_IN DRIVEN
vin_off rf_in_off 0 dc 0 ac 1
xoff rf_in_off 0 vdd 0 vdd 0 bb0_off bb90_off bb180_off bb270_off vdd 0 wimn_core
vb0_off bb0_off 0 {vcm}
vb90_off bb90_off 0 {vcm}
vb180_off bb180_off 0 {vcm}
vb270_off bb270_off 0 {vcm}
.ic v(xoff.rf)={vcm}

* 0-DEGREE SWITCH CLOSED, RF_IN DRIVEN
vin_on rf_in_on 0 dc 0 ac 1
xon rf_in_on vdd 0 0 vdd vdd bb0_on bb90_on bb180_on bb270_on vdd 0 wimn_core
vb0_on bb0_on 0 {vcm}
vb90_on bb90_on 0 {vcm}
vb180_on bb180_on 0 {vcm}
vb270_on bb270_on 0 {vcm}

* SWITCHES OPEN, BB0 DRIVEN
vin_bb rf_in_bb 0 0
xbb rf_in_bb 0 vdd 0 vdd 0 bb0_bb bb90_bb bb180_bb bb270_bb vdd 0 wimn_core
vb0_bb bb0_bb 0 dc {vcm} ac 1
vb90_bb bb90_bb 0 {vcm}
vb180_bb bb180_bb 0 {vcm}
vb270_bb bb270_bb 0 {vcm}
.ic v(xbb.rf)={vcm}

.control
set num_threads=1
ac lin 1 433meg 433meg
* currents out of each driving source, and the internal rf node
let i_off = -i(vin_off)
let v_off = v(xoff.rf)
let i_on = -i(vin_on)
let v_on = v(xon.rf)
let i_bb = -i(vb0_bb)
let i_off_re = real(i_off)
let i_off_im = imag(i_off)
echo "i_off_re = $&i_off_re"
echo "i_off_im = $&i_off_im"
let v_off_re = real(v_off)
let v_off_im = imag(v_off)
echo "v_off_re = $&v_off_re"
echo "v_off_im = $&v_off_im"
let i_on_re = real(i_on)
let i_on_im = imag(i_on)
echo "i_on_re = $&i_on_re"
echo "i_on_im = $&i_on_im"
let v_on_re = real(v_on)
let v_on_im = imag(v_on)
echo "v_on_re = $&v_on_re"
echo "v_on_im = $&v_on_im"
let i_bb_re = real(i_bb)
let i_bb_im = imag(i_bb)
echo "i_bb_re = $&i_bb_re"
echo "i_bb_im = $&i_bb_im"
.endc
.end
