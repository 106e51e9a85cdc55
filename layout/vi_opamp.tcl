set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# One column of transistors on the left, the zero resistor and the Miller capacitor on the right.
# From the top: MT and M6 in their avdd well, the input cross-quad in its own well on the tail,
# then the NMOS mirror cross-quad and M5 on one substrate ring. Each device keeps its own guard
# ring, and neighbouring rings abut. Inside a device the kit's strips carry Metal2, Metal3 bars
# join fingers, and Metal4 runs between devices.
set centre 18.18
set y_m5 3.5
set y_lower 14.18
set y_upper 23.36
set y_bottom 36.0
set y_top 43.18
set y_supply 55.0
set x_rz 41.0
set y_rz 26.0
set x_cap 66.95
set y_cap 26.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via of the given type with 0.05 um of metal beyond it on both layers
proc via {type x y {half 0.1}} {
    set layers [dict create via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} \
        via4 {metal4 metal5}]
    set outer [expr {$half + 0.06}]
    foreach layer [dict get $layers $type] {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICES
# PCells are made once for each size, then placed by their centres.
set made [dict create]
proc device {name type w l nf x y} {
    set key $type,$w,$l,$nf
    if {![dict exists $::made $key]} {
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 guard 1]
        dict set ::made $key $cell
    }
    load vi_opamp
    getcell [dict get $::made $key] child 0 0 parent [um $x] [um $y] 0
    identify $name
}

# strip k of a device: pitch l + 0.38 um, k = 0 at the left
proc strip_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc ring_half {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
}

# Metal1 from the outer strips to the ring, which ties sources to the well or substrate.
proc tie_outer {x y w l nf sides} {
    set half [ring_half $l $nf]
    set reach [expr {$w / 2.0 - 0.5}]
    foreach side $sides {
        if {$side eq "left"} {
            rect metal1 [expr {$x - $half - 0.08}] [expr {$y - $reach}] [expr {[strip_x $x $l $nf 0] + 0.15}] [expr {$y + $reach}]
        } else {
            rect metal1 [expr {[strip_x $x $l $nf $nf] - 0.15}] [expr {$y - $reach}] [expr {$x + $half + 0.08}] [expr {$y + $reach}]
        }
    }
}

# Metal3 bar across a device, with a via2 on each listed strip.
proc strip_bar {x y w l nf strips low high} {
    set left [strip_x $x $l $nf [lindex $strips 0]]
    set right [strip_x $x $l $nf [lindex $strips end]]
    rect metal3 [expr {$left - 0.3}] [expr {$y + $low}] [expr {$right + 0.3}] [expr {$y + $high}]
    foreach k $strips {
        set sx [strip_x $x $l $nf $k]
        foreach offset {0.25 0.75} {
            set vy [expr {$y + $low + $offset}]
            rect via2 [expr {$sx - 0.1}] [expr {$vy - 0.1}] [expr {$sx + 0.1}] [expr {$vy + 0.1}]
        }
    }
}

# Metal3 bar over the top gate pads, a via2 on every finger.
proc gate_bar {x y w l nf {left_extra 0} {right_extra 0}} {
    set pad [expr {$y + $w / 2.0 + 0.22}]
    set half [expr {$nf * ($l + 0.38) / 2.0 - 0.6}]
    rect metal3 [expr {$x - $half - $left_extra}] [expr {$pad - 0.19}] [expr {$x + $half + $right_extra}] [expr {$pad + 0.19}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set gx [expr {$x + ($finger + 0.5 - $nf / 2.0) * ($l + 0.38)}]
        rect via2 [expr {$gx - 0.3}] [expr {$pad - 0.1}] [expr {$gx + 0.3}] [expr {$pad + 0.1}]
    }
    return $pad
}

# Dummies: Metal1 over the whole device, so that gate, drain and source sit on the ring.
proc dummy {name type w l x y} {
    device $name $type $w $l 1 $x $y
    set half [ring_half $l 1]
    rect metal1 [expr {$x - $half}] [expr {$y - $w / 2.0 - 0.67}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.67}]
}

# Metal4 riser with a via3 at each end.
proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    via via3 $x $y1
    via via3 $x $y2
}

load vi_opamp

