wimnpath TIA loop stability, differential and common-mode phase margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/wimn_tia.spice
.include ../cells/wimn_bias.spice

.param vdd=1.8
.param bw_mode=1

* RECEIVER SLICE
* Bias, both TIAs, the drawn mixer core with its DC block and source, and the
* output loads. Every LO input of the core is tied to sw_gate, so its NAND3
* slices hold all four switches open (0) or closed (vdd). The loop is broken
* at the series resistor between each OTA output (xtia.ota_out*) and its
* output pin, so every copy exposes both sides of that resistor to the
* injections below.
.subckt stb_slice sw_gate vdd
vref_sup ref_sup 0 1.8
iref_src ref_sup iref 10u
r_ref_shunt ref_sup iref 10meg
c_ref_shunt ref_sup iref 0.5p
xbias iref vdd ibias_i ibias_q vcm vdd 0 wimn_bias
xtia_i bb0 bb180 out_ip out_in vcm ibias_i vdd bw_sel vdd 0 wimn_tia
xtia_q bb90 bb270 out_qp out_qn vcm ibias_q vdd bw_sel vdd 0 wimn_tia
vbw bw_sel 0 {bw_mode*vdd}
xcore ant sw_gate sw_gate sw_gate sw_gate sw_gate bb0 bb90 bb180 bb270 vdd 0 wimn_core
r_source ant 0 50
c_load_ip out_ip 0 1p
c_load_in out_in 0 1p
c_load_qp out_qp 0 1p
c_load_qn out_qn 0 1p
.ends stb_slice

* PROBE COPIES
* Differential: switches open, I and Q injected together (their differential
* loops do not couple). Common mode: switches closed, one TIA injected at a
* time while the other stays live.
vsup vdd 0 {vdd}
vsw_on sw_on 0 {vdd}
xdm_x 0 vdd stb_slice
xdm_y 0 vdd stb_slice
xcmi_x sw_on vdd stb_slice
xcmi_y sw_on vdd stb_slice
xcmq_x sw_on vdd stb_slice
xcmq_y sw_on vdd stb_slice

* OTA side of the break
idm_x_ip 0 xdm_x.xtia_i.ota_outp dc 0 ac 1
idm_x_in xdm_x.xtia_i.ota_outn 0 dc 0 ac 1
idm_x_qp 0 xdm_x.xtia_q.ota_outp dc 0 ac 1
idm_x_qn xdm_x.xtia_q.ota_outn 0 dc 0 ac 1
icmi_x_p 0 xcmi_x.xtia_i.ota_outp dc 0 ac 1
icmi_x_n 0 xcmi_x.xtia_i.ota_outn dc 0 ac 1
icmq_x_p 0 xcmq_x.xtia_q.ota_outp dc 0 ac 1
icmq_x_n 0 xcmq_x.xtia_q.ota_outn dc 0 ac 1

* load side of the break
idm_y_ip 0 xdm_y.out_ip dc 0 ac 1
idm_y_in xdm_y.out_in 0 dc 0 ac 1
idm_y_qp 0 xdm_y.out_qp dc 0 ac 1
idm_y_qn xdm_y.out_qn 0 dc 0 ac 1
icmi_y_p 0 xcmi_y.out_ip dc 0 ac 1
icmi_y_n 0 xcmi_y.out_in dc 0 ac 1
icmq_y_p 0 xcmq_y.out_qp dc 0 ac 1
icmq_y_n 0 xcmq_y.out_qn dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* Every output common mode must sit near vcm before the loop gain means
* anything, so a copy that settled elsewhere blocks both figures.
op
let cm_worst = 0
let cm_off = abs((v(xdm_x.out_ip) + v(xdm_x.out_in)) / 2 - v(xdm_x.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xdm_x.out_qp) + v(xdm_x.out_qn)) / 2 - v(xdm_x.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xdm_y.out_ip) + v(xdm_y.out_in)) / 2 - v(xdm_y.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xdm_y.out_qp) + v(xdm_y.out_qn)) / 2 - v(xdm_y.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmi_x.out_ip) + v(xcmi_x.out_in)) / 2 - v(xcmi_x.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmi_x.out_qp) + v(xcmi_x.out_qn)) / 2 - v(xcmi_x.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmi_y.out_ip) + v(xcmi_y.out_in)) / 2 - v(xcmi_y.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmi_y.out_qp) + v(xcmi_y.out_qn)) / 2 - v(xcmi_y.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmq_x.out_ip) + v(xcmq_x.out_in)) / 2 - v(xcmq_x.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmq_x.out_qp) + v(xcmq_x.out_qn)) / 2 - v(xcmq_x.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmq_y.out_ip) + v(xcmq_y.out_in)) / 2 - v(xcmq_y.vcm))
let cm_worst = max(cm_worst, cm_off)
let cm_off = abs((v(xcmq_y.out_qp) + v(xcmq_y.out_qn)) / 2 - v(xcmq_y.vcm))
let cm_worst = max(cm_worst, cm_off)
let op_ok = cm_worst lt 0.1
set op_ok = $&op_ok
if op_ok eq 0
  echo "an output common mode is $&cm_worst V off vcm"
