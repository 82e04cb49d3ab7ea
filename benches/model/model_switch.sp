wimnpath model: switch conductance over one LO period, extracted core under the divider
.include header.spice
.include netlist.spice

.param pi=3.14159265358979
.param duty=0.495
.param sign=1
.param delta=20m
.param vcm=0.54
.param t_lo=2.3094n
.param t_en=1n
.param t_stop={t_en + 6*t_lo + 10p}

* SUPPLY AND CLOCK
* The limited sine of the receiver bench, with the slowest edge that clk_lo
* accepts and the duty cycle of the rx bench.
vdd vdd 0 {vdd}
.param lo_edge=340p
.param lo_slope={2.1972/(2*pi*866e6*lo_edge)}
.param lo_offset={sin(pi*(0.5-duty))}
blo lo_src 0 v={vdd/2}*(1 + tanh(lo_slope*(sin(2*pi*866e6*time) - lo_offset)))
rlo lo_src clk_lo 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_src lo_en 50

* CORE
* rf_in is held, and the baseband nodes are held at the TIA's input common mode
* (vcm, from the TIA's operating point) with a small step of
* alternating sign. The difference of two runs of opposite sign removes the
* charge that the gates couple into the held nodes.
vrfin rf_in 0 0
xlodiv clk_lo lo_en vdd i ib q qb vdd 0 wimn_lodiv
xcore rf_in i ib q qb lo_en bb0 bb90 bb180 bb270 vdd 0 wimn_core
vbb0 bb0 0 {vcm + sign*delta}
vbb90 bb90 0 {vcm - sign*delta}
vbb180 bb180 0 {vcm + sign*delta}
vbb270 bb270 0 {vcm - sign*delta}
.ic v(xcore.rf)={vcm}

* The bench reads the sixth LO period after lo_en, and the run ends 10 ps
* after it. A 5 ps step still puts ten points on each 50 ps gate edge, and it
* moved the switch resistance by under 0.02 % against 2 ps at every corner.
.tran 1p {t_stop} 0 5p

.control
set num_threads=1
save i(vbb0) i(vbb90) i(vbb180) i(vbb270) v(xcore.rf)
run
set wr_singlescale
set wr_vecnames
wrdata model_switch.txt i(vbb0) i(vbb90) i(vbb180) i(vbb270) v(xcore.rf)
.endc
.end