# INPUT CROSS-QUAD
# M1 and M2 are each two halves of 24 um (4 fingers of 6 um), placed diagonally, ABBA over two
# rows, with a one-finger dummy at each row end. The well is the tail, as the schematic's body.
set pw 6
set pl 2
set x_left [expr {$centre - 5.27}]
set x_right [expr {$centre + 5.27}]
set x_dummy_left [expr {$centre - 12.24}]
set x_dummy_right [expr {$centre + 12.24}]
set quad [list M1a $x_left $y_top M2a $x_right $y_top M2b $x_left $y_bottom M1b $x_right $y_bottom]
foreach {name x y} $quad {
    device $name sg13_hv_pmos $pw $pl 4 $x $y
    tie_outer $x $y $pw $pl 4 {left right}
    strip_bar $x $y $pw $pl 4 {0 2 4} -1.3 -0.3
    strip_bar $x $y $pw $pl 4 {1 3} 0.3 1.3
    gate_bar $x $y $pw $pl 4
}
foreach y [list $y_top $y_bottom] row {t b} {
    dummy DP${row}l sg13_hv_pmos $pw $pl $x_dummy_left $y
    dummy DP${row}r sg13_hv_pmos $pw $pl $x_dummy_right $y
}

# inputs: Metal4 from each gate bar up to the input lines above the quad
set gate_top [expr {$y_top + 3.22}]
set gate_bottom [expr {$y_bottom + 3.22}]
set y_inp [expr {$y_top + 5.0}]
set y_inn [expr {$y_top + 6.2}]
rect metal3 [expr {$x_left - 2.8}] [expr {$y_inp - 0.3}] [expr {$x_right + 0.4}] [expr {$y_inp + 0.3}]
rect metal3 [expr {$x_left - 0.4}] [expr {$y_inn - 0.3}] [expr {$x_right + 2.8}] [expr {$y_inn + 0.3}]
riser [expr {$x_left - 2.38}] $gate_top $y_inp
riser $x_right $gate_bottom $y_inp
riser $x_left $gate_bottom $y_inn
riser [expr {$x_right + 2.38}] $gate_top $y_inn

# drains: Metal4 down to the o1 and o2 lines between the quad and the mirror
set y_o1 29.5
set y_o2 30.7
set drain_top [expr {$y_top + 0.8}]
set drain_bottom [expr {$y_bottom + 0.8}]
riser [expr {$x_left - 1.2}] $drain_top $y_o1
riser [expr {$x_right - 1.2}] $drain_bottom $y_o1
riser [expr {$x_left + 1.2}] $drain_bottom $y_o2
riser [expr {$x_right + 1.2}] $drain_top $y_o2

# TAIL SOURCE AND SECOND-STAGE LOAD
# MT (2 fingers) and M6 share one ring in their own avdd well, 3 um clear of the tail well.
set x_mt [expr {$centre - 1.70}]
set x_m6 [expr {$centre + 2.89}]
device MT sg13_hv_pmos $pw $pl 2 $x_mt $y_supply
device M6 sg13_hv_pmos $pw $pl 1 $x_m6 $y_supply
tie_outer $x_mt $y_supply $pw $pl 2 {left right}
tie_outer $x_m6 $y_supply $pw $pl 1 {left}
set y_vbp [gate_bar $x_mt $y_supply $pw $pl 2 0 3.0]
gate_bar $x_m6 $y_supply $pw $pl 1

# tail: MT's drain over to the left dummy of the upper quad row, whose metal is the well
strip_bar $x_mt $y_supply $pw $pl 2 {1} 0.3 1.3
set y_tail [expr {$y_supply + 0.8}]
rect metal3 [expr {$x_dummy_left - 0.4}] [expr {$y_tail - 0.3}] [expr {$x_mt + 0.3}] [expr {$y_tail + 0.3}]
riser $x_dummy_left $y_tail [expr {$y_top + 1.0}]
rect metal3 [expr {$x_dummy_left - 0.16}] [expr {$y_top - 0.16}] [expr {$x_dummy_left + 0.16}] [expr {$y_top + 1.16}]
rect metal2 [expr {$x_dummy_left - 0.16}] [expr {$y_top - 1.16}] [expr {$x_dummy_left + 0.16}] [expr {$y_top + 0.16}]
via via2 $x_dummy_left $y_top
via via1 $x_dummy_left [expr {$y_top - 1.0}]

