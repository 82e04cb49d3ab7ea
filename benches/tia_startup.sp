wimnpath TIA start from the high state: inputs and outputs at vdd when both TIAs are enabled
.include ../cells/wimn_tia.spice
.include ../cells/wimn_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param bw_mode=1

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vhost host 0 1.8
iref host iref 10u
rshunt host iref 10meg
cshunt host iref 0.5p

* BOTH TIAS ON THE OPEN SWITCH QUAD
xbias iref vdd ibias_i ibias_q vcm vdd 0 wimn_bias
vbw bw_sel 0 {bw_mode*vdd}
xtia_i bb0 bb180 out_ip out_in vcm ibias_i vdd bw_sel vdd 0 wimn_tia
xtia_q bb90 bb270 out_qp out_qn vcm ibias_q vdd bw_sel vdd 0 wimn_tia
* same switches and DC block as in wimn_core
xsw0 rf 0 bb0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32
xsw90 rf 0 bb90 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32
xsw180 rf 0 bb180 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32
xsw270 rf 0 bb270 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32
xdc_block rf ant sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33
rsource ant 0 50
cload_ip out_ip 0 1p
cload_in out_in 0 1p
cload_qp out_qp 0 1p
cload_qn out_qn 0 1p

* HIGH STATE
.ic v(out_ip)={vdd} v(out_in)={vdd} v(bb0)={vdd} v(bb180)={vdd} v(out_qp)={vdd} v(out_qn)={vdd} v(bb90)={vdd} v(bb270)={vdd}

.tran 1n 2u
.meas tran cm_start_v find par('(v(out_ip)+v(out_in))/2') at=0
.meas tran cm_end_v find par('(v(out_ip)+v(out_in))/2') at=2u
.meas tran vcm_v find v(vcm) at=2u
.meas tran settle_ns when par('(v(out_ip)+v(out_in))/2 - v(vcm)')=0.02 fall=last
.end
