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
* Phase 180 and 0 degrees with no blocker, then at -10 dBm and at -5 dBm. The
* first segment holds the wake-up, and each blocker step comes with a segment
* of its own, because the blocker moves the output offset, which settles more
* slowly. The measurement leaves those segments out.
.param t1=2.0u
.param t2=2.6u
.param t3=3.2u
.param t4=3.8u
.param t5=4.4u
.param t6=5.0u
.param t7=5.6u
.param t8=6.2u
.param tstop=6.8u

* RF SOURCE
vphase phase 0 pwl(0 0 {t1} 0 {t1+1n} {pi} {t2} {pi} {t2+1n} 0 {t4} 0 {t4+1n} {pi} {t5} {pi} {t5+1n} 0 {t7} 0 {t7+1n} {pi} {t8} {pi} {t8+1n} 0)
vblocker blocker 0 pwl(0 0 {t3} 0 {t3+1n} {emf_10dbm} {t6} {emf_10dbm} {t6+1n} {emf_5dbm})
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
