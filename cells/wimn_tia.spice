.subckt wimn_tia inp inn outp outn vcm ibias tia_en bw_sel vdd vss

* ENABLE AND MODE
XMENP en_b tia_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic inverter
XMENN en_b tia_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic inverter
XMBWP bank_on bw_sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic inverter
XMBWN bank_on bw_sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic inverter

* BIAS
* wimn_bias sinks 10 uA from the ibias pin. XMB1 is the unit every pfet_01v8
* current source below is counted in (w=3 l=0.5 at 10 uA).
XMB1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one unit, 10 uA
XMB1OFF ibias tia_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks bias at vdd
XMB2 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one unit, 10 uA
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nfet unit diode
XMB3OFF vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XMB4 vbp2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7  $ 7 units of XMB3, 70 uA to sink the gates' start charge
XMB5 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7  $ a quarter of XM7/XM8
XMB5OFF vbp2 tia_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vdd

* START WINDOW
* In sleep the class-AB gates sit at vdd and stage1 at 0, so each coupling
* capacitor must lose about 1.7 V when the TIA starts, which takes about 1 us
* through XRB1 and XRB2. For the first 125 to 150 ns after tia_en (tia_startup,
* every corner) the gates are tied straight to vbp2 instead, and XMB4 sinks that
* charge. XMTIM charges XCT from the bias mirror until XMTN trips near its
* threshold, so a slow corner, which needs the longest window, also gets it.
* The window must end before lo_en, three clk_ref cycles (187 ns) after tia_en.
XMTIM timer ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half a unit, 5 uA
XMTIMOFF timer en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.15 pF, bottom plate on vss
XMTP timer_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the trip point follows the nfet threshold
XMTN timer_b timer vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong against XMTP, trips a little above threshold
XMWP1 start_b tia_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND2
XMWP2 start_b timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND2
XMWN1 start_b tia_en start_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND2
XMWN2 start_mid timer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND2
XMSTP start start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic inverter
XMSTN start start_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic inverter

* INPUT STAGE
* The tail has 47 units, not the 48 that XMTE1, XMTE2 and the load ratio
* suggest, because the mirrors' drains sit at different voltages. With 47 the
* operating point puts the output common mode within 8 mV of vcm at every corner.
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=47 m=47  $ 47 units, 0.47 mA
XMTOFF tail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss, pair stays off
XM1 stage1_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ gm/Id near 11, l=0.5 for output resistance
XM2 stage1_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ matches XM1

* The clamp pair sees vcm, which is the input common mode in normal
* operation, so it takes a fixed 3% of the tail. If the inputs rise towards
* the rail the tail current moves into the clamp and pulls both first-stage
* nodes up, which turns the output nfets on and brings the common mode back.
XMCL1 stage1_p vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3% of XM1
XMCL2 stage1_n vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3% of XM2

* The whole load is steered by the common-mode loop, with no fixed part.
* A fixed part would hold the first stage low while the input pair is cut
* off, which is the latched state.
XM3C stage1_p vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12  $ 12 units of XMD2, 0.22 mA
XM4C stage1_n vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12  $ 12 units of XMD2, 0.22 mA
XMS1OFF stage1_p en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XMS2OFF stage1_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss

* OUTPUT STAGE
XM5 ota_outp stage1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ wide so stage1 sits near 0.64 V
XM6 ota_outn stage1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ matches XM5
XM7 ota_outp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=28 m=28  $ four times XMB5, 0.3 mA quiescent
XM8 ota_outn gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=28 m=28  $ four times XMB5, 0.3 mA quiescent

* class-AB drive of the pfets
XRB1 gate_p vbp2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kohm, corner 0.7 MHz with XCA1
XRB2 gate_n vbp2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kohm
XCA1 stage1_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3  $ 1 pF, ten times the pfet gate
XCA2 stage1_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3  $ 1 pF
c_bottom_ca1 gate_p vss 10f  $ bottom plate of XCA1, met3 to substrate
c_bottom_ca2 gate_n vss 10f  $ bottom plate of XCA2
XMSG1N gate_p start vbp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ start switch, 0.9 to 2.6 kohm at the four corners' vbp2, a few ns with XCA1
XMSG1P gate_p start_b vbp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ start switch
XMSG2N gate_n start vbp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ start switch
XMSG2P gate_n start_b vbp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ start switch

* When tia_en falls, stage1 drops to 0 and drags the gates down through XCA1
* and XCA2. The pull-ups hold the output pfets off, so they can't drive the
* outputs against the sleep pull-downs.
XMGOFF1 gate_p tia_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vdd, minimum size is enough against XCA1
XMGOFF2 gate_n tia_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vdd, minimum size is enough against XCA2

* Miller compensation
XRZ1 stage1_p zero_p vss sky130_fd_pr__res_high_po w=2 l=3  $ 0.69 kohm, zero near 160 MHz
XRZ2 stage1_n zero_n vss sky130_fd_pr__res_high_po w=2 l=3  $ 0.69 kohm
XCC1 zero_p ota_outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, 1 MHz mode
XCC2 zero_n ota_outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF
c_bottom_cc1 ota_outp vss 18f  $ bottom plate of XCC1
c_bottom_cc2 ota_outn vss 18f  $ bottom plate of XCC2

