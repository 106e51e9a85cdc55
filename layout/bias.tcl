set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# Every net runs on one Metal4 column of a vertical bus. The transistors sit in bands to the right
# of it, one a band, and each terminal leaves on its own short Metal3 wire. RS stands to the left
# of the bus. The start-up pull-ups stay single 120 um devices, as in the schematic, at the
# foot of the stack, and they set the cell's width. vss and deg take the two left columns, so
# that RS's exits, which leave to the right, meet no exit of the transistors.
set nets {vss deg avdd su st vbn vbp vcasp}
set column_pitch 0.9
set bus_width [expr {[llength $nets] * $column_pitch}]
set band_gap 1.0
set cursor 0.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc column_x {net} {
    set index [lsearch $::nets $net]
    if {$index < 0} {
        error "no bus column for $net"
    }
    return [expr {($index + 0.5) * $::column_pitch}]
}

# the reach of each column, from its connections
proc reach {net y} {
    if {[info exists ::span($net)]} {
        lassign $::span($net) low high
        set ::span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set ::span($net) [list $y $y]
    }
}

proc cut {layer x y {half_x 0.13} {half_y 0.1}} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Metal3 from a point of a device east of the bus to its column
proc exit_wire {x y net} {
    set column [column_x $net]
    reach $net $y
    rect metal3 [expr {$column - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via3 $column $y 0.1 0.1
}

# DEVICES
# Every transistor has its guard ring, tied to its bulk. Drains and sources leave on Metal3
# bars across the body, gates from a Metal2 bar below it. A single-finger device whose source
# is its bulk ties the source to the ring on Metal1. Under 1 um of width there is room for one
# bar only: the strip near the bus leaves on it, and the far strip goes to the ring or, in a
# diode, up to the gate bar. The generator's w is a finger's width.
proc device {name type w l nf drain gate source bulk} {
    set finger [expr {$w / $nf}]
    set cell [magic::gencell_makecell sg13g2::$type w $finger l $l nf $nf m 1 guard 1 \
        viadrn 100 viasrc 100]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load bias

    set pitch [expr {$l + 0.38}]
    set half [expr {$finger / 2.0}]
    set extent_top [expr {max($top, $half + 1.15)}]
    set extent_bottom [expr {min($bottom, -$half - 1.15)}]
    set cy [expr {$::cursor - $::band_gap - $extent_top}]
    set ::cursor [expr {$cy + $extent_bottom}]
    set cx [expr {$::bus_width + 2.0 - $left}]
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name

    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]

    # gates joined above and below the diffusion, leaving from below
    set gate_y [expr {$cy + $half + 0.35}]
    rect metal2 [expr {$first - 0.1}] [expr {$gate_y - 0.15}] [expr {$last + 0.1}] [expr {$gate_y + 0.15}]
    set lower_gate_y [expr {$cy - $half - 0.35}]
    rect metal2 [expr {$first - 0.1}] [expr {$lower_gate_y - 0.15}] [expr {$last + 0.1}] [expr {$lower_gate_y + 0.15}]
    cut via2 $first $lower_gate_y
    exit_wire $first $lower_gate_y $gate

    if {$finger < 1.0} {
        # The generator's Metal2 on so narrow a strip is under the minimum area, so each strip
        # gets a patch on its outer side, away from the gate pads.
        rect metal2 [expr {$first - 0.3}] [expr {$cy - $half + 0.03}] [expr {$first + 0.1}] [expr {$cy + $half - 0.03}]
        rect metal2 [expr {$last - 0.1}] [expr {$cy - $half + 0.03}] [expr {$last + 0.3}] [expr {$cy + $half - 0.03}]
        cut via2 $first $cy 0.1 0.1
        exit_wire $first $cy $drain
        if {$source eq $bulk} {
            rect metal1 $last [expr {$cy - 0.15}] [expr {$last + 0.59}] [expr {$cy + 0.15}]
        } elseif {$source eq $gate} {
            cut via2 $last $cy 0.1 0.1
            cut via2 $last $gate_y 0.1 0.1
            rect metal3 [expr {$last - 0.15}] [expr {$cy - 0.15}] [expr {$last + 0.15}] [expr {$gate_y + 0.15}]
        } else {
            error "$name: no room for a second bar"
        }
    } else {
        set source_to_ring [expr {$nf == 1 && $source eq $bulk}]
        if {$source_to_ring} {
            set drain_y $cy
        } else {
            set drain_y [expr {$cy + 0.27}]
            set source_y [expr {$cy - 0.27}]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$first + $j * $pitch}]
            if {$j % 2 == 0} {
                cut via2 $x $drain_y 0.1 0.1
            } elseif {!$source_to_ring} {
                cut via2 $x $source_y 0.1 0.1
            }
        }
        set drain_end [expr {$nf % 2 == 0 ? $last : $last - $pitch}]
        rect metal3 [expr {$first - 0.15}] [expr {$drain_y - 0.15}] [expr {$drain_end + 0.15}] [expr {$drain_y + 0.15}]
        exit_wire $first $drain_y $drain
        if {$source_to_ring} {
            rect metal1 $last [expr {$cy - 0.15}] [expr {$last + 0.59}] [expr {$cy + 0.15}]
        } else {
            set source_end [expr {$nf % 2 == 0 ? $last - $pitch : $last}]
            rect metal3 [expr {$first + $pitch - 0.15}] [expr {$source_y - 0.15}] [expr {$source_end + 0.15}] [expr {$source_y + 0.15}]
            exit_wire [expr {$first + $pitch}] $source_y $source
        }
    }

    # ring tie below the device, on the bus side
    set ring_y [expr {$cy - $half - 0.95}]
    set ring_in [expr {$first - 0.43}]
    set via1_x [expr {$ring_in - 0.2}]
    set via2_x [expr {$ring_in - 0.6}]
    set ring_edge [expr {$cy - $half - 0.5}]
    rect metal1 [expr {$via1_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$via1_x + 0.2}] $ring_edge
    rect metal2 [expr {$via2_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$via1_x + 0.2}] [expr {$ring_y + 0.2}]
    cut via1 $via1_x $ring_y
    cut via2 $via2_x $ring_y
    exit_wire $via2_x $ring_y $bulk
}

