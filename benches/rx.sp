wimnpath rx: whole receiver from sleep, zero-IF tone with phase steps
.include ../cells/wimn_rx.spice
.include seq_cosim.spice
.include receiver_setup.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param bw_mode=1
.param duty=0.495
.param prf_dbm=-40
.param emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* SEGMENTS
* RF phase 0, 180, 90 and 270 degrees. The first segment holds the wake-up and
* ready in the 1 MHz mode, and its tail is fitted with the others. The later
* segments hold 1.1 to 2 time constants in the 1 MHz mode and 0.55 to 1 in the
* 250 kHz mode, and the fit shares one time constant over all four.
.param t1={bw_mode > 0.5 ? 1.2u : 1.3u}
.param segment={bw_mode > 0.5 ? 0.25u : 0.5u}
.param t2={t1 + segment}
.param t3={t2 + segment}
.param tstop={t3 + segment}

* RF SOURCE
* The tone is locked to clk_lo and steps its phase at each segment.
vphase phase 0 pwl(0 0 {t1} 0 {t1+1n} {pi} {t2} {pi} {t2+1n} {pi/2} {t3} {pi/2} {t3+1n} {3*pi/2})
vamp amp 0 {emf}
brf rf_src 0 v=v(amp)*sin(2*pi*433e6*time + v(phase))

.tran 100p {tstop} 0 100p

.control
set num_threads=1
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf_in) i(vrf) v(phase) v(wake) v(amp) i(vdd) v(vdd) v(bw_sel) v(xdut.lo_en) v(ready)
run
let iout = v(out_ip) - v(out_in)
let qout = v(out_qp) - v(out_qn)
let vport = v(rf_in)
let iport = i(vrf)
let ivdd = i(vdd)
let lo_en = v(xdut.lo_en)
set wr_singlescale
set wr_vecnames
wrdata rx_wave.txt iout qout vport iport v(phase) v(wake) v(amp) ivdd v(vdd) v(bw_sel) lo_en v(ready)
.endc
.end
