set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# ROW
# Ten bodies in one row, 4 um apart: a dummy, R1 and R2 as ABBA BAAB, a dummy. Every body
# carries its current from its top end to its bottom end. R1 runs 1-4-6-7 and R2 runs 8-5-3-2,
# so each link of one resistor is the mirror image of a link of the other.
set pitch 4.0
set order {D A B B A B A A B D}
set length(A) 38.42
set length(B) 38.23
set length(D) 38.42

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc body_x {position} {
    return [expr {$position * $::pitch}]
}

# centre of the Metal2 pad that the PCell puts on each end contact
proc pad_y {position end} {
    set half [expr {$::length([lindex $::order $position]) / 2.0 + 0.24}]
    return [expr {$end eq "top" ? $half : -$half}]
}

set cells [dict create]
foreach kind {A B D} {
    dict set cells $kind [magic::gencell_makecell sg13g2::rppd w 2 l $length($kind) nx 1 m 1 guard 0 bar 0]
}
load vi_resistors

for {set position 0} {$position < [llength $order]} {incr position} {
    set kind [lindex $order $position]
    getcell [dict get $cells $kind] child 0 0 parent [um [body_x $position]] 0um
    identify R$position
}

# SUBSTRATE RING
# One ring round the row, 1 um clear of the poly, ties the substrate to vss.
set ring_x1 -2.6
set ring_x2 [expr {[body_x 9] + 2.6}]
set ring_y 21.6
foreach {x1 y1 x2 y2} [list $ring_x1 -$ring_y $ring_x2 [expr {-$ring_y + 0.6}] \
        $ring_x1 [expr {$ring_y - 0.6}] $ring_x2 $ring_y \
        $ring_x1 -$ring_y [expr {$ring_x1 + 0.6}] $ring_y \
        [expr {$ring_x2 - 0.6}] -$ring_y $ring_x2 $ring_y] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
foreach {x1 y1 x2 y2} [list [expr {$ring_x1 + 0.6}] -$ring_y [expr {$ring_x2 - 0.6}] [expr {-$ring_y + 0.6}] \
        [expr {$ring_x1 + 0.6}] [expr {$ring_y - 0.6}] [expr {$ring_x2 - 0.6}] $ring_y \
        $ring_x1 [expr {-$ring_y + 0.6}] [expr {$ring_x1 + 0.6}] [expr {$ring_y - 0.6}] \
        [expr {$ring_x2 - 0.6}] [expr {-$ring_y + 0.6}] $ring_x2 [expr {$ring_y - 0.6}]] {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.3}] [expr {$cy - 0.1}] [expr {$x2 - 0.3}] [expr {$cy + 0.1}]
    } else {
        rect psubdiffcont [expr {$cx - 0.1}] [expr {$y1 + 0.3}] [expr {$cx + 0.1}] [expr {$y2 - 0.3}]
    }
}

# dummies: both ends on Metal1 into the ring
foreach position {0 9} {
    set x [body_x $position]
    rect metal1 [expr {$x - 0.5}] [pad_y $position top] [expr {$x + 0.5}] [expr {$ring_y - 0.3}]
    rect metal1 [expr {$x - 0.5}] [expr {-$ring_y + 0.3}] [expr {$x + 0.5}] [pad_y $position bottom]
}

# LINKS
# Each link runs a Metal2 stub from a bottom pad down to its own Metal3 track below the row, a
# Metal4 riser up to a Metal3 track above the row, and a stub down to the next top pad. A link
# on bottom track k uses top track 5 - k, so every riser and every pair of stubs is equally long.
# Risers sit off the span of the shorter links so that every link has 12 um of track.
proc track_y {end k} {
    return [expr {$end eq "top" ? 23.0 + $k : -23.0 - $k}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stub {position end y} {
    set x [body_x $position]
    set pad [pad_y $position $end]
    rect metal2 [expr {$x - 0.3}] [expr {min($pad, $y) - 0.3}] [expr {$x + 0.3}] [expr {max($pad, $y) + 0.3}]
}

proc track {y xa xb} {
    rect metal3 [expr {min($xa, $xb) - 0.3}] [expr {$y - 0.3}] [expr {max($xa, $xb) + 0.3}] [expr {$y + 0.3}]
}

proc link {from to riser k} {
    set bottom [track_y bottom $k]
    set top [track_y top [expr {5 - $k}]]
    set xr [expr {$riser * $::pitch}]
    stub $from bottom $bottom
    via via2 [body_x $from] $bottom
    track $bottom [body_x $from] $xr
    via via3 $xr $bottom
    rect metal4 [expr {$xr - 0.3}] [expr {$bottom - 0.3}] [expr {$xr + 0.3}] [expr {$top + 0.3}]
    via via3 $xr $top
    track $top $xr [body_x $to]
    via via2 [body_x $to] $top
    stub $to top $top
}

link 1 4 2.5 0
link 8 5 6.5 1
link 4 6 3.5 2
link 5 3 5.5 3
link 6 7 5.0 4
link 3 2 4.0 5

# ENDS
# sig and ref enter at the top of bodies 1 and 8; bodies 7 and 2 return to a Metal3 vss bus
# below the tracks, which meets the ring at both sides.
set port_y 30.0
set bus_y -30.0
stub 1 top $port_y
stub 8 top $port_y
stub 7 bottom $bus_y
stub 2 bottom $bus_y
rect metal3 [expr {$ring_x1}] [expr {$bus_y - 0.5}] [expr {$ring_x2}] [expr {$bus_y + 0.5}]
via via2 [body_x 7] $bus_y
via via2 [body_x 2] $bus_y
foreach x [list [expr {$ring_x1 + 0.3}] [expr {$ring_x2 - 0.3}]] {
    rect metal2 [expr {$x - 0.3}] [expr {$bus_y - 0.3}] [expr {$x + 0.3}] [expr {-$ring_y + 0.6}]
    via via1 $x [expr {-$ring_y + 0.3}]
    via via2 $x $bus_y
}

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    select area label
    port make
}
port_label sig metal2 [body_x 1] $port_y
port_label ref metal2 [body_x 8] $port_y
port_label vss metal3 [expr {[body_x 9] / 2.0}] $bus_y

select top cell
puts "vi_resistors bounding box [box values]"
gds write [file join $output vi_resistors.gds]

# Magic writes the rppd bodies without EXTBlock, which the kit's decks need.
exec python3 [file join $root tools extblock.py] [file join $output vi_resistors.gds]
quit -noprompt
