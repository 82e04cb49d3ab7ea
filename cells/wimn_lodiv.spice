.subckt wimn_lodiv clk_lo lo_en i ib q qb vdd vss

* ENABLE BUFFER
XMNEB en_b lo_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the lo_en pin
XMPEB en_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the n side
XMNE en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 4 um of gates on en
XMPE en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the n side

* CLOCK SPLITTER
* The true leg starts with a NAND and the complement leg with a pass gate, so
* the rising edges of clk_t and clk_c each come from one falling edge and one
* inverter. The pass gate is sized to the NAND fall at tt. Both clocks stop low
* in sleep, which parks both flops with y precharged and only z to clear.
XMPT1 clk_t_b clk_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of clk_lo and en
XMPT1E clk_t_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors MPC1E on the other leg
XMNT1 clk_t_b clk_lo clk_t_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clk_lo on top, en settles first
XMNT1E clk_t_stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MNT1
XMNC1 clk_lo en clk_c_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, sets the I-to-Q skew
XMPC1 clk_lo en_b clk_c_b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as MNC1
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
