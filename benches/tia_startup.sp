wimnpath TIA start: both TIAs from sleep with the sequencer's timing, and from the high state
.include ../cells/wimn_tia.spice
.include ../cells/wimn_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param bw_mode=1

* SEQUENCER TIMING
* The same instants as in the rx bench: wake at 3.5 ns, clk_ref edges at 10.5 ns
* and every 62.5 ns after, two synchroniser edges, then bias_en, tia_en three
* cycles later and lo_en three cycles after that.
.param t_bias=135.5n
.param t_tia=323n
.param t_lo=510.5n
.param t_lo_period={1/433e6}
.param t_stop=2u

* RECEIVER SLICE
* Bias, both TIAs and the switch quad with its DC block and source, as in wimn_core.
.subckt start_slice bias_en tia_en gate0 gate90 gate180 gate270 vdd iref_start=0
vref_sup ref_sup 0 1.8
iref_src ref_sup iref pwl(0 {iref_start} 3n {iref_start} 103n 10u)
r_ref_shunt ref_sup iref 10meg
c_ref_shunt ref_sup iref 0.5p
xbias iref bias_en ibias_i ibias_q vcm vdd 0 wimn_bias
vbw bw_sel 0 {bw_mode*vdd}
xtia_i bb0 bb180 out_ip out_in vcm ibias_i tia_en bw_sel vdd 0 wimn_tia
xtia_q bb90 bb270 out_qp out_qn vcm ibias_q tia_en bw_sel vdd 0 wimn_tia
xsw0 rf gate0 bb0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28
xsw90 rf gate90 bb90 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28
xsw180 rf gate180 bb180 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28
xsw270 rf gate270 bb270 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28
xswd0 bb0 0 bb0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24
xswd90 bb90 0 bb90 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24
xswd180 bb180 0 bb180 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24
xswd270 bb270 0 bb270 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24
xdc_block rf ant sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33
c_bottom_block ant 0 0.6p
c_wire_rf rf 0 100f
r_source ant 0 50
c_load_ip out_ip 0 1p
c_load_in out_in 0 1p
c_load_qp out_qp 0 1p
c_load_qn out_qn 0 1p
.ends start_slice

vdd vdd 0 {vdd}

* START FROM SLEEP
* The enables come from 50 ohm with 100 ps edges, and the four 25 % LO pulses
* start with lo_en.
vbias_en bias_src 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd})
rbias_en bias_src bias_en 50
vtia_en tia_src 0 pwl(0 0 {t_tia} 0 {t_tia+100p} {vdd})
rtia_en tia_src tia_en 50
vlo0 lo0 0 pulse(0 {vdd} {t_lo} 60p 60p {t_lo_period/4-60p} {t_lo_period})
vlo90 lo90 0 pulse(0 {vdd} {t_lo+t_lo_period/4} 60p 60p {t_lo_period/4-60p} {t_lo_period})
vlo180 lo180 0 pulse(0 {vdd} {t_lo+t_lo_period/2} 60p 60p {t_lo_period/4-60p} {t_lo_period})
vlo270 lo270 0 pulse(0 {vdd} {t_lo+3*t_lo_period/4} 60p 60p {t_lo_period/4-60p} {t_lo_period})
xwake bias_en tia_en lo0 lo90 lo180 lo270 vdd start_slice

* START FROM THE HIGH STATE
* Every enable and iref on from the start, switches open, inputs and outputs at vdd.
xhigh vdd vdd 0 0 0 0 vdd start_slice iref_start=10u
.ic v(xhigh.out_ip)={vdd} v(xhigh.out_in)={vdd} v(xhigh.bb0)={vdd} v(xhigh.bb180)={vdd}
.ic v(xhigh.out_qp)={vdd} v(xhigh.out_qn)={vdd} v(xhigh.bb90)={vdd} v(xhigh.bb270)={vdd}

.tran 100p {t_stop} 0 1n

