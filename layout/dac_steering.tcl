set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# One group a bit, left to right in the order in which the array's drain lines leave it: the
# pedestal, then bits 7 down to 0, with the cascode bias and the driver rail at the left end.
# Each group has a vertical bus of Metal4 columns, one a net. The cascode sits left of the bus,
# the steering pair and its two NAND drivers right of it, one device a band, so every device
# leaves on its own short Metal3 exits. The bit line and the ped column run down to the array's
# edge, the shifter inputs up to the top edge, and the shared nets meet on Metal5 straps above
# the buses. sum takes the bus's outer column with an empty one beside it, to keep its
# capacitance down.
set column_pitch 0.9
set band_gap 2.0
set straps {vss vhi vcasn sum avdd}
set strap_pitch 3.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {layer x y {half_x 0.13} {half_y 0.1}} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# GROUPS
proc group {name nets left_width} {
    set ::group $name
    set ::nets($name) $nets
    set ::bus_left($name) [expr {$::next_x + $left_width + 1.0}]
    set ::cursor 0.0
    set ::right_edge($name) [expr {$::bus_left($name) + [llength $nets] * $::column_pitch}]
    set ::group_end($name) $::right_edge($name)
}

proc column_x {net} {
    set index [lsearch $::nets($::group) $net]
    if {$index < 0} {
        error "no column for $net in $::group"
    }
    return [expr {$::bus_left($::group) + ($index + 0.5) * $::column_pitch}]
}

