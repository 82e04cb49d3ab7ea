wimnpath model: output noise of the TIA driven by a noiseless source resistance
.include header.spice
.include netlist.spice

.param bw_mode=1
.param rsrc=200

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref_sup ref_sup 0 1.8
iref_src ref_sup iref 10u
xbias iref vdd ibias ibias_spare vcm vdd 0 wimn_bias
* the Q TIA's bias diode on the spare mirror output
xmspare ibias_spare ibias_spare vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vbw bw_sel 0 {bw_mode*vdd}

* SOURCE
* The source resistance carries no noise, so the output noise is the TIA's own.
isrc inn inp dc 0 ac 1
rsrc inp inn {rsrc} noisy=0
xtia inp inn outp outn vcm ibias vdd bw_sel vdd 0 wimn_tia
cl_p outp 0 1p
cl_n outn 0 1p

.control
set num_threads=1
noise v(outp, outn) isrc dec 10 1k 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt onoise_spectrum
setplot noise2
print all
.endc
.end
