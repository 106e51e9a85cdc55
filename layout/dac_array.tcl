set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# GRID
# Units are turned so that the 50 um gate runs up the page, drain at the top and source at the
# bottom, with short gate straps on Metal2 either side of the gate's middle. Guard rings abut and
# are shared.
set columns 115
set rows 5
set pitch_x 3.18
set pitch_y 51.4
set middle [expr {($columns - 1) / 2 * $pitch_x}]
set nets {mref ped b7 b6 b5 b4 b3 b2 b1 b0}

# sites from the schematic generator
set sites [dict create]
foreach line [split [exec python3 [file join $root tools gen_dac_array.py] --sites] "\n"] {
    if {[llength $line] == 3} {
        lassign $line row column net
        dict set sites $row,$column $net
    }
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc column_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc row_y {row} {
    return [expr {$row * $::pitch_y}]
}

# drain track k of a row, counted down from the drain end
proc track_y {row k} {
    return [expr {[row_y $row] + 23.5 - 1.2 * $k}]
}

# RISERS
# Metal4 risers beside the array, the same on both sides: the gate riser, then one a drain net.
# Their Metal5 lines across the top join the two sides.
proc riser_x {index side} {
    set x [expr {-14.5 - 2.0 * $index}]
    if {$side eq "right"} {
        set x [expr {2 * $::middle - $x}]
    }
    return $x
}

proc line_y {index} {
    return [expr {296.0 + 2.0 * $index}]
}

# UNIT
# Gate contacts and vias, and the ring's own contacts, cover a tenth of their length, because
# full rows of contacts make Magic's resistance extraction of the array ten times slower. The
# gate and the ring carry no DC current. Gate contacts on both sides keep the ring's pSD 0.4 um
# from the gate (pSD.j1).
# The unit is the schematic's, W 2 um and L 50 um: a large gate area for about 0.45% current
# mismatch, and about 0.25 V of overdrive at its 0.2 uA.
set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 50 nf 1 m 1 guard 1 topc 1 botc 1 \
    polycov 10 viagate 10 tbcov 10 rlcov 10]
cellname rename $unit dac_array_unit
load dac_array

proc place {name column row} {
    getcell dac_array_unit child 0 0 parent [um [column_x $column]] [um [row_y $row]] 90
    identify $name
    ring_contacts [expr {[column_x $column] + $::pitch_x / 2}] [row_y $row]
    if {$column < 0} {
        ring_contacts [expr {[column_x $column] - $::pitch_x / 2}] [row_y $row]
    }
}

# Every unit, dummies too, has the same source strap: Metal2 from the source up to its row's
# vss bus, and a via onto the guard ring below it, which ties the substrate.
proc source_strap {column row} {
    set x [column_x $column]
    set y [row_y $row]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 25.85}] [expr {$x + 0.3}] [expr {$y - 25.55}]
    rect via1 [expr {$x - 0.2}] [expr {$y - 25.8}] [expr {$x + 0.2}] [expr {$y - 25.6}]
    rect metal2 [expr {$x - 0.7}] [expr {$y - 25.85}] [expr {$x + 0.7}] [expr {$y - 15.7}]
    rect via2 [expr {$x - 0.6}] [expr {$y - 18.2}] [expr {$x + 0.6}] [expr {$y - 17.8}]
}

# Every drain strap crosses all ten tracks, whichever it lands on.
proc drain_strap {column row net} {
    set x [column_x $column]
    set y [row_y $row]
    rect metal2 [expr {$x - 0.7}] [expr {$y + 12.2}] [expr {$x + 0.7}] [expr {$y + 25.29}]
    set t [track_y $row [lsearch $::nets $net]]
    rect via2 [expr {$x - 0.6}] [expr {$t - 0.2}] [expr {$x + 0.6}] [expr {$t + 0.2}]
}

proc gate_via {column row} {
    set x [column_x $column]
    set y [row_y $row]
    rect via2 [expr {$x + 1.12}] [expr {$y - 0.2}] [expr {$x + 1.32}] [expr {$y + 0.2}]
}

# single ring contacts along a long side, so that no tap is over 6 um from a contact (LU.d1)
proc ring_contacts {x y} {
    foreach offset {-18.0 -9.0 9.0 18.0} {
        rect metal1 [expr {$x - 0.08}] [expr {$y + $offset - 0.3}] [expr {$x + 0.08}] [expr {$y + $offset + 0.3}]
        rect hvpsubdiffcont [expr {$x - 0.08}] [expr {$y + $offset - 0.08}] [expr {$x + 0.08}] [expr {$y + $offset + 0.08}]
    }
}

# dummy: drain strap down to the source strap, gate strap bridged to it
proc dummy {name column row} {
    place $name $column $row
    source_strap $column $row
    set x [column_x $column]
    set y [row_y $row]
    rect metal2 [expr {$x - 0.7}] [expr {$y - 15.7}] [expr {$x + 0.7}] [expr {$y + 25.29}]
    rect metal2 [expr {$x + 0.7}] [expr {$y - 1.0}] [expr {$x + 1.1}] [expr {$y + 1.0}]
}

