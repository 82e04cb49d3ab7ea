wimnpath LO mismatch: divider and drawn core from the minimum clk_lo swing, I/Q timing at the switch gates
.include header.spice
.include netlist.spice
.include wimn_lodiv.spice
.include lo_mismatch_state.spice

.param pi=3.14159265358979
.param lo_amp=0.2
.param vcm=0.54
.param von=1.3

* SUPPLY AND CONTROLS
* Every node of the divider starts where the first part left it (.ic in
* lo_mismatch_state.spice), running, and the sine goes on at the same phase.
vdd vdd 0 {vdd}
vclk clk_src 0 {vdd}
rclk clk_src clk_en 50
ven en_src 0 {vdd}
ren en_src lo_en 50

* CLOCK
blo lo_src 0 v={vdd/2 + lo_amp*sin(2*pi*866e6*time)}
rlo lo_src clk_lo 50

* DEVICE UNDER TEST
* The divider comes first, so that it draws the same mismatch as in the first
* part. The baseband nodes are held at the TIA's input common mode, the
* virtual ground that the TIAs give them. The TIAs would move no gate edge
* and cost more than the core.
xlodiv clk_lo lo_en clk_en i ib q qb vdd 0 wimn_lodiv
xcore rf_in i ib q qb lo_en bb0 bb90 bb180 bb270 vdd 0 wimn_core
rsource rf_in 0 50
vbb0 bb0 0 {vcm}
vbb90 bb90 0 {vcm}
vbb180 bb180 0 {vcm}
vbb270 bb270 0 {vcm}

* Level above which a switch conducts, with its source at vcm: its conductance
* at tt extrapolates to zero at 1.3 V and rises nearly linearly to the rail.
vvon von 0 {von}

.control
set num_threads=1
save v(xcore.gate0) v(xcore.gate90) v(xcore.gate180) v(xcore.gate270) v(i) v(q) v(ib) v(qb) v(xlodiv.clk_in) v(lo_en) v(von) v(vdd)
tran 2p 3.5n 0 10p
rusage time
set wr_singlescale
set wr_vecnames
wrdata lo_mismatch_wave.txt v(xcore.gate0) v(xcore.gate90) v(xcore.gate180) v(xcore.gate270) v(i) v(q) v(ib) v(qb) v(xlodiv.clk_in) v(lo_en) v(von) v(vdd)
.endc
.end