# MIRROR CROSS-QUAD AND SECOND STAGE
# M3 and M4 are each two halves of 16 um (2 fingers of 8 um), ABBA over two rows with dummies,
# so both rows carry o2 on their gate bars. M5 sits 1.2 um below their ring, whose contacts
# would merge with its own on another pitch (CntB), and Metal1 at the outer corners joins them.
set nw 8
set nl 5
set x_a [expr {$centre - 5.89}]
set x_b [expr {$centre + 5.89}]
set mirror [list M3a $x_a $y_upper M4a $x_b $y_upper M4b $x_a $y_lower M3b $x_b $y_lower]
foreach {name x y} $mirror {
    device $name sg13_hv_nmos $nw $nl 2 $x $y
    tie_outer $x $y $nw $nl 2 {left right}
    strip_bar $x $y $nw $nl 2 {1} 0.3 1.3
    rect metal3 [expr {$x - 4.0}] [expr {$y + 0.3}] [expr {$x + 4.0}] [expr {$y + 1.3}]
}
foreach y [list $y_upper $y_lower] row {u l} {
    gate_bar $x_a $y $nw $nl 2
    set gate_y [gate_bar $x_b $y $nw $nl 2]
    rect metal3 [expr {$centre - 1.2}] [expr {$gate_y - 0.19}] [expr {$centre + 1.2}] [expr {$gate_y + 0.19}]
    dummy DN${row}l sg13_hv_nmos $nw $nl [expr {$centre - 14.98}] $y
    dummy DN${row}r sg13_hv_nmos $nw $nl [expr {$centre + 14.98}] $y
}
# M3 drain to its own gate bar
foreach {x y} [list $x_a $y_upper $x_b $y_lower] {
    rect metal3 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + $nw / 2.0 + 0.41}]
}

device M5 sg13_hv_nmos $nw $nl 4 $centre $y_m5
tie_outer $centre $y_m5 $nw $nl 4 {left right}
foreach sign {-1 1} {
    set inner [expr {$centre + $sign * 11.19}]
    set outer [expr {$centre + $sign * 12.8}]
    set post [expr {$centre + $sign * 12.2}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y_m5 + 4.43}] [expr {max($inner, $outer)}] [expr {$y_m5 + 4.75}]
    rect metal1 [expr {min($post, $outer)}] [expr {$y_m5 + 4.43}] [expr {max($post, $outer)}] [expr {$y_lower - 4.43}]
}
strip_bar $centre $y_m5 $nw $nl 4 {0 2 4} -1.3 -0.3
strip_bar $centre $y_m5 $nw $nl 4 {1 3} 0.3 1.3
gate_bar $centre $y_m5 $nw $nl 4

# o1 and o2 lines
set gate_upper [expr {$y_upper + 4.22}]
set gate_lower [expr {$y_lower + 4.22}]
set gate_m5 [expr {$y_m5 + 4.22}]
rect metal3 10.8 [expr {$y_o1 - 0.3}] [expr {$x_rz + 0.4}] [expr {$y_o1 + 0.3}]
rect metal3 [expr {$x_left + 0.8}] [expr {$y_o2 - 0.3}] [expr {$x_right + 1.6}] [expr {$y_o2 + 0.3}]
riser [expr {$x_b + 1.0}] [expr {$y_upper + 0.8}] $y_o1
riser [expr {$x_a - 1.0}] [expr {$y_lower + 0.8}] $y_o1
riser $centre $gate_m5 $y_o1
riser [expr {$centre - 1.0}] $gate_upper $y_o2
riser [expr {$centre + 1.0}] $gate_lower $y_o2

# ZERO RESISTOR AND MILLER CAPACITOR
# RZ runs beside the capacitor, o1 at its foot and cz at its head. CC's bottom plate is out, and
# the top plate reaches RZ on TopMetal1.
set rz [magic::gencell_makecell sg13g2::rppd w 1 l 48 bar 0 guard 0]
load vi_opamp
getcell $rz child 0 0 parent [um $x_rz] [um $y_rz] 0
identify RZ
set cc [magic::gencell_makecell sg13g2::cap_cmim w 44.7 l 44.7]
load vi_opamp
getcell $cc child 0 0 parent [um $x_cap] [um $y_cap] 0
identify CC