# CORE UNITS
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place U${row}_$column $column $row
        source_strap $column $row
        drain_strap $column $row [dict get $sites $row,$column]
        gate_via $column $row
    }
}

# DUMMY RING
for {set column -1} {$column <= $columns} {incr column} {
    dummy DB[expr {$column + 1}] $column -1
    dummy DT[expr {$column + 1}] $column $rows
}
for {set row 0} {$row < $rows} {incr row} {
    dummy DL$row -1 $row
    dummy DR$row $columns $row
}

# ROW BUSES
# Metal3: ten drain tracks and the gate line on each core row, a vss bus on every row. A track
# carries 25 uA at most (the MSB), so 0.6 um is enough; its resistance sits under the bit's
# cascode. The 4 um vss bus returns a whole row, so its drop stays far below the overdrive.
set vss_left -12.0
set vss_right [expr {2 * $middle - $vss_left}]
for {set row -1} {$row <= $rows} {incr row} {
    set y [row_y $row]
    rect metal3 $vss_left [expr {$y - 20.0}] $vss_right [expr {$y - 16.0}]
    foreach side {left right} {
        set x [expr {$side eq "left" ? $vss_left + 0.2 : $vss_right - 5.8}]
        rect via3 $x [expr {$y - 19.0}] [expr {$x + 5.6}] [expr {$y - 17.0}]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set present {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend present [dict get $sites $row,$column]
    }
    set present [lsort -unique $present]
    rect metal3 [expr {[riser_x 0 left] - 0.5}] [expr {$y - 0.3}] [expr {[riser_x 0 right] + 0.5}] [expr {$y + 0.3}]
    foreach side {left right} {
        set x [riser_x 0 $side]
        rect via3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    }
    foreach net $present {
        set index [expr {[lsearch $nets $net] + 1}]
        set t [track_y $row [lsearch $nets $net]]
        rect metal3 [expr {[riser_x $index left] - 0.5}] [expr {$t - 0.3}] [expr {[riser_x $index right] + 0.5}] [expr {$t + 0.3}]
        foreach side {left right} {
            set x [riser_x $index $side]
            rect via3 [expr {$x - 0.35}] [expr {$t - 0.2}] [expr {$x + 0.35}] [expr {$t + 0.2}]
        }
    }
}

# VSS GRID
# Metal4 straps across the rows and Metal5 bars above and below the array, wide because every
# unit returns through them. The seven inner straps are evenly spaced about the centre.
set bottom [expr {[row_y -1] - 36.0}]
set top_bar [expr {[row_y $rows] + 28.0}]
set straps [list $vss_left [expr {$vss_right - 6.0}]]
foreach offset {-138 -92 -46 0 46 92 138} {
    lappend straps [expr {$middle + $offset - 2.0}]
}
foreach strap $straps {
    set width [expr {$strap == $vss_left || $strap == $vss_right - 6.0 ? 6.0 : 4.0}]
    rect metal4 $strap $bottom [expr {$strap + $width}] [expr {$top_bar + 8.0}]
    rect via4 [expr {$strap + 0.2}] [expr {$bottom + 3.0}] [expr {$strap + $width - 0.2}] [expr {$bottom + 5.0}]
    rect via4 [expr {$strap + 0.2}] [expr {$top_bar + 3.0}] [expr {$strap + $width - 0.2}] [expr {$top_bar + 5.0}]
    if {$width == 4.0} {
        for {set row -1} {$row <= $rows} {incr row} {
            set y [row_y $row]
            rect via3 [expr {$strap + 0.2}] [expr {$y - 19.0}] [expr {$strap + 3.8}] [expr {$y - 17.0}]
        }
    }
}
rect metal5 $vss_left $bottom $vss_right [expr {$bottom + 8.0}]
rect metal5 $vss_left $top_bar $vss_right [expr {$top_bar + 8.0}]

# Risers start at row 0's gate line and tracks, and end at their own Metal5 line.
for {set index 0} {$index <= [llength $nets]} {incr index} {
    set y [line_y $index]
    rect metal5 [expr {[riser_x $index left] - 0.5}] [expr {$y - 0.5}] [expr {[riser_x $index right] + 0.5}] [expr {$y + 0.5}]
    foreach side {left right} {
        set x [riser_x $index $side]
        set start [expr {$index == 0 ? -0.5 : [track_y 0 [expr {$index - 1}]] - 0.5}]
        rect metal4 [expr {$x - 0.5}] $start [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# The gate line meets mref only here, at the port, so no drain current flows in the gate wiring.
rect metal5 [expr {$middle - 0.5}] [line_y 0] [expr {$middle + 0.5}] [line_y 1]

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    select area label
    port make
}
port_label mref metal5 $middle [line_y 1]
foreach net [lrange $nets 1 end] {
    port_label $net metal5 $middle [line_y [expr {[lsearch $nets $net] + 1}]]
}
port_label vss metal5 $middle [expr {$top_bar + 4.0}]

select top cell
puts "dac_array bounding box [box values]"
gds write [file join $output dac_array.gds]
quit -noprompt
