.subckt wimn_lodiv clk_lo lo_en clk_en i ib q qb vdd vss

* ENABLE BUFFER
XMNEB en_b lo_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the lo_en pin
XMPEB en_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the n side
XMNE en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 4 um of gates on en
XMPE en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the n side

* INPUT STAGE
* clk_lo is AC coupled onto an inverter that a resistor from its own output
* biases at its threshold, and a DC-coupled inverter of the same ratio follows
* it, so its threshold tracks. Both use low-threshold devices: at ss, -40 C,
* 1.62 V standard devices sit near their thresholds at mid-supply and gave a
* gain below 1 at 866 MHz. Every stage holds its output high in sleep through
* a footer and a pull-up.
XCIN1 in1_gate clk_lo sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, bottom plate on the pin, about 20 times the gate it drives
XRF1 in1_gate s1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm
XMN1 s1 in1_gate stack1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 uA at ss_cold, 110 uA at ff_hot in DC
XMN1E stack1 clk_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x MN1
XMP1 s1 in1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near mid-supply at every corner
XMP1E s1 clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds s1 high in sleep

XMN2 s2 s1 stack2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x MN1
XMN2E stack2 clk_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x MN2
XMP2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x MP1
XMP2E s2 clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds s2 high in sleep

* DUTY TRIM
* A second pull-down, whose strength ctl sets, moves the fall of s3 and so the
* rise of clk_in. With ctl below 0.7 V clk_in sits at 46 to 49 % duty and with
* ctl at vdd at 51 to 54 %, over the corners and inputs.
XMN3 s3 s2 stack3 vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ alone, sets the low end of the trim
XMN3X s3 s2 trim3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim path
XMN3S trim3 ctl stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, spreads the trim over 0.7 V to vdd
XMN3E stack3 clk_en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries both paths, and cuts the trim path in sleep with ctl parked high
XMP3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts 50 % near ctl = 1 V
XMP3E s3 clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds s3 high in sleep

XMN4 clk_in s3 stack4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, a sharp clk_in keeps the two splitter legs matched
XMN4E stack4 clk_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x MN4
XMP4 clk_in s3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x MN4
XMP4E clk_in clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds clk_in high in sleep

* DUTY LOOP
* An integrator on ctl holds the average of clk_in at vref. The reference runs
* through a copy of the clk_in filter, so both leave vdd together when clk_en
* rises; without the copy the loop wound ctl to a rail in the first
* nanoseconds and took over 150 ns to recover.
XRS1 avg1 clk_in vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm
XC1 avg1 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 3 ns with XRS1
XRS2 avg avg1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 160 kohm, light load on XC1
XC2 avg vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 3 ns with XRS2
XMPRT ref_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on, matches XMNRB
XRT ref_top vref1 vss sky130_fd_pr__res_high_po w=0.35 l=159.4 $ 0.75 % below XRB, see below
XRB vref1 ref_bot vss sky130_fd_pr__res_high_po w=0.35 l=160.6 $ with XRT, the Thevenin resistance of XRS1
XMNRB ref_bot clk_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no current in sleep, vref1 then sits at vdd
XCR1 vref1 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ same as XC1
XRR2 vref vref1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ same as XRS2
XCR2 vref vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ same as XC2

XMNENB clk_en_b clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMPENB clk_en_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMPBT bias_top clk_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no current in sleep
XRBIAS nbias bias_top vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm
XMNBD nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches MNT and MNB
XMNBOFF nbias clk_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the tail and MNB off in sleep
XCNB nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the loop back while avg and vref settle
XMNT src nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, same as MNBD
XMNIP mirror avg src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves the tail headroom at ss_cold
XMNIN amp1 vref src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as MNIP
XMPM mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, a standard pfet left the pair in triode at ss_cold
XMPA amp1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as MPM
XMPB ctl amp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x MPA at twice its current, no systematic offset
XMNB ctl nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MNT
XRZ ctl zero vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, a zero near 25 MHz damps the loop
XCM zero amp1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF
XMPCTL ctl clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks ctl at vdd in sleep

* CLOCK SPLITTER
* The true leg starts with a NAND and the complement leg with a pass gate, so
* the rising edges of clk_t and clk_c each come from one falling edge and one
* inverter. Both legs are sized well above the flop load, because the pass
* gate's delay moves over the corners in proportion to its resistance. Both
* clocks stop low in sleep, which parks both flops with y precharged and only
* z to clear. While lo_en is low a copy of the pass gate hangs the same load on
* clk_in, so the duty loop need not trim again when lo_en rises. Without it
* the I-to-Q spacing moved by 2.5 ps over the first 50 ns of the LO.
XMPT1 clk_t_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of clk_in and en
XMPT1E clk_t_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors MPC1E on the other leg
XMNT1 clk_t_b clk_in clk_t_stack vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clk_in on top, en settles first
XMNT1E clk_t_stack en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as MNT1
XMNC1 clk_in en clk_c_b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, sized with MNT1 for the I-to-Q skew
XMPC1 clk_in en_b clk_c_b vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MNC1
XMPC1E clk_c_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds clk_c_b high in sleep, mirrors MPT1E
XMNCD clk_in en_b dummy_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of MNC1, on while lo_en is low
XMPCD clk_in en dummy_c vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of MPC1
XMNCDL vss dummy_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate of MNC2
XMPCDL vdd dummy_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate of MPC2

XMNT2 clk_t clk_t_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 4 fF of flop clock gates
XMPT2 clk_t clk_t_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the n side
XMNC2 clk_c clk_c_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as MNT2
XMPC2 clk_c clk_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as MPT2

* JOHNSON COUNTER
Xflop_i clk_t qb en i ib vdd vss wimn_lodiv_flop
Xflop_q clk_c i en q qb vdd vss wimn_lodiv_flop

* DUMMY LOADS
XMNDQ vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the flop D input that i and qb drive
XMPDQ vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the flop MP1
XMNDIB vss ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as MNDQ
XMPDIB vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as MPDQ

* WIRE ESTIMATE
c_wire_i i vss 20f $ route to the core
c_wire_ib ib vss 20f $ route to the core
c_wire_q q vss 20f $ route to the core
c_wire_qb qb vss 20f $ route to the core
.ends wimn_lodiv

* TSPC FLIP-FLOP
* Positive-edge TSPC with a clear on z and matched out and out_b.
.subckt wimn_lodiv_flop clk d en out out_b vdd vss

* INPUT STAGE
XMP1 stack1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two p in series against one n
XMP2 x clk stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as MP1
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, x only drives MN2

* PRECHARGED STAGE
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y within the low half period at ss_cold
XMN2 y x stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fast y discharge shortens the slow z rise
XMN3 stack2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as MN2

* OUTPUT STAGE
XMP4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with MN4 and MN5, balances the z rise and fall delays
XMN4 z clk stack3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrower than MN2, z falls one gate earlier than it rises
XMN5 stack3 y vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same as MN4

* CLEAR
XMPCLR z en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds z, min size keeps z light

* OUTPUT SPLITTER
* The inverting leg is two inverters and the other a pass gate and one
* inverter, so out and out_b switch together.
XMNS state z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ common to both legs, isolates the dynamic node
XMPS state z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the n side
XMNI state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ with MPI, sized to the pass gate delay on both edges
XMPI state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ wide p, the rising leg is the slower one
XMNT state vdd state_pass vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on
XMPT state vss state_pass vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MNT
XMNO out state_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 28 fF of wire and NAND3 gates
XMPO out state_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the n side
XMNOB out_b state_pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as MNO
XMPOB out_b state_pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as MPO
.ends wimn_lodiv_flop
