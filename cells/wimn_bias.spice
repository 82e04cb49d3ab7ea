.subckt wimn_bias iref bias_en ibias_i ibias_q vcm vdd vss

* ENABLE
XMENP en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic inverter
XMENN en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic inverter

* REFERENCE MIRROR
* Each TIA sinks its bias through these mirrors: 10 uA flows out of the
* TIA's ibias pin into ibias_i or ibias_q.
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for matching, 0.76 V at 10 uA
XMREFOFF iref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XMI ibias_i iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1, 10 uA to the I TIA
XMQ ibias_q iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1, 10 uA to the Q TIA
XMIOFF ibias_i bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vdd
XMQOFF ibias_q bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vdd

* COMMON-MODE REFERENCE
* vcm is 0.3 vdd (0.48 to 0.59 V over the supply range), a ratio of two
* res_high_po strips, so it tracks the rail that sets the input pair headroom.
XMDIV div_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 1 kohm against 180 kohm
XRTOP div_top vcm vss sky130_fd_pr__res_high_po w=1 l=386  $ 126 kohm
XRBOT vcm vss vss sky130_fd_pr__res_high_po w=1 l=165  $ 54 kohm, 10 uA in total
XMVCMOFF vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2  $ 3.6 pF, bottom plate on vss, time constant 0.14 us with the divider
.ends wimn_bias