load bias

# BETA MULTIPLIER AND MIRROR OUTPUTS
device MP2 sg13_hv_pmos 6 2 1 vbp vbp avdd avdd
device MP1 sg13_hv_pmos 6 2 1 vbn vbp avdd avdd
device MC1 sg13_hv_pmos 8 2 1 vcasp vcasp avdd avdd
device MN1 sg13_hv_nmos 2 2 1 vbn vbn vss vss
device MN2 sg13_hv_nmos 8 2 4 vbp vbn deg vss
device MC2 sg13_hv_nmos 2 2 1 vcasp vbn vss vss

# START-UP
device MS1 sg13_hv_nmos 2 1 1 vbp st vbn vss
device MS4 sg13_hv_nmos 2 2 1 st vbn vss vss
device MS2 sg13_hv_pmos 0.5 120 1 su su avdd avdd
device MS3 sg13_hv_pmos 0.5 120 1 su st st avdd

set bus_bottom [expr {$cursor - 1.0}]

# DEGENERATION RESISTOR
# RS stands left of the bus with its deg end level with the top of the stack. It has no guard
# ring of its own: the NMOS rings tie the substrate beside it.
set rs_length 66.0
set rs_x -2.7
set rs_y [expr {-$rs_length / 2.0 - 0.24}]
set rs [magic::gencell_makecell sg13g2::rppd w 1 l $rs_length m 1 nx 1 bar 0 guard 0]
load bias
getcell $rs child 0 0 parent [um $rs_x] [um $rs_y]
identify RS
foreach {end net} [list [expr {$rs_y + $rs_length / 2.0 + 0.24}] deg [expr {$rs_y - $rs_length / 2.0 - 0.24}] vss] {
    cut via2 $rs_x $end 0.1 0.1
    set column [column_x $net]
    reach $net $end
    rect metal3 [expr {$rs_x - 0.15}] [expr {$end - 0.15}] [expr {$column + 0.18}] [expr {$end + 0.15}]
    cut via3 $column $end 0.1 0.1
}

# BUS
set bus_top 2.0
set ports {avdd vss vbp vbn vcasp}
set index 0
foreach net $nets {
    set x [expr {($index + 0.5) * $column_pitch}]
    lassign $span($net) low high
    if {$net in $ports} {
        set high $bus_top
    }
    rect metal4 [expr {$x - 0.18}] [expr {$low - 0.15}] [expr {$x + 0.18}] [expr {$high + 0.15}]
    incr index
}

# PORTS
proc port_label {name} {
    set x [column_x $name]
    set y [expr {$::bus_top - 0.3}]
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c metal4
    select area label
    port make
}
foreach name $ports {
    port_label $name
}

# su named in the top cell too, for the bench's replica of MS2
set y [lindex $span(su) 0]
box values [um [expr {[column_x su] - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {[column_x su] + 0.15}]] [um [expr {$y + 0.15}]]
label su c metal4

select top cell
puts "bias bounding box [box values]"
gds write [file join $output bias.gds]

# Magic writes the rppd body without EXTBlock, which the kit's decks need.
exec python3 [file join $root tools extblock.py] [file join $output bias.gds]
quit -noprompt