proc reach {net y} {
    set key $::group,$net
    if {[info exists ::span($key)]} {
        lassign $::span($key) low high
        set ::span($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set ::span($key) [list $y $y]
    }
}

proc exit_wire {side x y net} {
    set column [column_x $net]
    reach $net $y
    if {$side eq "left"} {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$column + 0.18}] [expr {$y + 0.15}]
    } else {
        rect metal3 [expr {$column - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    cut via3 $column $y 0.1 0.1
}

proc cell_width {type w l nf} {
    set cell [magic::gencell_makecell sg13g2::$type w [expr {double($w) / $nf}] l $l nf $nf m 1 guard 1 \
        viadrn 100 viasrc 100]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load dac_steering
    return [expr {$right - $left}]
}

# DEVICES
# Every transistor has its guard ring. Drains and sources leave on two Metal3 bars across the
# body; a single-finger device whose source is its bulk ties the source to the ring on Metal1.
# The generator's w is a finger's width. Right-side gates leave from below, so that the gate's
# exit never meets the drain's.
proc device {name side type w l nf drain gate source bulk} {
    set finger [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sg13g2::$type w $finger l $l nf $nf m 1 guard 1 \
        viadrn 100 viasrc 100]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load dac_steering

    set pitch [expr {$l + 0.38}]
    set half [expr {$finger / 2.0}]
    set extent_top [expr {max($top, $half + 1.15)}]
    set extent_bottom [expr {min($bottom, -$half - 1.15)}]
    set cy [expr {$::cursor - $::band_gap - $extent_top}]
    set ::cursor [expr {$cy + $extent_bottom}]
    set bus [expr {$::bus_left($::group)}]
    if {$side eq "left"} {
        set cx [expr {$bus - 1.0 - $right}]
    } else {
        set cx [expr {$::right_edge($::group) + 1.0 - $left}]
        set ::group_end($::group) [expr {max($::group_end($::group), $cx + $right)}]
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
    set from_below [expr {$side eq "right"}]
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
        if {$j % 2 == 0} {
            cut via2 $x $drain_y 0.1 0.1
        } elseif {!$source_to_ring} {
            cut via2 $x $source_y 0.1 0.1
        }
    }
    rect metal3 [expr {$first - 0.15}] [expr {$drain_y - 0.15}] [expr {$last + 0.15}] [expr {$drain_y + 0.15}]
    exit_wire $side $near $drain_y $drain
    if {$source_to_ring} {
        rect metal1 $last [expr {$cy - 0.15}] [expr {$last + 0.59}] [expr {$cy + 0.15}]
    } else {
        rect metal3 [expr {$first + $pitch - 0.15}] [expr {$source_y - 0.15}] [expr {$last - $pitch + 0.15}] [expr {$source_y + 0.15}]
        set source_x [expr {$side eq "left" ? $last - $pitch : $first + $pitch}]
        exit_wire $side $source_x $source_y $source
    }

    # ring tie on the bus side, beyond the ring on the gate's side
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

proc close_group {} {
    set ::bottom($::group) $::cursor
    set ::next_x [expr {$::group_end($::group) + 3.0}]
    lappend ::groups $::group
}

load dac_steering
set groups {}

# CAPACITORS
# CH holds the driver rail and CB the cascode gates. Bottom plates rise on Metal5 to the vss
# strap; top plates leave on TopMetal1 to their own straps.
set cap_h [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 m 1 nx 1 ny 1]
set cap_b [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20 m 1 nx 1 ny 1]
load dac_steering
set caps [list CH $cap_h 30.0 vhi 16.0 CB $cap_b 20.0 vcasn 50.0]
foreach {name cell size net x} $caps {
    set y [expr {-2.0 - $size / 2.0 - 0.6}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set cap_top($name) [expr {$y + $size / 2.0 + 0.6}]
}
set next_x 69.0

# BIAS AND RAIL
group bias {vbp vcasn vx vss avdd vhi vh1} [cell_width sg13_hv_nmos 64 1 16]
device MCB left sg13_hv_nmos 64 1 16 vcasn vcasn vx vss
device MPB right sg13_hv_pmos 6 2 1 vcasn vbp avdd avdd
device MXB right sg13_hv_nmos 20 1 2 vx vx vss vss
device MPH right sg13_hv_pmos 24 2 4 vhi vbp avdd avdd
device MH1 right sg13_hv_nmos 16 1 4 vhi vhi vh1 vss
device MH2 right sg13_hv_nmos 14 4 4 vh1 vh1 vss vss
close_group

# PEDESTAL
group ped {sum gap ped vcasn vss} [cell_width sg13_hv_nmos 64 1 16]
device MCP left sg13_hv_nmos 64 1 16 sum vcasn ped vss
close_group

# BITS
foreach bit {7 6 5 4 3 2 1 0} {
    set units [expr {1 << $bit}]
    set fingers [expr {max(1, $units / 4)}]
    group b$bit [list sum gap b$bit c$bit vcasn vss avdd vhi gs$bit gd$bit ns$bit nd$bit d$bit db$bit] \
        [cell_width sg13_hv_nmos $units 1 $fingers]
    device MC$bit left sg13_hv_nmos $units 1 $fingers c$bit vcasn b$bit vss
    set pair [expr {$bit == 7 ? 2 : 1}]
    device MS$bit right sg13_hv_nmos [expr {4 * $pair}] 1 $pair sum gs$bit c$bit vss
    device MD$bit right sg13_hv_nmos [expr {4 * $pair}] 1 $pair avdd gd$bit c$bit vss
    device MPSA$bit right sg13_hv_pmos 1 0.45 1 gs$bit db$bit vhi vhi
    device MPSB$bit right sg13_hv_pmos 1 0.45 1 gs$bit gd$bit vhi vhi
    device MNSA$bit right sg13_hv_nmos 1 0.45 1 gs$bit db$bit ns$bit vss
    device MNSB$bit right sg13_hv_nmos 1 0.45 1 ns$bit gd$bit vss vss
    device MPDA$bit right sg13_hv_pmos 1 0.45 1 gd$bit d$bit vhi vhi
    device MPDB$bit right sg13_hv_pmos 1 0.45 1 gd$bit gs$bit vhi vhi
    device MNDA$bit right sg13_hv_nmos 1 0.45 1 gd$bit d$bit nd$bit vss
    device MNDB$bit right sg13_hv_nmos 1 0.45 1 nd$bit gs$bit vss vss
    close_group
}

# STRAPS
# Metal5 on a 3 um pitch above the buses; TopVia1 pads are 2.8 um wide. The sum strap is
# narrow and runs only between the pedestal's column and bit 0's, because its capacitance
# slows the summing node.
proc strap_y {net} {
    return [expr {1.5 + $::strap_pitch * [lsearch $::straps $net]}]
}
set cell_right [expr {$next_x - 3.0}]
set group ped
set sum_left [expr {[column_x sum] - 0.3}]
set group b0
set sum_right [expr {[column_x sum] + 0.3}]
foreach net $straps {
    set y [strap_y $net]
    if {$net eq "sum"} {
        rect metal5 $sum_left [expr {$y - 0.3}] $sum_right [expr {$y + 0.3}]
    } else {
        rect metal5 0 [expr {$y - 0.6}] $cell_right [expr {$y + 0.6}]
    }
}
set top_edge [expr {[strap_y avdd] + 3.0}]
set bottom_edge 0.0
foreach name $groups {
    set bottom_edge [expr {min($bottom_edge, $bottom($name))}]
}
set bottom_edge [expr {$bottom_edge - 2.0}]

# BUS COLUMNS
# Shared nets rise to their strap, ports run to the cell's edge, local nets span their exits.
set port_nets {vbp ped b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7}
foreach name $groups {
    set group $name
    foreach net $nets($name) {
        set x [column_x $net]
        if {![info exists span($name,$net)]} {
            continue
        }
        lassign $span($name,$net) low high
        if {$net in $straps} {
            set high [strap_y $net]
            cut via4 $x $high 0.1 0.1
        } elseif {$net eq "ped" || [string match {b[0-7]} $net]} {
            set low $bottom_edge
        } elseif {$net in $port_nets} {
            set high $top_edge
        }
        rect metal4 [expr {$x - 0.18}] [expr {$low - 0.15}] [expr {$x + 0.18}] [expr {$high + 0.15}]
        set column_end($name,$net) [list $low $high]
    }
}

# capacitor plates to their straps
foreach {name cell size net x} $caps {
    rect metal5 [expr {$x - 2.0}] [expr {$cap_top($name) - 1.0}] [expr {$x + 2.0}] [strap_y vss]
    set y [strap_y $net]
    set xt [expr {$x + $size / 2.0 - 3.0}]
    rect metal6 [expr {$xt - 1.8}] [expr {$cap_top($name) - 3.0}] [expr {$xt + 1.8}] [expr {$y + 1.8}]
    rect metal5 [expr {$xt - 1.4}] [expr {$y - 1.4}] [expr {$xt + 1.4}] [expr {$y + 1.4}]
    cut via5 $xt $y 0.4 0.4
}

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
    select area label
    port make
}
foreach name $groups {
    set group $name
    foreach net $nets($name) {
        if {$net in $port_nets && [info exists column_end($name,$net)]} {
            lassign $column_end($name,$net) low high
            set y [expr {$net eq "ped" || [string match {b[0-7]} $net] ? $low + 0.5 : $high - 0.5}]
            port_label $net metal4 [column_x $net] $y
        }
    }
}
foreach net {avdd vss} {
    port_label $net metal5 [expr {$cell_right - 1.0}] [strap_y $net]
}
port_label sum metal5 [expr {$sum_right - 0.3}] [strap_y sum]

select top cell
puts "dac_steering bounding box [box values]"
gds write [file join $output dac_steering.gds]
quit -noprompt
