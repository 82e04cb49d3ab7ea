drc off
snap internal

# SIZES
# Widths in um, per finger where a stage is split into columns. They must
# agree with cells/wimn_core.spice.
set size [dict create \
    nand_n 2.1 nand_p 1.5 \
    inv1_n 1.0 inv1_p 1.65 \
    inv2_n 1.65 inv2_p 3.6 inv2_columns 2 \
    inv3_n 2.8 inv3_p 4.0 inv3_columns 6 \
    switch 3.75 switch_fingers 16]

# HELPERS

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

proc port_at {name index layer x1 y1 x2 y2} {
    label_at $name $layer $x1 $y1 $x2 $y2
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

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Places a kit transistor with its diffusion centred at x y. Guard rings are
# off unless extra asks for one. pads = 1 puts m1 on the gate contacts.
# The generator centres a device on its poly, so one with a gate contact at
# one end only has its diffusion moved away from that contact by half the
# contact's reach (0.155 um for an nfet, 0.1775 um for a pfet).
proc device {name model w nf x y {orient 0} {pads 1} {extra {}}} {
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf $nf
    dict set params guard 0
    dict set params viagate [expr {$pads ? 100 : 0}]
    set params [dict merge $params $extra]
    set reach [expr {[string match *pfet* $model] ? 0.1775 : 0.155}]
    set offset [expr {([dict get $params botc] - [dict get $params topc]) * $reach}]
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def $orient child 0 0 parent [um $x] [um [expr {$y - $offset}]]
    identify $name
    select clear
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# LO SLICE
# Drawn in um in the upper left quadrant with the RF hub at the origin. The
# other quadrants are mirror images, so every matched device has vertical
# poly. The switch sits in its own tap ring at the hub, and the NAND3 and the
# three inverters stand above it in an n row over the vss rail and a p row
# under the vdd rail. Each stage's gate contacts face the gap between the
# rows, where its input plate runs on m1, and drains are joined on m2 over
# the rows.

set y_vss 6.3         ;# vss rail centre
set y_ntop 10.0       ;# top edge of the n diffusions
set y_pbot 11.6       ;# bottom edge of the p diffusions
set y_vdd [expr {$y_pbot + max([dict get $size inv3_p], [dict get $size inv2_p]) + 1.0}]
set y_npad [expr {$y_ntop + 0.275}]
set y_ppad [expr {$y_pbot - 0.32}]

# switch, its east end fixed next to the hub
set fingers [dict get $size switch_fingers]
set x_switch [expr {-0.655 - 0.24 * ($fingers + 2)}]
set y_switch 2.745
set x_strap -8.8      ;# gate strap on m2 over the driver
set x_strap_low [expr {$x_switch - 0.24 * ($fingers + 2) - 1.425}]  ;# on m3 beside the switch

# driver columns
set x_nand -14.6
set x_inv1 -12.2
set x_inv2 -11.0
set x_inv3 -8.1

# LO pins of the NAND3, one diagonal step apart on the quadrant's diagonal.
# The two routes then swap between the slice types without crossing, and
# every LO line has the same length and the same surroundings.
set p_stop [list [expr {$x_nand + 1.0}] [expr {$y_pbot + [dict get $size nand_p] + 0.5}]]
set p_start [list [expr {$x_nand + 0.2}] [expr {[lindex $p_stop 1] + 0.8}]]
set y_lo_north [expr {$y_vdd + 1.4}]
set x_en [expr {-$y_lo_north - 0.8}]     ;# lo_en ring
set x_ring_vss [expr {$x_en - 0.8}]      ;# vss ring centre
set x_ring_vdd [expr {$x_ring_vss - 2.0}] ;# vdd ring centre
set x_lo_west [expr {2 * ([lindex $p_start 0] + [lindex $p_start 1]) - $y_lo_north}]

proc slice_devices {} {
    global size nfet pfet y_ntop y_pbot x_switch y_switch x_nand x_inv1 x_inv2 x_inv3
    set nand_n [dict get $size nand_n]
    set nand_p [dict get $size nand_p]

    # switch with a dummy finger at each end, in its own ring
    device switch $nfet [dict get $size switch] [expr {[dict get $size switch_fingers] + 2}] \
        $x_switch $y_switch 0 0 {guard 1 viagl 0 viagr 0 viagt 0 viagb 0}

    # NAND3 fingers en, start and stop from left to right, the p side upside
    # down so that start faces the gap on both sides
    device nand_n $nfet $nand_n 3 $x_nand [expr {$y_ntop - $nand_n / 2.0}] 0 0
    device nand_p $pfet $nand_p 3 $x_nand [expr {$y_pbot + $nand_p / 2.0}] v 0

    # inverters, gate contacts in the gap only
    set n_top {topc 1 botc 0}
    set p_bottom {topc 0 botc 1}
    foreach stage {inv1 inv2 inv3} x0 [list $x_inv1 $x_inv2 $x_inv3] {
        set columns [expr {$stage eq "inv1" ? 1 : [dict get $size ${stage}_columns]}]
        set wn [dict get $size ${stage}_n]
        set wp [dict get $size ${stage}_p]
        for {set k 0} {$k < $columns} {incr k} {
            set x [expr {$x0 + $k}]
            device ${stage}_n$k $nfet $wn 1 $x [expr {$y_ntop - $wn / 2.0}] 0 1 $n_top
            device ${stage}_p$k $pfet $wp 1 $x [expr {$y_pbot + $wp / 2.0}] 0 1 $p_bottom
        }
    }
}

# Dummy at a row end, with gate, source and drain tied to the rail by one m1 plate
proc dummy {name model w x rail_y} {
    global y_ntop y_pbot
    if {$model eq "sky130_fd_pr__nfet_01v8"} {
        device $name $model $w 1 $x [expr {$y_ntop - $w / 2.0}] 0 1 {topc 1 botc 0}
        rect metal1 [expr {$x - 0.355}] $rail_y [expr {$x + 0.355}] [expr {$y_ntop + 0.39}]
    } else {
        device $name $model $w 1 $x [expr {$y_pbot + $w / 2.0}] 0 1 {topc 0 botc 1}
        rect metal1 [expr {$x - 0.355}] [expr {$y_pbot - 0.435}] [expr {$x + 0.355}] $rail_y
    }
}

# m1 from a source strip to its rail
proc to_rail {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# via1 column on a drain strip, y1 to y2
proc drain_vias {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc draw_slice {cell swapped} {
    global size nfet pfet y_vss y_ntop y_pbot y_vdd y_npad y_ppad x_ring_vss x_ring_vdd x_en
    global x_switch y_switch x_strap x_strap_low fingers x_nand x_inv1 x_inv2 x_inv3
    global p_stop p_start y_lo_north x_lo_west
    load $cell
    slice_devices

    set nand_n [dict get $size nand_n]
    set nand_p [dict get $size nand_p]
    set y_nand_nbot [expr {$y_ntop - $nand_n}]
    set y_nand_ptop [expr {$y_pbot + $nand_p}]

    # RAILS
    # Taps are islands along each rail, because a continuous tap strip makes
    # the resistance extraction's substrate network several times larger.
    # The switch ring meets the vss rail at three of them.
    set straps [list [expr {$x_switch - 0.24 * ($fingers + 3)}] $x_switch -0.2]
    foreach x [list $x_ring_vss -15.0 -11.4 {*}[lrange $straps 0 1] 0.0] {
        rect psubdiff [expr {$x - 0.45}] 6.05 [expr {$x + 0.45}] 6.55
        rect locali [expr {$x - 0.4}] 6.135 [expr {$x + 0.4}] 6.465
        rect psubdiffcont [expr {$x - 0.3}] 6.215 [expr {$x + 0.3}] 6.385
        rect viali [expr {$x - 0.3}] 6.215 [expr {$x + 0.3}] 6.385
    }
    foreach x $straps {
        rect locali [expr {$x - 0.1}] [expr {2 * $y_switch - 0.1}] [expr {$x + 0.1}] 6.2
    }
    foreach x {-15.5 -11.4 -7.6 -4.0 -0.4} {
        rect nsubdiff [expr {$x - 0.45}] [expr {$y_vdd - 0.25}] [expr {$x + 0.45}] [expr {$y_vdd + 0.25}]
        rect locali [expr {$x - 0.4}] [expr {$y_vdd - 0.165}] [expr {$x + 0.4}] [expr {$y_vdd + 0.165}]
        rect nsubdiffcont [expr {$x - 0.3}] [expr {$y_vdd - 0.085}] [expr {$x + 0.3}] [expr {$y_vdd + 0.085}]
        rect viali [expr {$x - 0.3}] [expr {$y_vdd - 0.085}] [expr {$x + 0.3}] [expr {$y_vdd + 0.085}]
    }
    rect nwell $x_lo_west 11.1 0.0 [expr {$y_vdd + 0.75}]

    # m1 rails with m2 straps, out to the rings
    rect metal1 [expr {$x_ring_vss - 0.5}] [expr {$y_vss - 0.4}] 0.0 [expr {$y_vss + 0.4}]
    rect metal2 [expr {$x_en + 0.9}] [expr {$y_vss - 0.4}] 0.0 [expr {$y_vss + 0.4}]
    rect metal1 [expr {$x_ring_vdd - 0.5}] [expr {$y_vdd - 0.4}] 0.0 [expr {$y_vdd + 0.4}]
    rect metal2 [expr {$x_en + 0.9}] [expr {$y_vdd - 0.4}] 0.0 [expr {$y_vdd + 0.4}]
    foreach {x y} [list $x_ring_vss $y_vss [expr {$x_en + 1.3}] $y_vss -12.5 $y_vss -6.0 $y_vss -2.5 $y_vss \
            $x_ring_vdd $y_vdd [expr {$x_en + 1.3}] $y_vdd -12.5 $y_vdd -8.5 $y_vdd -4.5 $y_vdd -0.6 $y_vdd] {
        rect via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # row ends
    dummy dummy_n_west $nfet $nand_n [expr {$x_nand - 1.6}] [expr {$y_vss + 0.4}]
    dummy dummy_p_west $pfet $nand_p [expr {$x_nand - 1.6}] [expr {$y_vdd - 0.4}]
    dummy dummy_n_east $nfet [dict get $size inv3_n] -2.1 [expr {$y_vss + 0.4}]
    dummy dummy_p_east $pfet [dict get $size inv3_p] -2.1 [expr {$y_vdd - 0.4}]

    # NAND3
    # n strips: vss, two stack nodes, and_b; p strips: vdd, and_b, vdd, and_b
    set s0 [expr {$x_nand - 0.72}]
    set s1 [expr {$x_nand - 0.24}]
    set s2 [expr {$x_nand + 0.24}]
    set s3 [expr {$x_nand + 0.72}]
    to_rail $s0 $y_nand_nbot [expr {$y_vss + 0.4}]
    to_rail $s0 $y_nand_ptop [expr {$y_vdd - 0.4}]
    to_rail $s2 $y_nand_ptop [expr {$y_vdd - 0.4}]

    # and_b: both p drains and the stack top meet in the gap and go to inv1
    rect metal1 [expr {$s1 - 0.115}] 10.95 [expr {$s1 + 0.115}] $y_pbot
    rect metal1 [expr {$s3 - 0.115}] $y_ntop [expr {$s3 + 0.115}] $y_pbot
    rect metal1 [expr {$s1 - 0.115}] 10.95 [expr {$x_inv1 - 0.1}] 11.18

    # start: one li strap across the gap, m2 up to its pin
    set x_start [lindex $p_start 0]
    rect locali [expr {$x_nand - 0.085}] [expr {$y_npad - 0.085}] [expr {$x_nand + 0.085}] [expr {$y_ppad + 0.085}]
    set y_stack [expr {$y_npad + 0.04}]
    rect locali [expr {$x_nand - 0.165}] [expr {$y_npad - 0.085}] [expr {$x_start + 0.1}] [expr {$y_stack + 0.085}]
    mcon $x_start $y_stack
    via1 $x_start $y_stack
    rect metal2 [expr {$x_start - 0.15}] $y_stack [expr {$x_start + 0.15}] [lindex $p_start 1]
    via2 {*}$p_start

    # stop and en: the far-side contacts step east over a strip that has no
    # m1 beyond the diffusion, and rise to m3 (stop) or m2 (en)
    set x_stop [lindex $p_stop 0]
    set x_en_stack [expr {$x_nand - 0.3}]
    set y_n_stack [expr {$y_nand_nbot - 0.5}]
    set y_p_stack [lindex $p_stop 1]
    foreach {finger x_to} [list [expr {$x_nand - 0.48}] $x_en_stack [expr {$x_nand + 0.48}] $x_stop] {
        set x1 [expr {$finger - 0.165}]
        set x2 [expr {$x_to + 0.1}]
        rect locali $x1 [expr {$y_n_stack - 0.085}] $x2 [expr {$y_nand_nbot - 0.19}]
        rect locali [expr {$finger - 0.165}] [expr {$y_nand_nbot - 0.36}] [expr {$finger + 0.165}] [expr {$y_nand_nbot - 0.19}]
        rect locali $x1 [expr {$y_nand_ptop + 0.235}] $x2 [expr {$y_p_stack + 0.085}]
        mcon $x_to $y_n_stack
        via1 $x_to $y_n_stack
        mcon $x_to $y_p_stack
        via1 $x_to $y_p_stack
    }
    rect metal2 [expr {$x_en_stack - 0.15}] $y_n_stack [expr {$x_en_stack + 0.15}] $y_p_stack
    via2 $x_stop $y_n_stack
    via2 $x_stop $y_p_stack
    rect metal3 [expr {$x_stop - 0.15}] $y_n_stack [expr {$x_stop + 0.15}] $y_p_stack

    # en out to the lo_en ring
    rect metal2 [expr {$x_en - 0.15}] [expr {$y_n_stack - 0.15}] $x_en_stack [expr {$y_n_stack + 0.15}]

    # INVERTERS
    # inv1: input plate on and_b, drain out on m2 to the inv2 plate
    set d [expr {$x_inv1 + 0.22}]
    to_rail [expr {$x_inv1 - 0.22}] [expr {$y_ntop - [dict get $size inv1_n]}] [expr {$y_vss + 0.4}]
    to_rail [expr {$x_inv1 - 0.22}] [expr {$y_pbot + [dict get $size inv1_p]}] [expr {$y_vdd - 0.4}]
    rect metal1 [expr {$x_inv1 - 0.145}] [expr {$y_npad - 0.115}] [expr {$x_inv1 + 0.145}] [expr {$y_ppad + 0.115}]
    drain_vias $d [expr {$y_ntop - [dict get $size inv1_n] + 0.1}] [expr {$y_ntop - 0.1}]
    drain_vias $d [expr {$y_pbot + 0.1}] [expr {$y_pbot + [dict get $size inv1_p] - 0.1}]
    rect metal2 [expr {$d - 0.15}] [expr {$y_ntop - [dict get $size inv1_n] + 0.05}] [expr {$d + 0.15}] [expr {$y_pbot + [dict get $size inv1_p] - 0.05}]
    rect metal2 [expr {$d - 0.15}] 10.62 [expr {$x_inv2 - 0.5}] 10.94
    via1 [expr {$x_inv2 - 0.5}] 10.78

    # inv2 and inv3: columns one um apart, input plates across the gap, drains
    # on m2 bars over each row
    foreach stage {inv2 inv3} x0 [list $x_inv2 $x_inv3] {
        set columns [dict get $size ${stage}_columns]
        set wn [dict get $size ${stage}_n]
        set wp [dict get $size ${stage}_p]
        set x_last [expr {$x0 + $columns - 1}]
        set x_from [expr {$stage eq "inv2" ? $x0 - 0.66 : $x0 - 0.145}]
        rect metal1 $x_from [expr {$y_npad - 0.115}] [expr {$x_last + 0.145}] [expr {$y_ppad + 0.115}]
        for {set k 0} {$k < $columns} {incr k} {
            set x [expr {$x0 + $k}]
            to_rail [expr {$x - 0.22}] [expr {$y_ntop - $wn}] [expr {$y_vss + 0.4}]
            to_rail [expr {$x - 0.22}] [expr {$y_pbot + $wp}] [expr {$y_vdd - 0.4}]
            drain_vias [expr {$x + 0.22}] [expr {$y_ntop - $wn + 0.1}] [expr {$y_ntop - 0.1}]
            drain_vias [expr {$x + 0.22}] [expr {$y_pbot + 0.1}] [expr {$y_pbot + $wp - 0.1}]
        }
        set bar_x1 [expr {$stage eq "inv2" ? $x0 + 0.07 : $x_strap - 0.2}]
        set bar_x2 [expr {$x_last + 0.37}]
        rect metal2 $bar_x1 [expr {$y_ntop - $wn + 0.05}] $bar_x2 [expr {$y_ntop - 0.05}]
        rect metal2 $bar_x1 [expr {$y_pbot + 0.05}] $bar_x2 [expr {$y_pbot + $wp - 0.05}]
    }

    # drive2: inv2 bars joined across the gap at the east end, then m1 under
    # the gate strap to the inv3 plate
    set d [expr {$x_inv2 + [dict get $size inv2_columns] - 1 + 0.22}]
    rect metal2 [expr {$d - 0.15}] [expr {$y_ntop - 0.5}] [expr {$d + 0.15}] [expr {$y_pbot + 0.5}]
    set x [expr {$x_strap - 0.6}]
    rect metal2 [expr {$d - 0.15}] 10.62 $x 10.94
    via1 $x 10.78
    rect metal1 $x 10.6 [expr {$x_inv3 - 0.145}] 10.96

    # SWITCH
    # Strips 0 to n + 2 and fingers 0 to n + 1 from the west, for n fingers.
    # The end fingers are dummies with their gates on the ring. The odd strips
    # and both end strips carry bb and the even ones rf. Odd fingers are
    # contacted at the top and even ones at the bottom, each row joined by an
    # m1 bar out to the strap.
    set strip0 [expr {$x_switch - 0.24 * ($fingers + 2)}]
    set finger0 [expr {$strip0 + 0.24}]
    set y_top [expr {$y_switch + 2.15}]
    set y_bottom [expr {$y_switch - 2.15}]
    set y_diff1 [expr {$y_switch - 1.875}]
    set y_diff2 [expr {$y_switch + 1.875}]
    for {set j 1} {$j <= $fingers} {incr j} {
        set x [expr {$finger0 + 0.48 * $j}]
        rect viali [expr {$x - 0.085}] [expr {($j % 2 ? $y_top : $y_bottom) - 0.085}] \
            [expr {$x + 0.085}] [expr {($j % 2 ? $y_top : $y_bottom) + 0.085}]
    }
    rect metal1 [expr {$x_strap_low - 0.2}] [expr {$y_top - 0.115}] [expr {$finger0 + 0.48 * ($fingers - 1) + 0.145}] [expr {$y_top + 0.43}]
    rect metal1 [expr {$x_strap_low - 0.2}] [expr {$y_bottom - 0.45}] [expr {$finger0 + 0.48 * $fingers + 0.145}] [expr {$y_bottom + 0.115}]

    # gate strap: m2 down from the last inverter to just above the vss rail,
    # then m3 west of the switch's own m2 and down to both bars
    set y_jog 7.05
    foreach y [list [expr {$y_top + 0.16}] [expr {$y_bottom - 0.17}]] {
        via1 $x_strap_low $y
        via2 $x_strap_low $y
    }
    via2 $x_strap $y_jog
    rect metal2 [expr {$x_strap - 0.2}] [expr {$y_jog - 0.2}] [expr {$x_strap + 0.2}] [expr {$y_pbot + [dict get $size inv3_p] - 0.05}]
    rect metal3 [expr {$x_strap_low - 0.2}] [expr {$y_jog - 0.2}] [expr {$x_strap + 0.2}] [expr {$y_jog + 0.2}]
    rect metal3 [expr {$x_strap_low - 0.2}] [expr {$y_bottom - 0.37}] [expr {$x_strap_low + 0.2}] [expr {$y_jog + 0.2}]

    # dummy gates to the ring
    set x [expr {$finger0}]
    rect locali [expr {$x - 0.085}] [expr {$y_bottom - 0.5}] [expr {$x + 0.085}] $y_bottom
    set x [expr {$finger0 + 0.48 * ($fingers + 1)}]
    rect locali [expr {$x - 0.085}] $y_top [expr {$x + 0.085}] [expr {$y_top + 0.5}]

    # sources and drains: rf vias in the half next to the hub, bb vias in
    # the outer half
    set y_mid $y_switch
    for {set k 0} {$k <= $fingers + 2} {incr k} {
        set x [expr {$strip0 + 0.48 * $k}]
        if {$k % 2 == 0 && $k > 0 && $k < $fingers + 2} {
            drain_vias $x [expr {$y_diff1 + 0.08}] [expr {$y_mid - 0.27}]
        } else {
            drain_vias $x [expr {$y_mid + 0.27}] [expr {$y_diff2 - 0.08}]
        }
    }
    set x_rf1 [expr {$strip0 + 0.48 * 2 - 0.21}]
    set x_rf2 [expr {$strip0 + 0.48 * $fingers + 0.21}]
    rect metal2 $x_rf1 [expr {$y_diff1 + 0.005}] $x_rf2 [expr {$y_mid - 0.19}]
    rect metal2 [expr {$strip0 - 0.21}] [expr {$y_mid + 0.19}] [expr {$strip0 + 0.48 * ($fingers + 2) + 0.21}] [expr {$y_diff2}]

    # rf hub: m3 and m4 over the rf half, out to both axes
    rect via2 [expr {$x_rf1 + 0.1}] [expr {$y_diff1 + 0.1}] [expr {$x_rf2 - 0.1}] [expr {$y_mid - 0.29}]
    rect metal3 [expr {$x_rf1 - 0.1}] 0.0 0.0 [expr {$y_mid - 0.19}]
    rect via3 [expr {$x_rf1 + 0.1}] [expr {$y_diff1 + 0.1}] [expr {$x_rf2 - 0.1}] [expr {$y_mid - 0.29}]
    rect metal4 [expr {$x_rf1 - 0.1}] 0.0 0.0 [expr {$y_mid - 0.19}]

    # LO ROUTES
    # m3 from the pins to the north channel (x = 0) and the west channel
    # (y = 0). Slice a takes start from the north and stop from the west,
    # slice b the other way round.
    if {$swapped} {
        set north $p_stop
        set west $p_start
    } else {
        set north $p_start
        set west $p_stop
    }
    lassign $north x y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y_lo_north + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y_lo_north - 0.15}] 0.0 [expr {$y_lo_north + 0.15}]
    lassign $west x y
    rect metal3 [expr {$x_lo_west - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    rect metal3 [expr {$x_lo_west - 0.15}] 0.0 [expr {$x_lo_west + 0.15}] [expr {$y + 0.15}]
}

draw_slice wimn_core_slice_a 0
draw_slice wimn_core_slice_b 1

# CORE
# Slice a at 0 and 180 degrees, slice b mirrored into the other two
# quadrants: 0 upper left, 90 upper right, 180 lower right, 270 lower left.

load wimn_core
foreach {name cell orient} {slice0 a 0 slice90 b h slice180 a 180 slice270 b v} {
    box 0 0 0 0
    getcell wimn_core_slice_$cell $orient child 0 0 parent 0 0
    identify $name
}

# a rectangle in all four quadrants
proc rect4 {layer x1 y1 x2 y2} {
    foreach sx {1 -1} {
        foreach sy {1 -1} {
            rect $layer [expr {min($sx * $x1, $sx * $x2)}] [expr {min($sy * $y1, $sy * $y2)}] \
                [expr {max($sx * $x1, $sx * $x2)}] [expr {max($sy * $y1, $sy * $y2)}]
        }
    }
}

# lo_en ring
rect4 metal2 [expr {$x_en - 0.15}] 0.0 [expr {$x_en + 0.15}] [expr {0.15 - $x_en}]
rect4 metal2 0.0 [expr {-0.15 - $x_en}] [expr {$x_en + 0.15}] [expr {0.15 - $x_en}]

# supply rings on m2 and m3
foreach {x_ring half} [list $x_ring_vss 0.5 $x_ring_vdd 0.5] {
    set y_ring [expr {-$x_ring}]
    rect4 metal2 [expr {$x_ring - $half}] 0.0 [expr {$x_ring + $half}] [expr {$y_ring + $half}]
    rect4 metal2 0.0 [expr {$y_ring - $half}] [expr {$x_ring + $half}] [expr {$y_ring + $half}]
    rect4 metal3 [expr {$x_ring - $half}] 0.0 [expr {$x_ring + $half}] [expr {$y_ring + $half}]
    rect4 metal3 0.0 [expr {$y_ring - $half}] [expr {$x_ring + $half}] [expr {$y_ring + $half}]
    rect4 via2 [expr {$x_ring - $half + 0.1}] 0.2 [expr {$x_ring + $half - 0.1}] [expr {$y_ring + $half - 0.1}]
    rect4 via2 [expr {$x_ring + $half + 0.2}] [expr {$y_ring - $half + 0.1}] -0.3 [expr {$y_ring + $half - 0.1}]
}

# RF spokes
# The north spoke runs to the DC block. The other three end just past their
# LO line and the lo_en ring, so that each LO line crosses rf alike.
set spoke 2.5
set block_bottom [expr {4.4 - $x_ring_vdd}]
set stub [expr {0.2 - $x_en}]
rect metal4 [expr {-$spoke}] 2.0 $spoke [expr {$block_bottom - 0.6}]
rect metal4 [expr {-$spoke}] [expr {-$stub}] $spoke -2.0
rect metal4 2.0 [expr {-$spoke}] $stub $spoke
rect metal4 [expr {-$stub}] [expr {-$spoke}] -2.0 $spoke

# DC BLOCK
# 3 x 11 units of 30 um. The bottom plates are one m3 sheet on rf_in, and the
# top plates' m4 columns meet a wide m4 bar below the array.
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 30
dict set params l 30
dict set params nx 3
dict set params ny 11
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 dc_block {*}$params
select cell dc_block
set def [instance list celldef dc_block]
delete
set block_half 173.8
getcell $def 0 child 0 0 parent 0 [um [expr {$block_bottom + $block_half}]]
identify dc_block
set block_top [expr {$block_bottom + 2 * $block_half}]
rect metal3 -48.99 [expr {$block_bottom + 0.6}] 48.99 [expr {$block_top - 0.6}]
rect metal4 -48.6 [expr {$block_bottom - 2.6}] 47.14 [expr {$block_bottom - 0.3}]
foreach {x1 x2} {-48.595 -18.985 -15.535 14.075 17.525 47.135} {
    rect metal4 $x1 [expr {$block_bottom - 0.35}] $x2 [expr {$block_bottom + 0.2}]
}

# PORTS
# Numbered in the schematic's port order. Supplies are labelled on every
# side of their rings. The switch gates are labelled for probes.
port_at rf_in 1 metal3 -1.0 [expr {$block_top - 3.0}] 1.0 [expr {$block_top - 1.0}]
foreach {name index x y} [list i 2 0.0 $y_lo_north q 4 [expr {-$x_lo_west}] 0.0 \
        ib 3 0.0 [expr {-$y_lo_north}] qb 5 $x_lo_west 0.0] {
    port_at $name $index metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
port_at lo_en 6 metal2 -0.5 [expr {-0.15 - $x_en}] 0.5 [expr {0.15 - $x_en}]
foreach {name index sx sy} {bb0 7 -1 1 bb90 8 1 1 bb180 9 1 -1 bb270 10 -1 -1} {
    set x [expr {-$sx * $x_switch}]
    set y [expr {$sy * ($y_switch + 1.0)}]
    port_at $name $index metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach {name index x_ring} [list vdd 11 $x_ring_vdd vss 12 $x_ring_vss] {
    set r [expr {-$x_ring}]
    port_at $name $index metal3 -0.5 [expr {$r - 0.4}] 0.5 [expr {$r + 0.4}]
    foreach {x y} [list 0.0 [expr {-$r}] $r 0.0 [expr {-$r}] 0.0] {
        label_at $name metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}
foreach {name sx sy} {gate0 -1 1 gate90 1 1 gate180 1 -1 gate270 -1 -1} {
    set x [expr {-$sx * $x_strap_low}]
    set y [expr {$sy * 3.0}]
    label_at $name metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

select top cell
gds write wimn_core
quit -noprompt
