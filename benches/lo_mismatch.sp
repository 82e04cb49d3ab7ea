wimnpath LO mismatch: divider and drawn core from the minimum clk_lo swing, I/Q timing at the switch gates
.include ../cells/wimn_lodiv.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param pi=3.14159265358979
.param lo_amp=0.2
.param vcm=0.54
.param von=1.3
.param t_en=40n
.param t_stop={t_en + 7*2.3094n}

* SUPPLY AND CONTROLS
* clk_en is high from the start, and the duty loop starts near its settled
* state at tt (.ic below). It settles within 40 ns, where a start from sleep
* takes about 90 ns and three times the run time.
vdd vdd 0 {vdd}
vclk clk_src 0 {vdd}
rclk clk_src clk_en 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_src lo_en 50

* CLOCK
* A sine of the minimum swing that the pin accepts, from a 50 ohm source.
blo lo_src 0 v={vdd/2 + lo_amp*sin(2*pi*866e6*time)}
rlo lo_src clk_lo 50

* DEVICE UNDER TEST
* The baseband nodes are held at the TIA's input common mode, the virtual
* ground that the TIAs give them. The TIAs themselves would triple the cost of
* each sample and move no gate edge.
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

.ic v(xlodiv.ctl)=1.07 v(xlodiv.zero)=1.07 v(xlodiv.amp1)=1.18 v(xlodiv.avg1)={vdd/2} v(xlodiv.avg)={vdd/2}
.tran 2p {t_stop} 0 10p

.control
set num_threads=1
save v(xcore.gate0) v(xcore.gate90) v(xcore.gate180) v(xcore.gate270) v(i) v(q) v(ib) v(qb) v(xlodiv.clk_in) v(lo_en) v(von) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata lo_mismatch_wave.txt v(xcore.gate0) v(xcore.gate90) v(xcore.gate180) v(xcore.gate270) v(i) v(q) v(ib) v(qb) v(xlodiv.clk_in) v(lo_en) v(von) v(vdd)
.endc
.end