set rz_foot [expr {$y_rz - 24.24}]
set rz_head [expr {$y_rz + 24.24}]
# Vias climb in steps of 1 um, so that no two cuts stack.
via via2 $x_rz $rz_foot
rect metal3 [expr {$x_rz - 0.3}] $rz_foot [expr {$x_rz + 0.3}] [expr {$rz_foot + 1.0}]
riser $x_rz [expr {$rz_foot + 1.0}] $y_o1
via via2 $x_rz $rz_head
rect metal3 [expr {$x_rz - 0.3}] $rz_head [expr {$x_rz + 0.3}] [expr {$rz_head + 1.0}]
via via3 $x_rz [expr {$rz_head + 1.0}]
rect metal4 [expr {$x_rz - 0.3}] [expr {$rz_head + 1.0}] [expr {$x_rz + 0.3}] [expr {$rz_head + 2.0}]
via via4 $x_rz [expr {$rz_head + 2.0}]
set y_cz [expr {$rz_head + 2.7}]
rect metal5 [expr {$x_rz - 0.7}] [expr {$rz_head + 1.8}] [expr {$x_rz + 0.7}] [expr {$y_cz + 0.7}]
rect metal6 [expr {$x_rz - 1.0}] [expr {$y_cz - 1.0}] [expr {$x_cap - 16.0}] [expr {$y_cz + 1.0}]
rect metal6 [expr {$x_cap - 20.0}] [expr {$y_cap + 14.0}] [expr {$x_cap - 16.0}] [expr {$y_cz + 1.0}]
rect via5 [expr {$x_rz - 0.5}] [expr {$y_cz - 0.5}] [expr {$x_rz + 0.5}] [expr {$y_cz + 0.5}]

# out: M5's drain bar east to the bottom plate, M6's drain down onto it
set y_out [expr {$y_m5 + 0.8}]
set x_plate [expr {$x_cap - 18.0}]
rect metal3 [expr {$centre + 2.0}] [expr {$y_out - 0.5}] [expr {$x_plate + 0.4}] [expr {$y_out + 0.5}]
rect metal4 [expr {$x_plate - 0.4}] [expr {$y_out - 0.4}] [expr {$x_plate + 0.4}] [expr {$y_out + 0.4}]
via via3 $x_plate $y_out
via via4 $x_plate $y_out
strip_bar $x_m6 $y_supply $pw $pl 1 {1} 0.3 1.3
rect metal3 [expr {$x_m6 + 0.9}] [expr {$y_tail - 0.3}] [expr {$x_plate + 0.4}] [expr {$y_tail + 0.3}]
via via3 $x_plate $y_tail
rect metal4 [expr {$x_plate - 0.3}] [expr {$y_cap + 18.0}] [expr {$x_plate + 0.3}] [expr {$y_tail + 0.3}]
via via4 $x_plate [expr {$y_cap + 18.0}]

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    select area label
    port make
}
set ring_n [expr {$y_m5 - 4.59}]
set ring_p [expr {$y_supply + 3.59}]
# Label tabs sit off the ring corners, clear of the gate pads' wide-metal spacing (M1.e).
set x_vss [expr {$centre + 12.0}]
set x_avdd [expr {$x_mt - 3.6}]
rect metal1 [expr {$x_vss - 0.9}] [expr {$ring_n - 1.2}] [expr {$x_vss + 0.9}] [expr {$ring_n + 0.08}]
rect metal1 [expr {$x_avdd - 0.9}] [expr {$ring_p - 0.08}] [expr {$x_avdd + 0.9}] [expr {$ring_p + 1.2}]
port_label inp metal3 [expr {$x_left - 1.2}] $y_inp
port_label inn metal3 [expr {$x_right + 1.2}] $y_inn
port_label out metal3 [expr {$x_plate - 3.0}] $y_out
port_label avdd metal1 $x_avdd [expr {$ring_p + 0.8}]
port_label vss metal1 $x_vss [expr {$ring_n - 0.8}]
port_label vbp metal3 [expr {$x_mt + 4.0}] $y_vbp

select top cell
puts "vi_opamp bounding box [box values]"
gds write [file join $output vi_opamp.gds]

# Magic writes the rppd body without EXTBlock, which the kit's decks need.
exec python3 [file join $root tools extblock.py] [file join $output vi_opamp.gds]
quit -noprompt
