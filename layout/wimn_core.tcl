drc off
snap internal

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a rectangle turned clockwise about the origin by 90 degrees, turns times
proc turned {coords turns} {
    lassign $coords x1 y1 x2 y2
    for {set step 0} {$step < $turns} {incr step} {
        lassign [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] x1 y1 x2 y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# a rectangle and its three turns, one for each slice
proc rect4 {layer x1 y1 x2 y2} {
    foreach turns {0 1 2 3} {
        rect $layer {*}[turned [list $x1 $y1 $x2 $y2] $turns]
    }
}

proc label_at {name layer coords} {
    lassign $coords x1 y1 x2 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

proc port_at {name index layer coords} {
    label_at $name $layer $coords
    port make $index
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m1 stripe of a source or drain, stretched from y1 to y2
proc stripe {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Places a kit transistor with its centre at x y. Guard rings are off: the
# rows get their own taps. pads = 1 keeps the m1 on the gate contacts.
# extra holds more generator parameters, and shift is the offset of the
# diffusion from the middle of the cell when they make it lopsided.
proc device {name model w nf x y {flip 0} {pads 0} {extra {}} {shift 0.0}} {
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf $nf
    dict set params guard 0
    dict set params viagate [expr {$pads ? 100 : 0}]
    set params [dict merge $params $extra]
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    if {$flip} {upsidedown}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) * 0.0025}]] [format %.3fum [expr {$y - $shift - ($y2 - $y1) * 0.0025}]]
    select clear
}

# Dummy at a row end: gate, source and drain all on the rail, through one
# m1 plate that reaches the rail at rail_y.
proc dummy {name model w x y rail_y} {
    device $name $model $w 1 $x $y 0 1
    set reach [expr {$w / 2.0 + ($model eq "sky130_fd_pr__pfet_01v8" ? 0.435 : 0.39)}]
    rect metal1 [expr {$x - 0.355}] [expr {min($y - $reach, $rail_y)}] \
        [expr {$x + 0.355}] [expr {max($y + $reach, $rail_y)}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# LO SLICE
# Drawn in um in the upper left quadrant, with the RF hub at the origin. The
# NAND3 and three inverters sit in an n row over the vss rail and a p row
# under the vdd rail, and the switch beside them next to the hub. Gates run
# on li, so the source and drain stripes cross them on m1.

load wimn_core_slice

# vss rail and substrate tap
rect psubdiff -20.2 4.2 -0.8 4.7
rect locali -20.1 4.365 -0.9 4.535
rect psubdiffcont -20.0 4.365 -1.0 4.535
rect viali -19.9 4.365 -1.1 4.535
rect metal1 -20.5 4.15 -0.6 4.75

# vdd rail, well tap and well
rect nwell -20.2 9.2 -14.6 18.75
rect nwell -14.6 10.3 -7.7 18.75
rect nsubdiff -19.9 17.95 -8.3 18.45
rect locali -19.8 18.115 -8.4 18.285
rect nsubdiffcont -19.7 18.115 -8.5 18.285
rect viali -19.6 18.115 -8.6 18.285
rect metal1 -20.5 17.9 -8.0 18.5

# row ends
dummy dummy_n_left $nfet 1.2 -19.2 7.9 4.5
dummy dummy_p_left $pfet 0.84 -19.2 10.12 18.2
dummy dummy_n_right $nfet 3.0 -8.6 7.0 4.5
dummy dummy_p_right $pfet 6.0 -8.6 14.1 18.2

# The n devices are aligned at their top edge and the p devices at their
# bottom edge, so the nets between the stages stay in the gap between the
# rows, and their sources reach the rails on long stripes. The gap is 1.2 um
# at the NAND3 and the first inverter, where every fF on and_b raises the
# crossing of adjacent gates by about 0.1 V at ss_cold, and 2.6 um at the
# later stages, which need the room.

# NAND3: fingers en, start, stop from left to right; the p side is turned
# over so that the start contact faces the n side
device nand_n $nfet 1.2 3 -17.2 7.9
device nand_p $pfet 0.84 3 -17.2 10.12 1
stripe -17.92 4.5 7.3
stripe -17.92 10.54 18.2
stripe -16.96 10.54 18.2
stripe -16.48 8.5 9.7
stripe -17.44 9.25 9.7
rect metal1 -17.555 9.25 -15.355 9.48

# en: left strap, out on m2 above the stop wire
rect locali -18.5 6.94 -18.3 11.485
rect locali -18.5 6.94 -17.515 7.11
rect locali -18.5 10.775 -17.515 10.945
mcon -18.4 11.4
via1 -18.4 11.4
rect metal2 -20.5 11.24 -18.24 11.56

# start: up to the route along the top edge, beside the NAND3
rect locali -17.285 8.69 -17.115 9.465
rect locali -18.035 9.295 -17.115 9.465
mcon -17.95 9.38
via1 -17.95 9.38
rect metal2 -18.11 9.22 -15.54 9.54
rect metal2 -15.86 9.22 -15.54 19.65
rect metal2 -15.86 19.35 0.0 19.65

# stop: from the n contact down to the bottom edge, and round the left side
# on m2 to the p contact. No stop wire runs beside and_b, because charge
# coupled from stop into and_b delays the end of the pulse.
rect locali -16.805 6.3 -16.635 7.11
mcon -16.72 6.4
rect metal1 -17.36 6.24 -16.575 6.56
via1 -17.2 6.4
rect metal2 -19.65 6.24 -17.04 6.56
rect metal2 -19.65 4.0 -19.35 6.56
rect metal2 -19.06 6.24 -18.74 11.02
rect metal2 -19.06 10.7 -16.14 11.02
rect locali -16.885 10.775 -16.215 10.945
mcon -16.3 10.86
via1 -16.3 10.86

# first inverter, its input contact on the gate line and its output stripe
# moved aside in the gap. Its gates have no contact on the far side, which
# would only load and_b.
device inv1_n $nfet 1.0 1 -15.5 8.0 0 0 {topc 1 botc 0} -0.155
device inv1_p $pfet 1.5 1 -15.5 10.45 0 0 {topc 0 botc 1} 0.095
stripe -15.74 4.5 7.5
stripe -15.74 11.2 18.2
rect metal1 -15.215 8.3 -14.985 9.9
rect metal1 -15.375 8.3 -14.985 8.5
rect metal1 -15.375 9.7 -14.985 9.9
rect locali -15.585 8.69 -15.415 9.5
mcon -15.5 9.365
rect metal1 -15.215 9.755 -13.105 10.045

# second inverter
device inv2_n $nfet 2.5 1 -12.8 7.25
device inv2_p $pfet 5.4 1 -12.8 13.8
stripe -13.04 4.5 6.0
stripe -13.04 16.5 18.2
stripe -12.56 8.5 11.1
rect locali -12.885 8.69 -12.715 10.865
rect locali -13.335 9.815 -12.715 9.985
mcon -13.25 9.9
rect metal1 -12.675 9.755 -11.555 10.045

# third inverter, gates joined on li around the left side
device inv3_n $nfet 3.0 3 -10.6 7.0
device inv3_p $pfet 6.0 3 -10.6 14.1 1
foreach x {-11.32 -10.36} {
    stripe $x 4.5 5.5
    stripe $x 17.1 18.2
}
foreach x {-10.84 -9.88} {
    stripe $x 8.5 11.1
}
rect locali -11.8 5.14 -11.6 17.505
rect locali -11.8 5.14 -9.955 5.31
rect locali -11.8 8.69 -10.435 8.86
rect locali -11.8 10.695 -10.435 10.865
rect locali -11.8 17.335 -9.955 17.505
mcon -11.7 9.9

# gate line to the switch, over the switch's left dummy on m2
rect metal1 -10.955 9.2 -7.44 9.5
via1 -7.6 9.35
rect metal2 -7.76 9.19 -5.84 9.51
via1 -6.0 9.35
mcon -6.0 9.35

# SWITCH
# Drains on the lower m2 bar, which drops to the hub, sources on the upper
# bar. Gate contacts alternate top and bottom and are joined by an li ring.
device switch $nfet 7.5 6 -4.0 9.25
dummy dummy_switch_left $nfet 7.5 -6.8 9.25 4.5
dummy dummy_switch_right $nfet 7.5 -1.3 9.25 4.5
rect locali -6.1 5.14 -1.9 5.31
rect locali -6.1 13.19 -1.9 13.36
rect locali -6.1 5.14 -5.9 13.36
rect locali -2.1 5.14 -1.9 13.36
foreach x {-4.96 -4.0 -3.04} {
    rect via1 [expr {$x - 0.13}] 5.8 [expr {$x + 0.13}] 8.8
}
foreach x {-5.44 -4.48 -3.52 -2.56} {
    rect via1 [expr {$x - 0.13}] 9.9 [expr {$x + 0.13}] 12.7
}
rect metal2 -5.3 5.75 -2.7 8.85
rect metal2 -5.7 9.85 -2.3 12.75
rect metal2 -3.7 3.4 -2.7 6.0

# CORE
# The slice turned by 0, 90, 180 and 270 degrees clockwise about the hub.

load wimn_core
foreach turn {0 90 180 270} {
    box 0 0 0 0
    getcell wimn_core_slice $turn child 0 0 parent 0 0
    identify slice$turn
}

# RF hub and spokes
# The four spokes are equal so that every LO input crosses rf the same way.
# Only the north one goes on to the DC block.
rect metal2 -3.75 -3.75 3.75 3.75
rect metal3 -3.5 -3.5 3.5 3.5
rect4 via2 -3.2 2.0 -2.0 3.2
rect via3 -1.0 -1.0 1.0 1.0
rect metal4 -2.7 -2.7 2.7 2.7
rect4 metal4 1.5 0.0 2.5 20.0
rect metal4 1.5 20.0 2.5 29.0

# LO inputs between neighbouring slices
rect4 metal2 -0.1 19.35 4.1 19.65

# supply and enable rings, and the slice ends that reach them
rect4 metal2 -22.5 -22.5 -22.0 22.5
rect4 metal2 -24.5 -24.5 -23.0 24.5
rect4 metal2 -26.6 -26.6 -25.1 26.6
rect4 metal2 -22.5 11.24 -20.5 11.56
rect4 metal1 -24.3 4.15 -20.5 4.75
rect4 via1 -24.2 4.22 -23.3 4.68
rect4 metal1 -26.4 17.9 -20.5 18.5
rect4 via1 -26.3 17.97 -25.4 18.43

# DC BLOCK
# 3 x 11 units. The top plates come out at the bottom edge of each column
# and are joined below it, clear of the bottom plates' own stubs.
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 30
dict set params l 30
dict set params nx 3
dict set params ny 11
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 dc_block {*}$params
select cell dc_block
lassign [box values] x1 y1 x2 y2
set block_x 2.73
set block_bottom 30.2
set block_top [expr {$block_bottom + ($y2 - $y1) * 0.005}]
move to [format %.3fum [expr {$block_x - ($x2 - $x1) * 0.0025}]] [format %.3fum $block_bottom]
select clear
foreach x {-33.79 -0.73 32.33} {
    rect metal4 [expr {$block_x + $x - 0.26}] 28.0 [expr {$block_x + $x + 0.26}] [expr {$block_bottom + 0.1}]
}
rect metal4 [expr {$block_x - 34.3}] 28.0 [expr {$block_x + 32.84}] 29.0

# The bottom plates are joined in each column only. Their stubs at the top
# edge are joined above it, away from rf.
foreach x {-17.39 15.67 48.73} {
    rect metal4 [expr {$block_x + $x - 0.26}] [expr {$block_top - 0.1}] [expr {$block_x + $x + 0.26}] [expr {$block_top + 1.2}]
}
rect metal4 [expr {$block_x - 17.65}] [expr {$block_top + 1.2}] [expr {$block_x + 48.99}] [expr {$block_top + 2.2}]

# PORTS
# Numbered in the schematic's port order. The switch gates are labelled too,
# for probes.
set coords [list [expr {$block_x - 1.0}] [expr {$block_top - 3.0}] [expr {$block_x + 1.0}] [expr {$block_top - 1.0}]]
rect metal3 {*}$coords
port_at rf_in 1 metal3 $coords
foreach name {i q ib qb} index {2 4 3 5} turns {0 1 2 3} {
    port_at $name $index metal2 [turned {0.5 19.35 1.0 19.65} $turns]
}
port_at lo_en 6 metal2 {-1.0 22.0 1.0 22.5}
foreach name {bb0 bb90 bb180 bb270} index {7 8 9 10} turns {0 1 2 3} {
    set coords [turned {-4.2 10.8 -3.8 11.8} $turns]
    rect metal2 {*}$coords
    port_at $name $index metal2 $coords
}
port_at vdd 11 metal2 {-1.0 25.1 1.0 26.6}
port_at vss 12 metal2 {-1.0 23.0 1.0 24.5}
foreach name {gate0 gate90 gate180 gate270} turns {0 1 2 3} {
    set coords [turned {-9.3 9.2 -9.0 9.5} $turns]
    rect metal1 {*}$coords
    label_at $name metal1 $coords
}

select top cell
gds write wimn_core
quit -noprompt
