.subckt wimn_core rf_in i ib q qb lo_en bb0 bb90 bb180 bb270 vdd vss

* LO SLICES
* Each slice takes the input that ends its pulse first and the one that starts
* it second, so every edge of every phase goes through the same NAND input.
Xslice0 qb i lo_en gate0 vdd vss wimn_core_slice
Xslice90 i q lo_en gate90 vdd vss wimn_core_slice
Xslice180 q ib lo_en gate180 vdd vss wimn_core_slice
Xslice270 ib qb lo_en gate270 vdd vss wimn_core_slice

* SWITCHES
* 16 fingers of 3.75 um, each contacted at one end; bb on the outer strips.
XMSW0 rf gate0 bb0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28 $ 60 um for S11 at ss_hot with the contacts' and wiring's resistance
XMSW90 rf gate90 bb90 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28 $ same as MSW0
XMSW180 rf gate180 bb180 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28 $ same as MSW0
XMSW270 rf gate270 bb270 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.9 as=9.9 pd=65.28 ps=65.28 $ same as MSW0

* Dummy finger at each end of a switch, gate on the tap ring, both sides on bb
XMSWD0 bb0 vss bb0 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24 $ end fingers see the same poly pitch as the inner ones
XMSWD90 bb90 vss bb90 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24 $ same as MSWD0
XMSWD180 bb180 vss bb180 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24 $ same as MSWD0
XMSWD270 bb270 vss bb270 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.2375 as=2.325 pd=8.16 ps=16.24 $ same as MSWD0

* DC BLOCK
* The met3 plate (c1) faces rf_in, so its parasitic loads the 50 ohm source
* rather than the switch node.
XCBLOCK rf rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33 $ 60 pF, 6 ohm at 433 MHz
.ends wimn_core

* LO SLICE
.subckt wimn_core_slice stop start en gate vdd vss

* NAND3
XMPA and_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, sized against the stack and MN3 for a crossing near 0.42 vdd
XMPB and_b start vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as MPA, one three-finger device
XMPE and_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as MPA
XMNA and_b stop stack_top vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ three-high stack; narrower stacks spread the crossing more over temperature
XMNB stack_top start stack_bottom vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same as MNA
XMNE stack_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ static input at the bottom

* DRIVER
XMN1 drive1 and_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on and_b
XMP1 drive1 and_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 nf=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ delays the gate rise; each 0.1 um moves the crossing by about 0.045 vdd
XMN2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 nf=1 ad=0.957 as=0.957 pd=7.76 ps=7.76 $ weak n, delays the gate rise; two columns of 1.65
XMP2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ two columns of 3.6, scaled with the switch
XMN3 gate drive2 vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=1 ad=4.872 as=4.872 pd=37.08 ps=37.08 $ six columns of 2.8; at 14.4 um the gates crossed above 1.0 V at ff_hot
XMP3 gate drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ six columns of 4, rise speed sets the time above the switch threshold
.ends wimn_core_slice
