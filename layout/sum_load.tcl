set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# ROW
# Ra, Rb, Rc, Rd (A, B, C, D) are eight segments each, in one row of 32 slots 7 um apart made of
# four blocks ACBDDBCA, so every resistor has its centroid at the middle of the row and each
# matched pair has the same neighbours. A dummy body closes each end.
# Each resistor runs as a serpentine from the left end to the right end: links inside a block
# are on top and nest, links across a block boundary are below and nest, so one metal layer
# carries them all. A segment is 96.14 um, not 771/8, so that with the seven extra pairs of end
# contacts each resistor stays at the schematic's 40 kOhm.
set pitch 7.0
set length 96.14
set pattern {A C B D D B C A}
set pad [expr {$length / 2.0 + 0.24}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc slot_x {slot} {
    return [expr {($slot + 1) * $::pitch}]
}

set body [magic::gencell_makecell sg13g2::rppd w 5 l $length nx 1 m 1 guard 0 bar 0]
load sum_load

for {set slot -1} {$slot <= 32} {incr slot} {
    getcell $body child 0 0 parent [um [slot_x $slot]] 0um
    identify R[expr {$slot + 1}]
}

# SUBSTRATE RING
# one ring round the row, 1 um clear of the poly, tied to vss
set ring_x1 [expr {[slot_x -1] - 4.1}]
set ring_x2 [expr {[slot_x 32] + 4.1}]
set ring_y [expr {$length / 2.0 + 0.43 + 1.6}]
foreach {x1 y1 x2 y2} [list $ring_x1 -$ring_y $ring_x2 [expr {-$ring_y + 0.6}] \
        $ring_x1 [expr {$ring_y - 0.6}] $ring_x2 $ring_y \
        $ring_x1 -$ring_y [expr {$ring_x1 + 0.6}] $ring_y \
        [expr {$ring_x2 - 0.6}] -$ring_y $ring_x2 $ring_y] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.9}] [expr {$cy - 0.1}] [expr {$x2 - 0.9}] [expr {$cy + 0.1}]
    } else {
        rect psubdiffcont [expr {$cx - 0.1}] [expr {$y1 + 0.9}] [expr {$cx + 0.1}] [expr {$y2 - 0.9}]
    }
}

# dummies: both ends on Metal1 into the ring
foreach slot {-1 32} {
    set x [slot_x $slot]
    rect metal1 [expr {$x - 0.5}] $pad [expr {$x + 0.5}] [expr {$ring_y - 0.3}]
    rect metal1 [expr {$x - 0.5}] [expr {-$ring_y + 0.3}] [expr {$x + 0.5}] -$pad
}

# LINKS
# Metal2 tracks 1 um wide on a 1.6 um pitch; the widest span of a nest is the farthest track.
proc track_y {end level} {
    set y [expr {$::ring_y + 1.9 + 1.6 * $level}]
    return [expr {$end eq "top" ? $y : -$y}]
}

proc link {end slot_a slot_b level} {
    set y [track_y $end $level]
    set xa [slot_x $slot_a]
    set xb [slot_x $slot_b]
    rect metal2 [expr {$xa - 0.5}] [expr {$y - 0.5}] [expr {$xb + 0.5}] [expr {$y + 0.5}]
    foreach x [list $xa $xb] {
        if {$end eq "top"} {
            rect metal2 [expr {$x - 0.5}] $::pad [expr {$x + 0.5}] $y
        } else {
            rect metal2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] -$::pad
        }
    }
}

for {set block 0} {$block < 4} {incr block} {
    for {set offset 0} {$offset < 4} {incr offset} {
        link top [expr {8 * $block + $offset}] [expr {8 * $block + 7 - $offset}] [expr {3 - $offset}]
        if {$block < 3} {
            link bottom [expr {8 * $block + 7 - $offset}] [expr {8 * $block + 8 + $offset}] $offset
        }
    }
}

# BUSES
# Metal3 below the links; each resistor's two ends drop to them on Metal2.
set bus_x2 [expr {$ring_x2 + 29.0}]
set buses {avdd 0 vss 1 sum 2 ref_div 3}
proc bus_y {net} {
    return [expr {[track_y bottom 3] - 4.0 - 3.0 * [dict get $::buses $net]}]
}
foreach net {avdd vss sum ref_div} {
    set y [bus_y $net]
    rect metal3 $ring_x1 [expr {$y - 1.0}] $bus_x2 [expr {$y + 1.0}]
}

proc terminal {slot net} {
    set x [slot_x $slot]
    set y [bus_y $net]
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] -$::pad
    via via2 $x $y 0.6
}
terminal 0 avdd
terminal 31 sum
terminal 1 avdd
terminal 30 ref_div
terminal 2 vss
terminal 29 sum
terminal 3 vss
terminal 28 ref_div

foreach x [list [expr {$ring_x1 + 0.3}] [expr {$ring_x2 - 0.3}]] {
    rect metal2 [expr {$x - 0.3}] [expr {[bus_y vss] - 0.3}] [expr {$x + 0.3}] [expr {-$ring_y + 0.6}]
    via via1 $x [expr {-$ring_y + 0.3}]
    via via2 $x [bus_y vss]
}

# CAPACITORS
# C1 and C2 sit beside the row's ref_div end, with room for each to grow to about 14 um square.
# Bottom plates drop on Metal4 straps; top plates leave on TopMetal1 to their own straps.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 10.6 l 10.6 m 1 nx 1 ny 1]
load sum_load
set cap_x [expr {$ring_x2 + 11.0}]
set cap_y {C1 2.0 C2 -22.0}
foreach {name bottom top strap_x} {C1 ref_div avdd 25.0 C2 vss ref_div 21.0} {
    set y [dict get $cap_y $name]
    getcell $cap child 0 0 parent [um $cap_x] [um $y]
    identify $name
    set xb [expr {$cap_x + ($name eq "C1" ? 4.0 : -4.0)}]
    rect metal4 [expr {$xb - 0.6}] [bus_y $bottom] [expr {$xb + 0.6}] [expr {$y + 0.6}]
    via via4 $xb $y 0.8
    via via3 $xb [bus_y $bottom] 0.8
    set xt [expr {$cap_x + $strap_x - 10.0}]
    rect metal6 $cap_x [expr {$y - 1.0}] $xt [expr {$y + 1.0}]
    rect metal6 [expr {$xt - 1.8}] [expr {$y - 1.8}] [expr {$xt + 1.8}] [expr {$y + 1.8}]
    rect metal5 [expr {$xt - 1.4}] [expr {$y - 1.4}] [expr {$xt + 1.4}] [expr {$y + 1.4}]
    via via5 $xt $y 0.8
    rect metal4 [expr {$xt - 0.6}] [bus_y $top] [expr {$xt + 0.6}] [expr {$y + 0.6}]
    via via4 $xt $y 0.8
    via via3 $xt [bus_y $top] 0.8
}

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    select area label
    port make
}
set middle [expr {[slot_x 32] / 2.0}]
foreach net {sum ref_div avdd vss} {
    port_label $net metal3 $middle [bus_y $net]
}

select top cell
puts "sum_load bounding box [box values]"
gds write [file join $output sum_load.gds]

# Magic writes the rppd bodies without EXTBlock, which the kit's decks need.
exec python3 [file join $root tools extblock.py] [file join $output sum_load.gds]
quit -noprompt
