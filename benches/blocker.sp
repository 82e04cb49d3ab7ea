wimnpath blocker: low-IF wanted tone at -40 dBm with no blocker, then blockers at 453 MHz, -10 and -5 dBm by default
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

* BLOCKER LEVELS
* Available power from 50 ohm. The post-script finds each read window by its
* blocker EMF, so the two levels must differ.
.param level_a_dbm=-10
.param level_b_dbm=-5
.param emf_a={sqrt(8*50*1e-3*pow(10, level_a_dbm/10))}
.param emf_b={sqrt(8*50*1e-3*pow(10, level_b_dbm/10))}

* WANTED TONE
* The read windows must hold whole periods of f_if.
.param f_if=1meg

* READ WINDOWS
* No blocker, then level a, then level b. Each blocker step is followed by a gap
* in which the wanted gain and the offset that the blocker brings settle. Read
* from 1.1 us, the weaker channel's gain is within 0.02 dB of its reading from
* 1.2 us at tt.
.param t_read=1.1u
.param read=1u
.param gap=0.3u

* BLOCKER RAMP
* The blocker level ramps over whole periods of its 20 MHz beat with the LO. A
* step would start the beat abruptly, and the TIA's response to that start is
* a differential kick that decays with the bandwidth (about 90 mV at -10 dBm
* in a tt run of this bench with 1 ns steps).
.param ramp=100n
.param t_a={t_read+read}
.param t_b={t_a+gap+read}
.param tstop={t_b+gap+read}

* RF SOURCE
vblocker blocker 0 pwl(0 0 {t_a} 0 {t_a+ramp} {emf_a} {t_b} {emf_a} {t_b+ramp} {emf_b})
vamp amp 0 {emf}
vfif fif 0 {f_if}
brf rf_src 0 v=v(amp)*sin(2*pi*(433e6 + v(fif))*time) + v(blocker)*sin(2*pi*453e6*time)

* READ GATE
vread read 0 pwl(0 0 {t_read-1p} 0 {t_read} 1 {t_a} 1 {t_a+1p} 0
+ {t_a+gap-1p} 0 {t_a+gap} 1 {t_b} 1 {t_b+1p} 0
+ {t_b+gap-1p} 0 {t_b+gap} 1 {tstop} 1)

* LEVEL RECORD
vlevel_a level_a 0 {level_a_dbm}
vlevel_b level_b 0 {level_b_dbm}

.tran 100p {tstop} 0 100p

.control
set num_threads=1
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(blocker) v(amp) v(fif) v(read) v(vdd) v(level_a) v(level_b)
run
let iout = v(out_ip) - v(out_in)
let qout = v(out_qp) - v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata blocker_wave.txt iout qout v(blocker) v(amp) v(fif) v(read) v(vdd) v(level_a) v(level_b)
.endc
.end
