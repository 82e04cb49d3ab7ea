wimnpath model: baseband impedance and transimpedance of the TIA, 1 kHz to 20 GHz
.include header.spice
.include netlist.spice

.param bw_mode=1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref_sup ref_sup 0 1.8
iref_src ref_sup iref 10u
xbias iref vdd ibias_d ibias_c vcm vdd 0 wimn_bias
vbw bw_sel 0 {bw_mode*vdd}

* DIFFERENTIAL DRIVE
* 1 A into inp_d and out of inn_d, so v(inp_d, inn_d) reads Zd and the output
* reads the transimpedance.
itd inn_d inp_d dc 0 ac 1
xtia_d inp_d inn_d outp_d outn_d vcm ibias_d vdd bw_sel vdd 0 wimn_tia
cl_dp outp_d 0 1p
cl_dn outn_d 0 1p

* COMMON-MODE DRIVE
* 1 A into each input, so v(inp_c) reads the common-mode impedance of one input.
itcp 0 inp_c dc 0 ac 1
itcn 0 inn_c dc 0 ac 1
xtia_c inp_c inn_c outp_c outn_c vcm ibias_c vdd bw_sel vdd 0 wimn_tia
cl_cp outp_c 0 1p
cl_cn outn_c 0 1p

.control
set num_threads=1
op
let input_cm = v(inp_d)
echo "input_cm = $&input_cm"
ac dec 40 1k 20g
let zd = v(inp_d) - v(inn_d)
let zt = v(outp_d) - v(outn_d)
let zc = v(inp_c)
set wr_singlescale
set wr_vecnames
wrdata model_tia.txt real(zd) imag(zd) real(zt) imag(zt) real(zc) imag(zc)
.endc
.end
