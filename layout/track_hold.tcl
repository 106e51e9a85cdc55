set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# The switch is two rows about a vertical axis at x = 0: MN1, MND, MN2 below and MP1, MPD, MP2
# above, each device one finger (1.5 um NMOS, 1 um PMOS), each dummy centred on the axis, and
# the rings abutting.
# Every finger puts its vhold strip toward the axis. The dummy drivers stand at either side,
# CI to the left and CH to the right. Inside the rows, Metal3 bars carry vin (upper) and vhold
# (lower) and the gate lines; Metal4 risers join the rows, Metal5 and TopMetal1 reach the caps.
set y_n -3.0
set y_p 3.0
set pitch 1.85
set x_driver 4.6
set x_cap 24.5
set x_strap 8.2

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via of the given type with 0.06 um of metal beyond it on both layers
proc via {type x y {half 0.1}} {
    set layers [dict create via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} \
        via4 {metal4 metal5}]
    set outer [expr {$half + 0.06}]
    foreach layer [dict get $layers $type] {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal3 wire between two points on one axis, wide enough to hold a via's pad without a notch
proc wire3 {x1 y1 x2 y2} {
    rect metal3 [expr {min($x1, $x2) - 0.17}] [expr {min($y1, $y2) - 0.17}] \
        [expr {max($x1, $x2) + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# Metal4 riser, 0.6 um wide, with a via3 at each listed height
proc riser {x y1 y2 taps} {
    rect metal4 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    foreach y $taps {
        via via3 $x $y
    }
}

# DEVICES
# One PCell a size, placed by its centre. A single-finger device has its strips at x +- 0.415
# and its gate pads at y +- (w/2 + 0.22). Each gate pad's Metal2 is lengthened outward to the
# minimum area (M2.d), and the gate's via2 sits on that extension, clear of the row bars; the
# pad is too narrow for more Metal2 beside the strips.
set made [dict create]
proc device {name type w x y} {
    set key $type,$w
    if {![dict exists $::made $key]} {
        set cell [magic::gencell_makecell sg13g2::$type w $w l 0.45 nf 1 m 1 guard 1]
        dict set ::made $key $cell
    }
    load track_hold
    getcell [dict get $::made $key] child 0 0 parent [um $x] [um $y] 0
    identify $name
    foreach side {-1 1} {
        set inner [expr {$y + $side * ($w / 2.0 + 0.075)}]
        set outer [expr {$y + $side * ($w / 2.0 + 0.765)}]
        rect metal2 [expr {$x - 0.115}] [expr {min($inner, $outer)}] [expr {$x + 0.115}] [expr {max($inner, $outer)}]
    }
}

proc pad_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.5)}]
}

