set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# Every net runs on one Metal4 column of a vertical bus in the middle. The devices sit in bands
# on either side of it, one device a band and side, so each device leaves on its own short
# horizontal wires: Metal3 to the left of the bus, Metal5 to the right. The bus is the one
# symmetry axis: the preamplifier's cross-quad and every StrongARM pair sit mirror-wise across
# it. The resistor row stands to the left of the devices, its links above and below it.
# The columns are mirrored about the bus centre as the devices are: each net of a left device's
# own side lies left of the centre, its twin as far right, so the twin exits have the same length.
# A vss shield stands on either side of every paired column, and a column runs only as far as its
# connections. The first cut had its clock beside lat_n over the whole bus and its pairs side by
# side; 14 fF of coupling set the trip point beyond 10 mV.
set left_side {lv_qb qb pqb set lat_n xn pa_n inp}
set right_side {inn pa_p xp lat_p rst pq q lv_q}
set nets {}
foreach net $left_side {
    lappend nets shield $net
}
lappend nets shield vss avdd tail clk sa_tail vbn dout dvdd
foreach net $right_side {
    lappend nets shield $net
}
lappend nets shield
set column_pitch 0.9
set bus_width [expr {[llength $nets] * $column_pitch}]
set band_gap 2.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

# One exit to the bus. The left side leaves on Metal3. The right side leaves on Metal3 too where
# its gates leave from below, so that no exit meets its mirror image; in the cross-quad, whose
# diagonal halves reach across the centre on every terminal, it leaves on Metal5 through a stack
# beside the bus, and each of pa_n, pa_p, inp and inn has one exit of either kind.
proc exit_wire {side x y net} {
    set column [column_x $net]
    reach $net $y
    if {$side eq "left"} {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$column + 0.18}] [expr {$y + 0.15}]
        cut via3 $column $y 0.1 0.1
    } elseif {$::right_layer eq "metal3"} {
        rect metal3 [expr {$column - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cut via3 $column $y 0.1 0.1
    } else {
        set stack [expr {$::bus_width + 1.0}]
        rect metal3 [expr {$stack - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal4 [expr {$stack - 0.45}] [expr {$y - 0.15}] [expr {$stack + 0.45}] [expr {$y + 0.15}]
        cut via3 [expr {$stack + 0.2}] $y
        cut via4 [expr {$stack - 0.2}] $y
        rect metal5 [expr {$column - 0.18}] [expr {$y - 0.15}] [expr {$stack + 0.45}] [expr {$y + 0.15}]
        cut via4 $column $y 0.1 0.1
    }
}

# DEVICES
# Every transistor has its guard ring (substrate or well tie). Drains and sources leave on two
# Metal3 bars across the body; a single-finger device whose source is its bulk ties the source
# to the ring on Metal1 instead, which also serves the 0.5 um thin-oxide devices, too short for
# two bars. The generator's w is a finger's width.
set cursor(left) 0.0
set cursor(right) 0.0

proc device {name side type w l nf drain gate source bulk {gap 0}} {
    set finger [expr {$w / $nf}]
    set thin [string match *_lv_* $type]
    set cell [magic::gencell_makecell sg13g2::$type w $finger l $l nf $nf m 1 guard 1 \
        viadrn [expr {$thin ? 0 : 100}] viasrc [expr {$thin ? 0 : 100}]]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load comparator

    set pitch [expr {$l + 0.38}]
    set half [expr {$finger / 2.0}]
    set extent_top [expr {max($top, $half + 1.15)}]
    set extent_bottom [expr {min($bottom, -$half - 1.15)}]
    set cy [expr {$::cursor($side) - $::band_gap - $gap - $extent_top}]
    set ::cursor($side) [expr {$cy + $extent_bottom}]
    if {$side eq "left"} {
        set cx [expr {-1.0 - $right}]
    } else {
        set cx [expr {$::bus_width + 2.0 - $left}]
    }
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name

    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    set near [expr {$side eq "left" ? $last : $first}]
    set source_to_ring [expr {$nf == 1 && $source eq $bulk}]

    # gates joined above and below the diffusion
    set gate_y [expr {$cy + $half + 0.35}]
    rect metal2 [expr {$first - 0.1}] [expr {$gate_y - 0.15}] [expr {$last + 0.1}] [expr {$gate_y + 0.15}]
    set lower_gate_y [expr {$cy - $half - 0.35}]
    rect metal2 [expr {$first - 0.1}] [expr {$lower_gate_y - 0.15}] [expr {$last + 0.1}] [expr {$lower_gate_y + 0.15}]
    set from_below [expr {$side eq "right" && $::right_layer eq "metal3"}]
    if {$from_below} {
        cut via2 $near $lower_gate_y
        exit_wire $side $near $lower_gate_y $gate
    } else {
        cut via2 $near $gate_y
        exit_wire $side $near $gate_y $gate
    }

    # drain and source bars
    if {$source_to_ring} {
        set drain_y $cy
    } else {
        set drain_y [expr {$cy + 0.27}]
        set source_y [expr {$cy - 0.27}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$first + $j * $pitch}]
        if {$thin} {
        } elseif {$j % 2 == 0} {
            cut via2 $x $drain_y 0.1 0.1
        } elseif {!$source_to_ring} {
            cut via2 $x $source_y 0.1 0.1
        }
    }
    set bar_start [expr {$first - 0.15}]

    # The generator's Metal2 on a thin-oxide drain comes too close to the gate strap, so the
    # drain is taken up beside the device instead.
    if {$thin} {
        cut via1 $first $drain_y 0.1 0.1
        rect metal2 [expr {$first - 0.7}] [expr {$drain_y - 0.1}] [expr {$first + 0.15}] [expr {$drain_y + 0.1}]
        cut via2 [expr {$first - 0.4}] $drain_y 0.1 0.1
        set bar_start [expr {$first - 0.55}]
    }
    rect metal3 $bar_start [expr {$drain_y - 0.15}] [expr {$last + 0.15}] [expr {$drain_y + 0.15}]
    exit_wire $side $near $drain_y $drain
    if {$source_to_ring} {
        rect metal1 $last [expr {$cy - 0.15}] [expr {$last + 0.59}] [expr {$cy + 0.15}]
    } else {
        rect metal3 [expr {$first + $pitch - 0.15}] [expr {$source_y - 0.15}] [expr {$last - $pitch + 0.15}] [expr {$source_y + 0.15}]
        set source_x [expr {$side eq "left" ? $last - $pitch : $first + $pitch}]
        exit_wire $side $source_x $source_y $source
    }

    # Ring tie from the ring's side on the bus side, beyond the ring on the gate's side: its exit
    # then runs beside the gate's on either side of the axis alike.
    set outward [expr {$from_below ? -1 : 1}]
    set ring_y [expr {$cy + $outward * ($half + 0.95)}]
    set direction [expr {$side eq "left" ? 1 : -1}]
    set ring_in [expr {$side eq "left" ? $last + 0.43 : $first - 0.43}]
    set via1_x [expr {$ring_in + $direction * 0.2}]
    set via2_x [expr {$ring_in + $direction * 0.6}]
    set ring_edge [expr {$cy + $outward * ($half + 0.5)}]
    rect metal1 [expr {$via1_x - 0.2}] [expr {min($ring_y - 0.2, $ring_edge)}] [expr {$via1_x + 0.2}] [expr {max($ring_y + 0.2, $ring_edge)}]
    rect metal2 [expr {min($via1_x, $via2_x) - 0.2}] [expr {$ring_y - 0.2}] [expr {max($via1_x, $via2_x) + 0.2}] [expr {$ring_y + 0.2}]
    cut via1 $via1_x $ring_y
    cut via2 $via2_x $ring_y
    exit_wire $side $via2_x $ring_y $bulk
}

load comparator

# PREAMPLIFIER
set right_layer metal5
# M1 and M2 in two halves each, placed diagonally across the bus
device M1A left sg13_hv_nmos 20 3 2 pa_n inp tail vss
device M2A right sg13_hv_nmos 20 3 2 pa_p inn tail vss
device M2B left sg13_hv_nmos 20 3 2 pa_p inn tail vss
device M1B right sg13_hv_nmos 20 3 2 pa_n inp tail vss
device MT left sg13_hv_nmos 4 2 2 tail vbn vss vss

# STRONGARM
# Mirror pairs share their bands; a lone device takes a band of its own on both sides.
proc align {} {
    set level [expr {min($::cursor(left), $::cursor(right))}]
    set ::cursor(left) $level
    set ::cursor(right) $level
}
set right_layer metal3
align
device M7 left sg13_hv_pmos 8 2 2 lat_n lat_p avdd avdd
device M8 right sg13_hv_pmos 8 2 2 lat_p lat_n avdd avdd
device M9 left sg13_hv_pmos 1 0.45 1 lat_n clk avdd avdd
device M10 right sg13_hv_pmos 1 0.45 1 lat_p clk avdd avdd
device M11 left sg13_hv_pmos 1 0.45 1 xn clk avdd avdd
device M12 right sg13_hv_pmos 1 0.45 1 xp clk avdd avdd
device M5 left sg13_hv_nmos 8 2 2 lat_n lat_p xn vss
device M6 right sg13_hv_nmos 8 2 2 lat_p lat_n xp vss
device M3 left sg13_hv_nmos 16 2 4 xn pa_p sa_tail vss
device M4 right sg13_hv_nmos 16 2 4 xp pa_n sa_tail vss
device M0 left sg13_hv_nmos 4 0.45 2 sa_tail clk vss vss

# SR LATCH
align
device M29 right sg13_hv_pmos 1 0.45 1 rst lat_p avdd avdd
device M27 left sg13_hv_pmos 1 0.45 1 set lat_n avdd avdd
device M30 right sg13_hv_nmos 1 0.45 1 rst lat_p vss vss
device M28 left sg13_hv_nmos 1 0.45 1 set lat_n vss vss
device M13 right sg13_hv_pmos 2 0.45 1 pq rst avdd avdd
device M17 left sg13_hv_pmos 2 0.45 1 pqb set avdd avdd
device M14 right sg13_hv_pmos 2 0.45 1 q qb pq avdd
device M18 left sg13_hv_pmos 2 0.45 1 qb q pqb avdd
device M15 right sg13_hv_nmos 1 0.45 1 q rst vss vss
device M19 left sg13_hv_nmos 1 0.45 1 qb set vss vss
device M16 right sg13_hv_nmos 1 0.45 1 q qb vss vss
device M20 left sg13_hv_nmos 1 0.45 1 qb q vss vss

# LEVEL-DOWN
# The thin-oxide devices keep 5 um from every thick-oxide one, so that the thick-oxide marker
# grown about the HV devices stays off them.
device M21 right sg13_hv_nmos 1 0.45 1 lv_q qb vss vss
device M22 left sg13_hv_nmos 1 0.45 1 lv_qb q vss vss
device M23 right sg13_lv_pmos 0.5 0.13 1 lv_q lv_qb dvdd dvdd 5.0
device M24 left sg13_lv_pmos 0.5 0.13 1 lv_qb lv_q dvdd dvdd 5.0
device M25 right sg13_lv_pmos 1 0.13 1 dout lv_qb dvdd dvdd
align
device M26 left sg13_lv_nmos 0.5 0.13 1 dout lv_qb vss vss

set bus_bottom [expr {min($cursor(left), $cursor(right)) - 1.0}]

# LOAD RESISTORS
# R1 and R2 in four 96.5 um segments each, interleaved ABBA BAAB with a dummy body at either
# end, so that a gradient across the row reaches both loads alike.
set segment 96.5
set body_pitch 4.0
set order {RD1 R1A R2A R2B R1B R2C R1C R1D R2D RD2}
set row_right -16.0
set row_left [expr {$row_right - ([llength $order] - 1) * $body_pitch}]
set row_y [expr {-$segment / 2.0 - 3.0}]
set body [magic::gencell_makecell sg13g2::rppd w 2 l $segment m 1 nx 1 bar 0 guard 0]
load comparator
set index 0
foreach name $order {
    set x [expr {$row_left + $index * $body_pitch}]
    set position($name) $x
    getcell $body child 0 0 parent [um $x] [um $row_y]
    identify $name
    incr index
}

# Each end of a body rises or falls on Metal2 to its own Metal3 track.
set top_end [expr {$row_y + $segment / 2.0 + 0.49}]
set bottom_end [expr {$row_y - $segment / 2.0 - 0.49}]
proc track_y {end level} {
    if {$end eq "top"} {
        return [expr {$::top_end + 1.2 + 0.9 * $level}]
    }
    return [expr {$::bottom_end - 1.2 - 0.9 * $level}]
}
proc terminal {name end level} {
    set x $::position($name)
    set y [track_y $end $level]
    if {$end eq "top"} {
        rect metal2 [expr {$x - 0.3}] [expr {$::top_end - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$::bottom_end + 0.2}]
    }
    cut via2 $x $y
}
proc track {end level from to} {
    set y [track_y $end $level]
    rect metal3 [expr {$from - 0.3}] [expr {$y - 0.15}] [expr {$to + 0.3}] [expr {$y + 0.15}]
}
proc link {end level a b} {
    terminal $a $end $level
    terminal $b $end $level
    track $end $level $::position($a) $::position($b)
}

# series links: R1 runs A B C D down and up the row, R2 likewise
link top 0 R2B R2C
link top 1 R1B R1C
link bottom 0 R1A R1B
link bottom 1 R2A R2B
link bottom 0 R2C R2D
link bottom 1 R1C R1D

# Chain ends and dummies to the bus. pa_n and pa_p each lie between avdd and vss. pa_n's track
# runs on to the pa_p column as pa_p's does: stopped at its own column, it left the trip point
# 2.0 mV off at tt against 0.7 mV.
proc row_exit {name end level net {reach_to ""}} {
    terminal $name $end $level
    set y [track_y $end $level]
    set stop [column_x [expr {$reach_to eq "" ? $net : $reach_to}]]
    rect metal3 [expr {$::position($name) - 0.3}] [expr {$y - 0.15}] [expr {$stop + 0.18}] [expr {$y + 0.15}]
    cut via3 [column_x $net] $y 0.1 0.1
    reach $net $y
}
row_exit R1A top 2 avdd
row_exit R1D top 3 pa_n pa_p
row_exit RD1 top 4 vss
row_exit R2D top 5 pa_p
row_exit R2A top 6 avdd
row_exit RD2 top 7 vss

# the dummies' lower ends join the vss track through a Metal4 riser left of the row
link bottom 2 RD1 RD2
set riser [expr {$row_left - 2.0}]
track bottom 2 $riser $position(RD1)
track top 4 $riser $position(RD1)
rect metal4 [expr {$riser - 0.2}] [expr {[track_y bottom 2] - 0.15}] [expr {$riser + 0.2}] [expr {[track_y top 4] + 0.15}]
cut via3 $riser [track_y bottom 2]
cut via3 $riser [track_y top 4]

# BUS
set bus_top [expr {[track_y top 7] + 1.0}]
set ports {inp inn clk dout avdd dvdd vss vbn}
set strap_y [expr {$bus_top - 1.2}]
set index 0
foreach net $nets {
    set x [expr {($index + 0.5) * $column_pitch}]
    if {$net eq "shield" || $net eq "vss"} {
        rect metal4 [expr {$x - 0.18}] $bus_bottom [expr {$x + 0.18}] $bus_top
        cut via4 $x $strap_y 0.1 0.1
    } else {
        lassign $span($net) low high
        if {$net in $ports} {
            set high $bus_top
        }
        rect metal4 [expr {$x - 0.18}] [expr {$low - 0.15}] [expr {$x + 0.18}] [expr {$high + 0.15}]
    }
    incr index
}

# shields to vss across the top of the bus
rect metal5 0 [expr {$strap_y - 0.2}] $bus_width [expr {$strap_y + 0.2}]

# PORTS
proc port_label {name} {
    set x [column_x $name]
    set y [expr {$::bus_top - 0.5}]
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c metal4
    select area label
    port make
}
foreach name $ports {
    port_label $name
}

select top cell
puts "comparator bounding box [box values]"
gds write [file join $output comparator.gds]

# Magic writes the rppd bodies without EXTBlock, which the kit's decks need.
exec python3 [file join $root tools extblock.py] [file join $output comparator.gds]
quit -noprompt