.control
set num_threads=1
save v(xhigh.out_ip) v(xhigh.out_in) v(xhigh.vcm)
save v(xwake.out_ip) v(xwake.out_in) v(xwake.out_qp) v(xwake.out_qn) v(xwake.vcm)
save v(xwake.xtia_i.gate_p) v(xwake.xtia_i.gate_n) v(xwake.xtia_i.vbp2)
save v(xwake.xtia_q.gate_p) v(xwake.xtia_q.gate_n) v(xwake.xtia_q.vbp2) v(xwake.xtia_i.start)
run

* HIGH STATE
let cm_high = (v(xhigh.out_ip) + v(xhigh.out_in)) / 2
let cm_start_v = cm_high[0]
let cm_end_v = cm_high[length(cm_high) - 1]
let vcm_v = v(xhigh.vcm)[length(cm_high) - 1]
let outside = abs(cm_high - v(xhigh.vcm)) gt 0.02
let settle_ns = vecmax(time * outside) * 1e9
echo "cm_start_v = $&cm_start_v"
echo "cm_end_v = $&cm_end_v"
echo "vcm_v = $&vcm_v"
echo "settle_ns = $&settle_ns"

* FROM SLEEP
* Times are from wake (3.5 ns) or from tia_en (323 ns), and ready means settled
* before lo_en (510.5 ns). Output common mode of each TIA against vcm, and the common mode of each pair
* of class-AB gates against the bias line they are tied to. A differential
* kick from the DC block moves gate_p and gate_n apart and is not counted.
let cm_i = (v(xwake.out_ip) + v(xwake.out_in)) / 2 - v(xwake.vcm)
let cm_q = (v(xwake.out_qp) + v(xwake.out_qn)) / 2 - v(xwake.vcm)
let gate_i = (v(xwake.xtia_i.gate_p) + v(xwake.xtia_i.gate_n)) / 2 - v(xwake.xtia_i.vbp2)
let gate_q = (v(xwake.xtia_q.gate_p) + v(xwake.xtia_q.gate_n)) / 2 - v(xwake.xtia_q.vbp2)
let before_lo = time lt 510e-9
let cm_out = (abs(cm_i) gt 0.02) or (abs(cm_q) gt 0.02)
let gate_out = (abs(gate_i) gt 0.02) or (abs(gate_q) gt 0.02)
let wake_cm_settle_ns = (vecmax(time * cm_out) - 3.5e-9) * 1e9
let wake_cm_ready_ns = (vecmax(time * cm_out * before_lo) - 3.5e-9) * 1e9
let wake_gate_ready_ns = (vecmax(time * gate_out * before_lo) - 323e-9) * 1e9
let window = v(xwake.xtia_i.start) gt vecmax(v(xwake.xtia_i.start)) / 2
let wake_window_ns = (vecmax(time * window) - 323e-9) * 1e9
meas tran cm_i_lo find cm_i at=510e-9
meas tran cm_q_lo find cm_q at=510e-9
meas tran gate_i_lo find gate_i at=510e-9
meas tran gate_q_lo find gate_q at=510e-9
let wake_cm_at_lo_mv = max(abs(cm_i_lo), abs(cm_q_lo)) * 1e3
let wake_gate_at_lo_mv = max(abs(gate_i_lo), abs(gate_q_lo)) * 1e3
let wake_gate_peak_v = vecmax(v(xwake.xtia_i.gate_p))
echo "wake_window_ns = $&wake_window_ns"
echo "wake_gate_ready_ns = $&wake_gate_ready_ns"
echo "wake_gate_at_lo_mv = $&wake_gate_at_lo_mv"
echo "wake_gate_peak_v = $&wake_gate_peak_v"
echo "wake_cm_ready_ns = $&wake_cm_ready_ns"
echo "wake_cm_at_lo_mv = $&wake_cm_at_lo_mv"
echo "wake_cm_settle_ns = $&wake_cm_settle_ns"
.endc
.end
