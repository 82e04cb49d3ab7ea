wimnpath core: drawn mixer core under the divider, highest crossing of adjacent switch gates
.include ../cells/wimn_lodiv.spice
.include ../cells/wimn_tia.spice
.include ../cells/wimn_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param bw_mode=1
.param pi=3.14159265358979
.param duty=0.495
.param t_lo=2.3094n
.param t_en=1n
.param t_start={t_en + t_lo}
.param t_stop={t_start + 5*t_lo}

* SUPPLIES AND BIAS
* Both TIAs and the bias block are enabled from the start, so the operating
* point holds them settled with the switches open.
vdd vdd 0 {vdd}
vref_sup ref_sup 0 1.8
iref_src ref_sup iref 10u
r_ref_shunt ref_sup iref 10meg
c_ref_shunt ref_sup iref 0.5p
vbw bw_sel 0 {bw_mode*vdd}

* CLOCK
* The limited sine of the receiver bench, with the slowest edge that the
* pin accepts, at the low end of the duty range.
.param lo_edge=340p
.param lo_slope={2.1972/(2*pi*866e6*lo_edge)}
.param lo_offset={sin(pi*(0.5-duty))}
blo lo_src 0 v={vdd/2}*(1 + tanh(lo_slope*(sin(2*pi*866e6*time) - lo_offset)))
rlo lo_src clk_lo 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_src lo_en 50

* RF PORT
vrf rf_src 0 0
rsource rf_src rf_in 50

* DEVICE UNDER TEST
xlodiv clk_lo lo_en vdd i ib q qb vdd 0 wimn_lodiv
xcore rf_in i ib q qb lo_en bb0 bb90 bb180 bb270 vdd 0 wimn_core
xbias iref vdd ibias_i ibias_q vcm vdd 0 wimn_bias
xtia_i bb0 bb180 out_ip out_in vcm ibias_i vdd bw_sel vdd 0 wimn_tia
xtia_q bb90 bb270 out_qp out_qn vcm ibias_q vdd bw_sel vdd 0 wimn_tia
cload_ip out_ip 0 1p
cload_in out_in 0 1p
cload_qp out_qp 0 1p
cload_qn out_qn 0 1p

* window limits as node voltages, for the control block
vstart t_start_node 0 {t_start}
vlo t_lo_node 0 {t_lo}

.tran 1p {t_stop} 0 2p

.control
set num_threads=1
save v(xcore.gate0) v(xcore.gate90) v(xcore.gate180) v(xcore.gate270) v(vdd) v(t_start_node) v(t_lo_node)
run

* GATE CROSSINGS
* Each sample step in which the difference of two adjacent gates changes
* sign holds a crossing, read by linear interpolation. The figure is printed
* only when every gate pulses to the rail and every pair hands over in each
* LO period of the window, so a dead LO can't pass.
let last = length(time) - 1
let before = last - 1
let t_start = v(t_start_node)[0]
let t_lo = v(t_lo_node)[0]
let rail = v(vdd)[0]
let inside = time[1,$&last] ge t_start
let periods = floor((time[$&last] - t_start) / t_lo)
let worst = -1
let checks_ok = 1
let next0 = v(xcore.gate90)
let next90 = v(xcore.gate180)
let next180 = v(xcore.gate270)
let next270 = v(xcore.gate0)
foreach gate 0 90 180 270
  let this = v(xcore.gate{$gate})
  let other = next{$gate}
  let d = this - other
  let d1 = d[0,$&before]
  let d2 = d[1,$&last]
  let v1 = this[0,$&before]
  let v2 = this[1,$&last]
  let hit = (d1 * d2 le 0) and (d1 ne d2) and inside
  let cross_v = v1 + (v2 - v1) * d1 / (d1 - d2 + (d1 eq d2))
  let handovers = mean(hit and (cross_v gt 0.3)) * length(hit)
  let top = vecmax(v2 * inside)
  if handovers < periods - 1.5 or top < 0.9 * rail
    let checks_ok = 0
    echo "gate $gate and the next one: $&handovers handovers in $&periods LO periods, gate peak $&top V"
  end
  let worst = max(worst, vecmax(hit * cross_v))
end
if checks_ok > 0
  echo "gate_cross_v = $&worst"
else
  echo "no gate crossing figure: the LO did not run in every slice"
end
.endc
.end
