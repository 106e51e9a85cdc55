set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# A narrow cell for a row of shifters. Every net runs on one Metal4 column of a bus along the
# west edge, and the transistors sit in bands east of it, one a band, each terminal leaving on its
# own Metal3 wire. in is the bus's west column; out and outb leave east on Metal5. avdd and dvdd
# run as Metal5 rails along the top and vss along the bottom, across the whole width, so that
# neighbours in a row share them. The thin-oxide inverter stands at the top, 5 um above the
# first thick-oxide device, so that the thick-oxide marker grown about the HV devices stays off it.
# na and nb, which only the weak pull-ups raise, each have a supply column on one side and a
# column that swings the same way on the other.
set nets {in nb vss na inb avdd out dvdd outb}
set column_pitch 0.9
set bus_width [expr {[llength $nets] * $column_pitch}]
set band_gap 1.0
set cursor -2.0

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
# is its bulk ties the source to the ring on Metal1. A strip under 1 um wide gets a Metal2 patch
# for the minimum area. The generator's w is a finger's width.
proc device {name type w l nf drain gate source bulk {gap 0}} {
    set finger [expr {$w / $nf}]
    set thin [string match *_lv_* $type]
    set cell [magic::gencell_makecell sg13g2::$type w $finger l $l nf $nf m 1 guard 1 \
        viadrn [expr {$thin ? 0 : 100}] viasrc [expr {$thin ? 0 : 100}]]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load level_shifter

    set pitch [expr {$l + 0.38}]
    set half [expr {$finger / 2.0}]
    set extent_top [expr {max($top, $half + 1.15)}]
    set extent_bottom [expr {min($bottom, -$half - 1.15)}]
    set cy [expr {$::cursor - $::band_gap - $gap - $extent_top}]
    set ::cursor [expr {$cy + $extent_bottom}]
    set cx [expr {$::bus_width + 2.0 - $left}]
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name

    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    set source_to_ring [expr {$nf == 1 && $source eq $bulk}]
    if {($thin || $finger < 1.0) && !$source_to_ring} {
        error "$name: its source must be its bulk"
    }

    # gates joined above and below the diffusion, leaving from below
    set gate_y [expr {$cy + $half + 0.35}]
    rect metal2 [expr {$first - 0.1}] [expr {$gate_y - 0.15}] [expr {$last + 0.1}] [expr {$gate_y + 0.15}]
    set lower_gate_y [expr {$cy - $half - 0.35}]
    rect metal2 [expr {$first - 0.1}] [expr {$lower_gate_y - 0.15}] [expr {$last + 0.1}] [expr {$lower_gate_y + 0.15}]
    cut via2 $first $lower_gate_y
    exit_wire $first $lower_gate_y $gate

    # drain and source bars
    if {$source_to_ring} {
        set drain_y $cy
    } else {
        set drain_y [expr {$cy + 0.27}]
        set source_y [expr {$cy - 0.27}]
    }
    if {$thin} {
        # The generator's Metal2 on a thin-oxide drain comes too close to the gate strap, so
        # the drain is taken up beside the device instead.
        cut via1 $first $drain_y 0.1 0.1
        rect metal2 [expr {$first - 0.7}] [expr {$drain_y - 0.1}] [expr {$first + 0.15}] [expr {$drain_y + 0.1}]
        cut via2 [expr {$first - 0.4}] $drain_y 0.1 0.1
        rect metal3 [expr {$first - 0.55}] [expr {$drain_y - 0.15}] [expr {$first + 0.15}] [expr {$drain_y + 0.15}]
        exit_wire [expr {$first - 0.4}] $drain_y $drain
    } else {
        if {$finger < 1.0} {
            rect metal2 [expr {$first - 0.3}] [expr {$cy - $half + 0.03}] [expr {$first + 0.1}] [expr {$cy + $half - 0.03}]
            rect metal2 [expr {$last - 0.1}] [expr {$cy - $half + 0.03}] [expr {$last + 0.3}] [expr {$cy + $half - 0.03}]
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
        if {!$source_to_ring} {
            set source_end [expr {$nf % 2 == 0 ? $last - $pitch : $last}]
            rect metal3 [expr {$first + $pitch - 0.15}] [expr {$source_y - 0.15}] [expr {$source_end + 0.15}] [expr {$source_y + 0.15}]
            exit_wire [expr {$first + $pitch}] $source_y $source
        }
    }
    if {$source_to_ring} {
        rect metal1 $last [expr {$cy - 0.15}] [expr {$last + 0.59}] [expr {$cy + 0.15}]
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

load level_shifter

# INPUT INVERTER ON DVDD
device MPI sg13_lv_pmos 1 0.13 1 inb in dvdd dvdd
device MNI sg13_lv_nmos 0.5 0.13 1 inb in vss vss

# CROSS-COUPLED CORE AND OUTPUT INVERTERS
# Each output inverter stands next to the half of the core that drives it, so that na and nb,
# which only the weak pull-ups raise, span five bands each.
device MPO sg13_hv_pmos 4 0.45 2 out na avdd avdd 5.0
device MNO sg13_hv_nmos 2 0.45 1 out na vss vss
device MNA sg13_hv_nmos 2 0.45 1 na in vss vss
device MPA sg13_hv_pmos 0.5 2 1 na nb avdd avdd
device MPB sg13_hv_pmos 0.5 2 1 nb na avdd avdd
device MNB sg13_hv_nmos 2 0.45 1 nb inb vss vss
device MNOB sg13_hv_nmos 2 0.45 1 outb nb vss vss
device MPOB sg13_hv_pmos 4 0.45 2 outb nb avdd avdd

# RAILS
# The cell's east edge is the widest device's nwell; the rails span bus and devices.
select top cell
lassign [box values] cell_left cell_bottom cell_right cell_top
set east [expr {$cell_right}]
set rail_top_avdd 1.6
set rail_top_dvdd 0.4
set rail_vss [expr {$cursor - 1.6}]
set rails [list dvdd $rail_top_dvdd avdd $rail_top_avdd vss $rail_vss]
foreach {net y} $rails {
    rect metal5 0 [expr {$y - 0.4}] $east [expr {$y + 0.4}]
    reach $net $y
    cut via4 [column_x $net] $y 0.1 0.1
}

# OUTPUTS
# out and outb leave east on Metal5, each level with its own inverter's drain.
foreach net {out outb} {
    lassign $span($net) low high
    set y [expr {($low + $high) / 2.0}]
    set port_y($net) $y
    rect metal5 [expr {[column_x $net] - 0.18}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
    cut via4 [column_x $net] $y 0.1 0.1
}

# BUS
# in runs the whole height, so that the level above can reach it anywhere along the west edge.
set index 0
foreach net $nets {
    set x [expr {($index + 0.5) * $column_pitch}]
    lassign $span($net) low high
    if {$net eq "in"} {
        set low [expr {$rail_vss + 0.8}]
        set high [expr {$rail_top_dvdd - 0.8}]
    }
    rect metal4 [expr {$x - 0.18}] [expr {$low - 0.15}] [expr {$x + 0.18}] [expr {$high + 0.15}]
    incr index
}

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
    select area label
    port make
}
port_label in metal4 [column_x in] [expr {($rail_vss + $rail_top_dvdd) / 2.0}]
port_label out metal5 [expr {$east - 0.3}] $port_y(out)
port_label outb metal5 [expr {$east - 0.3}] $port_y(outb)
port_label dvdd metal5 [expr {$east / 2.0}] $rail_top_dvdd
port_label avdd metal5 [expr {$east / 2.0}] $rail_top_avdd
port_label vss metal5 [expr {$east / 2.0}] $rail_vss

select top cell
puts "level_shifter bounding box [box values]"
gds write [file join $output level_shifter.gds]
quit -noprompt