proc gate_via {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 on a 0.2 um strip: Metal2 only 0.005 um wider than the cut at its sides, clear of the
# gate pads
proc strip_via {x y} {
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.16}] [expr {$x + 0.105}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

load track_hold

# SWITCH ROWS
foreach {name type w x y} [list \
        MN1 sg13_hv_nmos 1.5 -$pitch $y_n MND sg13_hv_nmos 1.5 0 $y_n MN2 sg13_hv_nmos 1.5 $pitch $y_n \
        MP1 sg13_hv_pmos 1 -$pitch $y_p MPD sg13_hv_pmos 1 0 $y_p MP2 sg13_hv_pmos 1 $pitch $y_p] {
    device $name $type $w $x $y
}

# vin on the outer strips, vhold on the inner ones and on both of each dummy's
set vin_strips [list [expr {-$pitch - 0.415}] [expr {$pitch + 0.415}]]
set vhold_strips [list [expr {-$pitch + 0.415}] -0.415 0.415 [expr {$pitch - 0.415}]]
set x_vin_riser 2.8
set x_vhold_riser 1.0
# bar offsets from the row centre: 0.35 um on 1.5 um strips, 0.28 um on 1 um ones
set bar_n 0.35
set bar_p 0.28
foreach y [list $y_n $y_p] bar [list $bar_n $bar_p] {
    set y_vin [expr {$y + $bar}]
    set y_vhold [expr {$y - $bar}]
    wire3 -[expr {$x_vin_riser}] $y_vin $x_vin_riser $y_vin
    wire3 [lindex $vhold_strips 0] $y_vhold [lindex $vhold_strips end] $y_vhold
    foreach x $vin_strips {
        strip_via $x $y_vin
    }
    foreach x $vhold_strips {
        strip_via $x $y_vhold
    }
}
foreach side {-1 1} {
    riser [expr {$side * $x_vin_riser}] [expr {$y_n + $bar_n}] [expr {$y_p + $bar_p}] \
        [list [expr {$y_n + $bar_n}] [expr {$y_p + $bar_p}]]
    riser [expr {$side * $x_vhold_riser}] [expr {$y_n - $bar_n}] [expr {$y_p - $bar_p}] \
        [list [expr {$y_n - $bar_n}] [expr {$y_p - $bar_p}]]
}

# Gate lines beyond the rings, reached from the outer pads. Each phase enters at the right,
# passes both halves of its switch and only then reaches the dummy drivers, so no dummy sees its
# edge first. Run beside the row bars, the sample line coupled about 0.2 fF into vhold and moved
# the pedestal by -0.55 mV.
set y_sample [expr {$y_n - 1.75}]
set y_sampleb [expr {$y_p + 1.75}]
set x_edge 5.7
wire3 -$x_driver $y_sample $x_edge $y_sample
wire3 -$pitch $y_sampleb $x_edge $y_sampleb
foreach x [list -$pitch $pitch] {
    gate_via $x [pad_y $y_n 1.5 -1]
    wire3 $x [pad_y $y_n 1.5 -1] $x $y_sample
    gate_via $x [pad_y $y_p 1 1]
    wire3 $x [pad_y $y_p 1 1] $x $y_sampleb
}

# DUMMY DRIVERS
# inv1 (sample to dn) on the left, inv2 (dn to dp) on the right, each NMOS in the lower row and
# PMOS in the upper. Drains face the axis and rise on Metal4; sources tie to their rings. The
# NMOS are 1 um wide, as the PMOS, so that a drain's Metal3 clears both gate pads.
device MIN1 sg13_hv_nmos 1 -$x_driver $y_n
device MIP1 sg13_hv_pmos 1 -$x_driver $y_p
device MIN2 sg13_hv_nmos 1 $x_driver $y_n
device MIP2 sg13_hv_pmos 1 $x_driver $y_p
set y_dn -0.8
set y_dp 0.8
foreach side {-1 1} {
    set x [expr {$side * $x_driver}]
    set drain [expr {$x - $side * 0.415}]
    set source [expr {$x + $side * 0.415}]
    set x_riser [expr {$x - $side * 0.7}]

    # gates: NMOS upper pad to PMOS lower pad
    set gate_n [pad_y $y_n 1 1]
    set gate_p [pad_y $y_p 1 -1]
    gate_via $x $gate_n
    gate_via $x $gate_p
    wire3 $x $gate_n $x $gate_p

    # drains
    foreach y [list $y_n $y_p] {
        strip_via $drain $y
        wire3 $drain $y $x_riser $y
    }
    set taps [list $y_n $y_p [expr {$side < 0 ? $y_dn : $y_dp}]]
    riser $x_riser $y_n $y_p $taps

    # sources to the rings
    foreach y [list $y_n $y_p] {
        set ring [expr {$x + $side * 0.93}]
        rect metal1 [expr {min($source, $ring) - 0.1}] [expr {$y - 0.1}] [expr {max($source, $ring) + 0.1}] [expr {$y + 0.1}]
    }
}

# sample down to inv1's lower gate pad
set x_inv1 -$x_driver
gate_via $x_inv1 [pad_y $y_n 1 -1]
wire3 $x_inv1 $y_sample $x_inv1 [pad_y $y_n 1 -1]

# dn from inv1 to MND's upper pad and on to inv2's gates; dp from inv2 to MPD's lower pad
wire3 [expr {-$x_driver + 0.7}] $y_dn $x_driver $y_dn
set pad_dn [pad_y $y_n 1.5 1]
gate_via 0 $pad_dn
wire3 0 $pad_dn 0 $y_dn
wire3 0 $y_dp [expr {$x_driver - 0.7}] $y_dp
set pad_dp [pad_y $y_p 1 -1]
gate_via 0 $pad_dp
wire3 0 $pad_dp 0 $y_dp

# RINGS AND SUPPLIES
# The switch rows' rings abut; each driver's ring is 0.6 um off and joined on Metal1. vss runs
# below the NMOS row and avdd above the PMOS row.
foreach y [list $y_n $y_p] {
    foreach side {-1 1} {
        set inner [expr {$side * ($pitch + 0.93)}]
        set outer [expr {$side * ($x_driver - 0.93)}]
        rect metal1 [expr {min($inner, $outer) - 0.1}] [expr {$y - 0.1}] [expr {max($inner, $outer) + 0.1}] [expr {$y + 0.1}]
    }
}
set y_vss -5.1
set y_avdd 5.1
rect metal1 -6.9 [expr {$y_vss - 0.2}] 6.9 [expr {$y_vss + 0.2}]
rect metal1 -6.0 [expr {$y_avdd - 0.2}] 6.0 [expr {$y_avdd + 0.2}]
# stubs to the rings' outer sides: 1.49 um from a 1.5 um device's centre, 1.24 um from a 1 um one
foreach {x reach_n} [list -$x_driver 1.24 0 1.49 $x_driver 1.24] {
    rect metal1 [expr {$x - 0.2}] $y_vss [expr {$x + 0.2}] [expr {$y_n - $reach_n + 0.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y_p + 1.04}] [expr {$x + 0.2}] $y_avdd
}

# CAPACITORS
# CI and CH are the same 25.8 um square, bottom plates on vss. Each top plate leaves on a
# TopMetal1 strap to a Metal5 pad beside the device block.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8 m 1 nx 1 ny 1]
load track_hold
foreach {name side} {CI -1 CH 1} {
    set x [expr {$side * $x_cap}]
    getcell $cap child 0 0 parent [um $x] 0um
    identify $name
    set xt [expr {$side * $x_strap}]
    rect metal6 [expr {min($x, $xt)}] -1.0 [expr {max($x, $xt)}] 1.0
    rect metal6 [expr {$xt - 1.8}] -1.8 [expr {$xt + 1.8}] 1.8
    rect metal5 [expr {$xt - 1.4}] -1.4 [expr {$xt + 1.4}] 1.4
    rect via5 [expr {$xt - 0.4}] -0.4 [expr {$xt + 0.4}] 0.4

    # bottom plate: vss on Metal4 from the supply bar
    set x_stack [expr {$side * 6.6}]
    set x_plate [expr {$side * 14.0}]
    rect metal2 [expr {$x_stack - 0.3}] [expr {$y_vss - 0.3}] [expr {$x_stack + 0.3}] [expr {$y_vss + 0.3}]
    rect metal3 [expr {$x_stack - 0.3}] [expr {$y_vss - 0.3}] [expr {$x_stack + 0.3}] [expr {$y_vss + 0.3}]
    via via1 $x_stack $y_vss
    via via2 $x_stack $y_vss
    via via3 $x_stack $y_vss
    rect metal4 [expr {min($x_stack, $x_plate) - 0.3}] [expr {$y_vss - 0.3}] [expr {max($x_stack, $x_plate) + 0.3}] [expr {$y_vss + 0.3}]
    via via4 $x_plate $y_vss 0.3
}

# vin and vhold on Metal5 from their risers to the straps
set x_vin [expr {-$x_vin_riser}]
via via4 $x_vin 0
rect metal5 -$x_strap -0.4 $x_vin 0.4
via via4 $x_vhold_riser 0
rect metal5 $x_vhold_riser -0.4 $x_strap 0.4

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
}
port_label vin metal5 -6.0 0
port_label vhold metal5 6.0 0
port_label sample metal3 [expr {$x_edge - 0.2}] $y_sample
port_label sampleb metal3 [expr {$x_edge - 0.2}] $y_sampleb
port_label avdd metal1 5.5 $y_avdd
port_label vss metal1 5.0 $y_vss

select top cell
puts "track_hold bounding box [box values]"
gds write [file join $output track_hold.gds]
quit -noprompt