end

ac dec 40 1k 10g

* LOOP GAIN
* The x and y responses are the impedance matrix z of the port pair across
* the series resistor. T = (z21 - z12) / (z11 + z22 - 2 z21) is Middlebrook's
* double-injection loop gain (Tv Ti - 1) / (Tv + Ti + 2) for an ideal break at
* that point. The resistor's admittance cancels out of it, so the bench needs
* no resistor value and measures the loop with the resistor shorted.
let z11 = v(xdm_x.xtia_i.ota_outp) - v(xdm_x.xtia_i.ota_outn)
let z21 = v(xdm_x.out_ip) - v(xdm_x.out_in)
let z12 = v(xdm_y.xtia_i.ota_outp) - v(xdm_y.xtia_i.ota_outn)
let z22 = v(xdm_y.out_ip) - v(xdm_y.out_in)
let t_dm_i = (z21 - z12) / (z11 + z22 - 2 * z21)

let z11 = v(xdm_x.xtia_q.ota_outp) - v(xdm_x.xtia_q.ota_outn)
let z21 = v(xdm_x.out_qp) - v(xdm_x.out_qn)
let z12 = v(xdm_y.xtia_q.ota_outp) - v(xdm_y.xtia_q.ota_outn)
let z22 = v(xdm_y.out_qp) - v(xdm_y.out_qn)
let t_dm_q = (z21 - z12) / (z11 + z22 - 2 * z21)

let z11 = v(xcmi_x.xtia_i.ota_outp) + v(xcmi_x.xtia_i.ota_outn)
let z21 = v(xcmi_x.out_ip) + v(xcmi_x.out_in)
let z12 = v(xcmi_y.xtia_i.ota_outp) + v(xcmi_y.xtia_i.ota_outn)
let z22 = v(xcmi_y.out_ip) + v(xcmi_y.out_in)
let t_cm_i = (z21 - z12) / (z11 + z22 - 2 * z21)

let z11 = v(xcmq_x.xtia_q.ota_outp) + v(xcmq_x.xtia_q.ota_outn)
let z21 = v(xcmq_x.out_qp) + v(xcmq_x.out_qn)
let z12 = v(xcmq_y.xtia_q.ota_outp) + v(xcmq_y.xtia_q.ota_outn)
let z22 = v(xcmq_y.out_qp) + v(xcmq_y.out_qn)
let t_cm_q = (z21 - z12) / (z11 + z22 - 2 * z21)

let mag_dm_i = db(t_dm_i)
let mag_dm_q = db(t_dm_q)
let mag_cm_i = db(t_cm_i)
let mag_cm_q = db(t_cm_q)
let ph_dm_i = cph(t_dm_i) * 180 / pi
let ph_dm_q = cph(t_dm_q) * 180 / pi
let ph_cm_i = cph(t_cm_i) * 180 / pi
let ph_cm_q = cph(t_cm_q) * 180 / pi

* PHASE MARGIN
* A failed measure keeps the value it had, so each crossing starts negative
* and a figure is printed only when all its crossings were found.
let fu_dm_i = -1
let fu_dm_q = -1
let fu_cm_i = -1
let fu_cm_q = -1
meas ac fu_dm_i when mag_dm_i=0 fall=1
meas ac fu_dm_q when mag_dm_q=0 fall=1
meas ac fu_cm_i when mag_cm_i=0 fall=1
meas ac fu_cm_q when mag_cm_q=0 fall=1
meas ac pu_dm_i find ph_dm_i when mag_dm_i=0 fall=1
meas ac pu_dm_q find ph_dm_q when mag_dm_q=0 fall=1
meas ac pu_cm_i find ph_cm_i when mag_cm_i=0 fall=1
meas ac pu_cm_q find ph_cm_q when mag_cm_q=0 fall=1
meas ac lg20m_dm_db find mag_dm_i at=20e6

if $op_ok > 0 and fu_dm_i > 0 and fu_dm_q > 0
  let pm_dm = 180 + min(pu_dm_i, pu_dm_q)
  echo "pm_dm_deg = $&pm_dm"
else
  echo "no differential phase margin: operating point or unity crossing missing"
end
if $op_ok > 0 and fu_cm_i > 0 and fu_cm_q > 0
  let pm_cm = 180 + min(pu_cm_i, pu_cm_q)
  echo "pm_cm_deg = $&pm_cm"
else
  echo "no common-mode phase margin: operating point or unity crossing missing"
end
.endc
.end
