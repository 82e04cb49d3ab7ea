.subckt wimn_rx rf_in clk_lo clk_ref rst_n wake bw_sel iref out_ip out_in out_qp out_qn ready vdd vss

* SEQUENCER
* wimn_seq comes from the bench: the d_cosim wrapper, or the synthesised kit cells
xseq clk_ref rst_n wake bw_sel bias_en tia_en lo_en ready vdd vss wimn_seq

* LO AND MIXER
xlodiv clk_lo lo_en tia_en i ib q qb vdd vss wimn_lodiv
xcore rf_in i ib q qb lo_en bb0 bb90 bb180 bb270 vdd vss wimn_core

* BASEBAND
xbias iref bias_en ibias_i ibias_q vcm vdd vss wimn_bias
xtia_i bb0 bb180 out_ip out_in vcm ibias_i tia_en bw_sel vdd vss wimn_tia
xtia_q bb90 bb270 out_qp out_qn vcm ibias_q tia_en bw_sel vdd vss wimn_tia

* routing between blocks until the top is drawn
c_wire_vcm vcm vss 100f
c_wire_bias_en bias_en vss 20f
c_wire_tia_en tia_en vss 40f
c_wire_lo_en lo_en vss 40f
.ends wimn_rx
