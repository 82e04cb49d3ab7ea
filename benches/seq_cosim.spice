.subckt wimn_seq clk_ref rst_n wake bw_sel bias_en tia_en lo_en ready vdd vss

* INPUT BRIDGES
* Both thresholds sit at vdd/2, so an input edge never passes through an unknown
* state (0 to x to 1 would clock the RTL twice).
a_seq_in [clk_ref rst_n wake bw_sel] [d_clk_ref d_rst_n d_wake d_bw_sel] seq_in_bridge
.model seq_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RTL IN ICARUS
* The delay stands in for the clock-to-output time of the real cells.
a_seq_rtl [d_clk_ref d_rst_n d_wake d_bw_sel] [d_bias_en d_tia_en d_lo_en d_ready] seq_rtl
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/wimn_seq.vvp"] delay=300p)

* OUTPUT BRIDGES
a_seq_out [d_bias_en d_tia_en d_lo_en d_ready] [bias_en_bridge tia_en_bridge lo_en_bridge ready_bridge] seq_out_bridge
.model seq_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUTPUT DRIVERS
Xbuf_bias_en bias_en_bridge vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbuf_tia_en tia_en_bridge vss vss vdd vdd tia_en sky130_fd_sc_hd__buf_2
Xbuf_lo_en lo_en_bridge vss vss vdd vdd lo_en sky130_fd_sc_hd__buf_2
Xbuf_ready ready_bridge vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends wimn_seq
