.subckt wimn_lodiv clk_lo lo_en clk_en i ib q qb vdd vss

* ENABLE BUFFER
XMNEB en_b lo_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the lo_en pin
XMPEB en_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the n side
XMNE en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 4 um of gates on en
XMPE en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the n side

* INPUT STAGE
* Both legs of the splitter take their edges from these two stages, so the I
* and Q flops switch on one on-chip edge whatever the edge time of clk_lo.
* Each stage is AC coupled onto a gate that a replica of its own inverter
* biases at that inverter's threshold. An edge is then taken at the middle of
* the swing that drives it, and a threshold that moves with temperature can't
* turn slow edges into a duty error. The stages run from clk_en, which comes
* three clk_ref cycles before lo_en, because each coupling capacitor needs
* about 20 ns to settle once its input starts to toggle, and a duty error in
* that time makes adjacent switch gates overlap.
XCIN1 in1_gate clk_lo sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, bottom plate on the pin, about 20 times the gate it drives
XRIN1 in1_gate in1_bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, 4 ns with XCIN1
XMPR1 in1_bias in1_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of MP1IN
XMNR1 in1_bias in1_bias rep1_stack vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of MN1IN
XMNR1E rep1_stack clk_en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of MN1INE, no current in sleep
XMP1IN clk_in_b in1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the n side
XMN1IN clk_in_b in1_gate in1_stack vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4/2 moved no edge by more than 2 ps
XMN1INE in1_stack clk_en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MN1IN
XMP1INE clk_in_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds clk_in_b high in sleep

XCIN2 in2_gate clk_in_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, as XCIN1
XRIN2 in2_gate in2_bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, as XRIN1
XMPR2 in2_bias in2_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of MP2IN
XMNR2 in2_bias in2_bias rep2_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ replica of MN2IN
XMNR2E rep2_stack clk_en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ replica of MN2INE, no current in sleep
XMP2IN clk_in in2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x the n side
XMN2IN clk_in in2_gate in2_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong, the pass-gate leg loads it resistively
XMN2INE in2_stack clk_en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as MN2IN
XMP2INE clk_in clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds clk_in high in sleep

* CLOCK SPLITTER
* The true leg starts with a NAND and the complement leg with a pass gate, so
* the rising edges of clk_t and clk_c each come from one falling edge and one
* inverter. Both legs are sized well above the flop load, because the pass
* gate's delay moves over the corners in proportion to its resistance. Both
* clocks stop low in sleep, which parks both flops with y precharged and only
* z to clear.
XMPT1 clk_t_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of clk_in and en
XMPT1E clk_t_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors MPC1E on the other leg
XMNT1 clk_t_b clk_in clk_t_stack vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clk_in on top, en settles first
XMNT1E clk_t_stack en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as MNT1
XMNC1 clk_in en clk_c_b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, sized with MNT1 for the I-to-Q skew
XMPC1 clk_in en_b clk_c_b vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MNC1
XMPC1E clk_c_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds clk_c_b high in sleep, mirrors MPT1E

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
