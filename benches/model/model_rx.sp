wimnpath model: short run of the whole receiver for the model's gain comparison
.include header.spice
.include netlist.spice
.include kit_cells.spice
.include wimn_rx.spice

.param bw_mode=1
.param pi=3.14159265358979
.param duty=0.495
.param prf_dbm=-40
.param emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}
.param t_step=0.4u
* The second segment runs 0.6 us. With 0.45 us it departed from its single
* settling curve by 1.18 % at ss_cold with the duty-looped LO input stage and
* the 60 um switches, against the bench's 1 %. The run uses the default solver,
* because with KLU it does not repeat: the same deck read 29.78 to 29.88 dB at
* tt, and one run at ss_cold turned the LO phase over at 0.83 us.
.param tstop=1.0u

* SEQUENCER OUTPUTS HELD HIGH
* The sequence is not part of this run. Every enable is high from the start, so
* the operating point holds the TIAs biased and the LO starts at once.
.subckt wimn_seq clk_ref rst_n wake bw_sel bias_en tia_en lo_en ready vdd vss
xbuf_bias_en vdd vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_tia_en vdd vss vss vdd vdd tia_en sky130_fd_sc_hd__buf_2
xbuf_lo_en vdd vss vss vdd vdd lo_en sky130_fd_sc_hd__buf_2
xbuf_ready vdd vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends wimn_seq

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vref_sup ref_sup 0 1.8
iref_src ref_sup iref 10u
r_ref_shunt ref_sup iref 10meg
c_ref_shunt ref_sup iref 0.5p
vbw bw_src 0 {bw_mode*vdd}
rbw bw_src bw_sel 50
vctl ctl 0 0

* LO CLOCK
* The limited sine of the rx bench.
.param lo_edge=340p
.param lo_slope={2.1972/(2*pi*866e6*lo_edge)}
.param lo_offset={sin(pi*(0.5-duty))}
blo lo_src 0 v={vdd/2}*(1 + tanh(lo_slope*(sin(2*pi*866e6*time) - lo_offset)))
rlo lo_src clk_lo 50

* RF SOURCE
* A zero-IF tone locked to clk_lo whose phase steps by 180 degrees at t_step.
vphase phase 0 pwl(0 0 {t_step} 0 {t_step+1n} {pi})
vamp amp 0 {emf}
brf rf_src 0 v=v(amp)*sin(2*pi*433e6*time + v(phase))
rsource rf_src rf_in 50

* RECEIVER
xdut rf_in clk_lo ctl ctl ctl bw_sel iref out_ip out_in out_qp out_qn ready vdd 0 wimn_rx
cload_ip out_ip 0 1p
cload_in out_in 0 1p
cload_qp out_qp 0 1p
cload_qn out_qn 0 1p

.tran 100p {tstop} 0 100p

.control
set num_threads=1
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(phase) v(amp)
run
let iout = v(out_ip) - v(out_in)
let qout = v(out_qp) - v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata model_rx.txt iout qout v(phase) v(amp)
.endc
.end