* In the 250 kHz mode the bank loads each output with about 17 pF, so the
* Miller capacitance is tripled to keep the second pole clear of crossover.
XMCSW1 zero_p bank_on cc_slow_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ in series with XRZ1 for XCC3, 0.41 kohm at tt, 2.5 kohm at ss_cold
XMCSW2 zero_n bank_on cc_slow_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMCSW1
XCC3 cc_slow_p ota_outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2  $ 3.6 pF, 250 kHz mode
XCC4 cc_slow_n ota_outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2  $ 3.6 pF
c_bottom_cc3 ota_outp vss 36f  $ bottom plate of XCC3
c_bottom_cc4 ota_outn vss 36f  $ bottom plate of XCC4

* The series resistors are the break point of the stability bench, which
* injects on both sides of them and needs no value. They also isolate the
* output stage from the feedback network.
XRO1 ota_outp outp sky130_fd_pr__res_generic_po w=4 l=0.5  $ 6 ohm
XRO2 ota_outn outn sky130_fd_pr__res_generic_po w=4 l=0.5  $ 6 ohm
XMPD1 outp en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pull-down in sleep
XMPD2 outn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pull-down in sleep

* COMMON-MODE FEEDBACK
XRS1 outp cm_sense vss sky130_fd_pr__res_high_po w=1 l=120  $ 39 kohm, ten times Rf
XRS2 outn cm_sense vss sky130_fd_pr__res_high_po w=1 l=120  $ 39 kohm
XCS1 cm_sense outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, flat sense above 20 MHz
XCS2 cm_sense outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
c_bottom_cs1 outp vss 5f  $ bottom plate of XCS1
c_bottom_cs2 outn vss 5f  $ bottom plate of XCS2
XMTE1 cm_src1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  $ 2 units, 20 uA
XMTE2 cm_src2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  $ matches XMTE1
XMTE1OFF cm_src1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XMTE2OFF cm_src2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss

* Degeneration sets the common-mode crossover near 17 MHz, below the output
* pole that the mixer's common-mode load (about 14 pF through Cf) creates.
* The resistor joins the two sources, each fed by its own half of the tail, so
* no bias current flows in it and the tail keeps the 0.2 V that a resistor in
* each leg would drop. At the ss_cold operating point XMTE1 is 0.2 V clear of
* saturation, against 48 mV with a resistor in each leg.
XRE cm_src1 cm_src2 vss sky130_fd_pr__res_high_po w=1 l=60  $ 20 kohm, 10 kohm on each side
XME1 cm_ref vcm cm_src1 cm_src1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA
XME2 vcmfb cm_sense cm_src2 cm_src2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XME1
XMD1 cm_ref cm_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances XMD2
XMD2 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM3C/XM4C
XMD1OFF cm_ref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss
XMD2OFF vcmfb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks at vss

* FEEDBACK NETWORK
* Every MIM capacitor here has its bottom plate (c1) on the OTA input side.
XRF1 outp inn vss sky130_fd_pr__res_high_po w=2 l=22.35  $ 3.83 kohm, centres both modes in their windows with the bank
XRF2 outn inp vss sky130_fd_pr__res_high_po w=2 l=22.35  $ 3.83 kohm
XCF1 outp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=24 m=24  $ 43.6 pF, 1 MHz mode
XCF2 outn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=24 m=24  $ 43.6 pF
c_bottom_cf1 inn vss 0.41p  $ bottom plate of XCF1, 17 fF per 30 um unit
c_bottom_cf2 inp vss 0.41p  $ bottom plate of XCF2

* The bank has a switch on each side. With a switch on the input side only,
* the open bank would still load the output in the 1 MHz mode with 1.2 pF
* (132 pF in series with its 1.24 pF bottom plate), about a quarter more than
* the rest of the output node.
XMSWO1 outp bank_on bank_top_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 34 ohm, under 1% of Rf
XMSWO2 outn bank_on bank_top_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 34 ohm
XCB1 bank_top_p bank_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=73 m=73  $ 132 pF, 250 kHz mode
XCB2 bank_top_n bank_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=73 m=73  $ 132 pF
c_bottom_cb1 bank_p vss 1.24p  $ bottom plate of XCB1, 17 fF per 30 um unit
c_bottom_cb2 bank_n vss 1.24p  $ bottom plate of XCB2
XMSW1 bank_p bank_on inn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 34 ohm at virtual ground
XMSW2 bank_n bank_on inp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 34 ohm at virtual ground

* OUTPUT CAPACITORS
* They lower the baseband impedance at the LO harmonics, which the mixer
* translates into the input impedance (S11 -5.5 dB without them at tt).
XCL1 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2  $ 3.6 pF, S11 -10 dB at tt against -7.8 dB with 1.8 pF
XCL2 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2  $ 3.6 pF
c_bottom_cl1 outp vss 36f  $ bottom plate of XCL1
c_bottom_cl2 outn vss 36f  $ bottom plate of XCL2

* WIRING
c_wire_inp inp vss 50f  $ estimate, mixer to TIA
c_wire_inn inn vss 50f  $ estimate, mixer to TIA
c_wire_outp outp vss 50f  $ estimate, TIA to pin
c_wire_outn outn vss 50f  $ estimate, TIA to pin
.ends wimn_tia
