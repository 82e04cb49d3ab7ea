.subckt wimn_core rf_in i ib q qb lo_en bb0 bb90 bb180 bb270 vdd vss

* LO SLICES
* Each slice takes the input that ends its pulse first and the one that starts
* it second, so every edge of every phase goes through the same NAND input.
Xslice0 qb i lo_en gate0 vdd vss wimn_core_slice
Xslice90 i q lo_en gate90 vdd vss wimn_core_slice
Xslice180 q ib lo_en gate180 vdd vss wimn_core_slice
Xslice270 ib qb lo_en gate270 vdd vss wimn_core_slice

* SWITCHES
XMSW0 rf gate0 bb0 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32 $ wider than the 78 ohm Rsw budget needs, for S11 with the TIA at tt
XMSW90 rf gate90 bb90 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32 $ same as MSW0
XMSW180 rf gate180 bb180 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32 $ same as MSW0
XMSW270 rf gate270 bb270 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32 $ same as MSW0

* DC BLOCK
* The met3 plate (c1) faces rf_in, so its parasitic loads the 50 ohm source
* rather than the switch node.
XCBLOCK rf rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33 $ 60 pF, 6 ohm at 433 MHz
.ends wimn_core

* LO SLICE
.subckt wimn_core_slice stop start en gate vdd vss

* AND3
XMPA and_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF per input on the divider
XMPB and_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as MPA
XMPE and_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as MPA
XMNA and_b stop stack_top vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high stack, wider than the p side
XMNB stack_top start stack_bottom vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as MNA
XMNE stack_bottom en vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ static input at the bottom

* DRIVER
XMN1 drive1 and_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper about 3.5 up to the 100 fF gate line
XMP1 drive1 and_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak p, delays the gate rise
XMN2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak n, delays the gate rise
XMP2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ adjacent gates cross near 0.8 V, below the switch threshold
XMN3 gate drive2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 50 ps fall at tt
XMP3 gate drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ rise speed sets the time above the switch threshold
.ends wimn_core_slice
