wimnpath blocker: wanted gain at -50 dBm with no blocker, then -10 dBm and -5 dBm blockers at 453 MHz
.include ../cells/wimn_rx.spice
.include seq_cosim.spice
.include receiver_setup.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param bw_mode=1
.param duty=0.5
.param emf={sqrt(8*50*1e-3*pow(10, -50/10))}
.param emf_10dbm={sqrt(8*50*1e-3*pow(10, -10/10))}
.param emf_5dbm={sqrt(8*50*1e-3*pow(10, -5/10))}

* SEGMENTS
* Phase 0 and 180 degrees with no blocker, then at -10 dBm and at -5 dBm. Each
* blocker step comes with a segment of its own that the measurement skips,
* because the blocker moves the output offset, which settles more slowly.
.param t1=1.3u
.param t2=1.9u
.param t3=2.5u
.param t4=3.1u
.param t5=3.7u
.param t6=4.3u
.param t7=4.9u
.param tstop=5.5u

* RF SOURCE
vphase phase 0 pwl(0 0 {t1} 0 {t1+1n} {pi} {t3} {pi} {t3+1n} 0 {t4} 0 {t4+1n} {pi} {t6} {pi} {t6+1n} 0 {t7} 0 {t7+1n} {pi})
vblocker blocker 0 pwl(0 0 {t2} 0 {t2+1n} {emf_10dbm} {t5} {emf_10dbm} {t5+1n} {emf_5dbm})
vamp amp 0 {emf}
brf rf_src 0 v=v(amp)*sin(2*pi*433e6*time + v(phase)) + v(blocker)*sin(2*pi*453e6*time)

.tran 100p {tstop} 0 100p

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(phase) v(blocker) v(amp) v(vdd)
run
let iout = v(out_ip) - v(out_in)
let qout = v(out_qp) - v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata blocker_wave.txt iout qout v(phase) v(blocker) v(amp) v(vdd)
.endc
.end
