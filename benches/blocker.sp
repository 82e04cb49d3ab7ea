wimnpath blocker: low-IF wanted tone at -40 dBm with no blocker, then -10 dBm and -5 dBm blockers at 453 MHz
.include ../cells/wimn_rx.spice
.include seq_cosim.spice
.include receiver_setup.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param bw_mode=1
.param duty=0.5
* The wanted tone sits at -40 dBm, the level of the rx bench. At -50 dBm the
* broadband residual under the blocker (about 2 mV rms at the outputs) was 5 %
* of the tone and moved each channel's drop by up to 0.6 dB.
.param emf={sqrt(8*50*1e-3*pow(10, -40/10))}
.param emf_10dbm={sqrt(8*50*1e-3*pow(10, -10/10))}
.param emf_5dbm={sqrt(8*50*1e-3*pow(10, -5/10))}

* WANTED TONE
* The read windows must hold whole periods of f_if.
.param f_if=1meg

* READ WINDOWS
* No blocker, then -10 dBm, then -5 dBm. Each blocker step is followed by a gap
* in which the wanted gain and the offset that the blocker brings settle.
.param t_read=1.2u
.param read=1u
.param gap=0.4u

* BLOCKER RAMP
* The blocker level ramps over whole periods of its 20 MHz beat with the LO. A
* step would start the beat abruptly, and the TIA's response to that start is
* a differential kick that decays with the bandwidth (about 90 mV at -10 dBm
* in a tt run of this bench with 1 ns steps).
.param ramp=100n
.param t_10dbm={t_read+read}
.param t_5dbm={t_10dbm+gap+read}
.param tstop={t_5dbm+gap+read}

* RF SOURCE
vblocker blocker 0 pwl(0 0 {t_10dbm} 0 {t_10dbm+ramp} {emf_10dbm} {t_5dbm} {emf_10dbm} {t_5dbm+ramp} {emf_5dbm})
vamp amp 0 {emf}
vfif fif 0 {f_if}
brf rf_src 0 v=v(amp)*sin(2*pi*(433e6 + v(fif))*time) + v(blocker)*sin(2*pi*453e6*time)

* READ GATE
vread read 0 pwl(0 0 {t_read-1p} 0 {t_read} 1 {t_10dbm} 1 {t_10dbm+1p} 0
+ {t_10dbm+gap-1p} 0 {t_10dbm+gap} 1 {t_5dbm} 1 {t_5dbm+1p} 0
+ {t_5dbm+gap-1p} 0 {t_5dbm+gap} 1 {tstop} 1)

.tran 100p {tstop} 0 100p

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(blocker) v(amp) v(fif) v(read) v(vdd)
run
let iout = v(out_ip) - v(out_in)
let qout = v(out_qp) - v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata blocker_wave.txt iout qout v(blocker) v(amp) v(fif) v(read) v(vdd)
.endc
.end
