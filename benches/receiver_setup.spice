* ngspice cuts trtol to 1 once XSPICE devices are present. The default of 7 is
* restored to keep the run time in budget, since the sequencer's outputs are
* enables that switch only a few times in a run.
.option xtrtol=7 klu

.param pi=3.14159265358979
.param twake_fall=1
.param cycles_after_wake=1e9

* SUPPLIES
vdd vdd 0 {vdd}
vhost host 0 1.8

* REFERENCE CURRENT
* The host's source starts with wake and is off in sleep.
iref host iref_src pwl(0 0 3n 0 103n 10u {twake_fall} 10u {twake_fall+100n} 0)
rshunt iref_src 0 10meg
cshunt iref_src 0 0.5p
viref iref_src iref 0

* CONTROL PINS
vrst rst_src 0 pwl(0 0 2n 0 2.5n {vdd})
rrst rst_src rst_n 50
vwake wake_src 0 pwl(0 0 3n 0 4n {vdd} {twake_fall} {vdd} {twake_fall+1n} 0)
rwake wake_src wake 50
vbw bw_src 0 {bw_mode*vdd}
rbw bw_src bw_sel 50

* CLOCKS
* clk_lo is a limited sine with the given edge time (10 to 90 %) and duty
* cycle. The default of 340 ps is the slowest edge that the pin accepts, that
* of a plain sine at 866 MHz. A pulse source puts a breakpoint at every edge,
* which doubled the run time.
.param lo_edge=340p
.param lo_slope={2.1972/(2*pi*866e6*lo_edge)}
.param lo_offset={sin(pi*(0.5-duty))}
blo lo_src 0 v={vdd/2}*(1 + tanh(lo_slope*(sin(2*pi*866e6*time) - lo_offset)))
rlo lo_src clk_lo 50
* clk_ref stops after the given number of cycles once wake has fallen
vref ref_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n {floor((twake_fall - 10n)/62.5n) + 1 + cycles_after_wake})
rref ref_src clk_ref 50

* RF PORT
rsource rf_src rf_meter 50
vrf rf_meter rf_in 0

* RECEIVER
xdut rf_in clk_lo clk_ref rst_n wake bw_sel iref out_ip out_in out_qp out_qn ready vdd 0 wimn_rx
cload_ip out_ip 0 1p
cload_in out_in 0 1p
cload_qp out_qp 0 1p
cload_qn out_qn 0 1p
cload_ready ready 0 50f
