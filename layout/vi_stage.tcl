set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]
file mkdir $output

# FLOORPLAN
# Three rows, top to bottom in the order the current flows: the mirror MA/MB at avdd, the
# cascodes MAC/MBC, and the follower MF in its isolbox. Each mirror and cascode device is drawn
# as two equal halves placed A B B A about the centre line, with a tied-off dummy at each row
# end, so that a gradient across the row gives both sides the same mean. Fingers run up the
# page. Source and drain tracks run across each row on Metal2, and Metal3 risers join the rows.
set mirror_y 0.0
set cascode_y -13.72
set follower_y -28.8

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Generator geometry: gate pitch l + 0.38, diffusion half-width nf pitch / 2 + 0.15, PMOS well
# 1.13 beyond it at the sides and 1.36 beyond it at the ends. The Metal2 gate bars lie from 0.075
# to 0.365 beyond the diffusion ends, the guard ring's Metal1 from 0.51 to 0.67.
proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc half_width {nf l} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.15}]
}

proc stripe_x {x nf l i} {
    return [expr {$x + ($i - $nf / 2.0) * [pitch $l]}]
}

# DEVICES
# Gate contacts at both ends: without the bottom row the generator draws pSD too close to the
# HV gate (pSD.i1, pSD.j1). Its Metal2 bars join the gates at each end.
proc device {cell type w l nf} {
    set made [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 guard 1 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    cellname rename $made $cell
}

device vi_stage_mirror sg13_hv_pmos 12 2 8
device vi_stage_mirror_dummy sg13_hv_pmos 12 2 2
device vi_stage_cascode sg13_hv_pmos 10 1 24
device vi_stage_cascode_dummy sg13_hv_pmos 10 1 2
device vi_stage_follower sg13_hv_nmos 5 1 10
load vi_stage

proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y] 0
    identify $name
}

# one via1 where a stripe crosses a track
proc stripe_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.5}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.5}]
    via2 $x $y1
    via2 $x $y2
}

# Even stripes (both ends) on the source track, odd ones on the drain track.
proc wire_stripes {x y w l nf source_y drain_y} {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [stripe_x $x $nf $l $i]
        stripe_via $sx [expr {$y + ($i % 2 ? $drain_y : $source_y)}]
    }
}

# Dummy: the stripes on a Metal2 bar of their own, joined to the top gate bar, which is tied to
# the guard ring on Metal1, so every terminal sits on avdd.
proc tie_dummy {x y w l nf} {
    set half [half_width $nf $l]
    for {set i 0} {$i <= $nf} {incr i} {
        stripe_via [stripe_x $x $nf $l $i] $y
    }
    track metal2 [expr {$x - $half}] [expr {$x + $half}] $y 0.6
    rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $w / 2.0 + 0.2}]
    set gx [expr {[stripe_x $x $nf $l 0] + [pitch $l] / 2.0}]
    rect metal1 [expr {$gx - 0.13}] [expr {$y + $w / 2.0 + 0.2}] [expr {$gx + 0.13}] [expr {$y + $w / 2.0 + 0.6}]
}

# MIRROR ROW
# Tracks: avdd 3.5 um above the centre, ma on the centre, mb 3 um below; fd on the gate bars.
set mirror_cells {vi_stage_mirror_dummy DML 2 {} vi_stage_mirror MA1 8 ma vi_stage_mirror MB1 8 mb \
    vi_stage_mirror MB2 8 mb vi_stage_mirror MA2 8 ma vi_stage_mirror_dummy DMR 2 {}}
set cascode_cells {vi_stage_cascode_dummy DCL 2 {} vi_stage_cascode MAC1 24 ma vi_stage_cascode MBC1 24 mb \
    vi_stage_cascode MBC2 24 mb vi_stage_cascode MAC2 24 ma vi_stage_cascode_dummy DCR 2 {}}

proc row_width {cells l} {
    set total 0.0
    foreach {cell name nf side} $cells {
        set total [expr {$total + 2.0 * ([half_width $nf $l] + 1.13)}]
    }
    return $total
}

set mirror_tracks {avdd 3.5 ma 0.0 mb -3.0}
set cascode_tracks {ma 3.0 mb 1.0 fd -1.0 iout -3.0}
set mirror_left [expr {-[row_width $mirror_cells 2] / 2.0}]
set cascode_left [expr {-[row_width $cascode_cells 1] / 2.0}]

set x $mirror_left
set centres {}
foreach {cell name nf side} $mirror_cells {
    set half [expr {[half_width $nf 2] + 1.13}]
    set x [expr {$x + $half}]
    place $cell $name $x $mirror_y
    dict set centres $name $x
    if {$side eq ""} {
        tie_dummy $x $mirror_y 12 2 $nf
    } else {
        wire_stripes $x $mirror_y 12 2 $nf 3.5 [dict get $mirror_tracks $side]
    }
    set x [expr {$x + $half}]
}
set mirror_right $x

# The signal tracks end short of the dummies. The avdd track runs on over them and meets their
# ties, which joins the guard rings to the supply.
set mirror_start [expr {[stripe_x [dict get $centres MA1] 8 2 0] - 0.45}]
set mirror_end [expr {[stripe_x [dict get $centres MA2] 8 2 8] + 0.45}]
track metal2 [expr {$mirror_left + 1.0}] [expr {$mirror_right - 1.0}] [expr {$mirror_y + 3.5}] 1.2
track metal2 $mirror_start $mirror_end $mirror_y 0.6
track metal2 $mirror_start $mirror_end [expr {$mirror_y - 3.0}] 0.6

# fd: the gate bars of the four halves joined, dummies left out
set gate_left [stripe_x [dict get $centres MA1] 8 2 0]
set gate_right [stripe_x [dict get $centres MA2] 8 2 8]
rect metal2 $gate_left [expr {$mirror_y + 6.075}] $gate_right [expr {$mirror_y + 6.365}]
set mirror_gate_y [expr {$mirror_y + 6.22}]

# CASCODE ROW
set x $cascode_left
foreach {cell name nf side} $cascode_cells {
    set half [expr {[half_width $nf 1] + 1.13}]
    set x [expr {$x + $half}]
    place $cell $name $x $cascode_y
    dict set centres $name $x
    if {$side eq ""} {
        tie_dummy $x $cascode_y 10 1 $nf
    } else {
        set drain [expr {$side eq "ma" ? -1.0 : -3.0}]
        wire_stripes $x $cascode_y 10 1 $nf [dict get $cascode_tracks $side] $drain
    }
    set x [expr {$x + $half}]
}
set cascode_right $x
set cascode_start [expr {[stripe_x [dict get $centres MAC1] 24 1 0] - 0.45}]
set cascode_end [expr {[stripe_x [dict get $centres MAC2] 24 1 24] + 0.45}]
foreach {net offset} $cascode_tracks {
    track metal2 $cascode_start $cascode_end [expr {$cascode_y + $offset}] 0.6
}

# vcasp: the cascode gate bars joined
set vcasp_left [stripe_x [dict get $centres MAC1] 24 1 0]
set vcasp_right [stripe_x [dict get $centres MAC2] 24 1 24]
rect metal2 $vcasp_left [expr {$cascode_y + 5.075}] $vcasp_right [expr {$cascode_y + 5.365}]

# WELL TIES
# A Metal1 band between the rows with a tab onto every guard ring. The tabs stay under 0.3 um
# wide, so that the thin rings beside the gate bars do not count as wide metal.
set band_bottom [expr {$cascode_y + 5.67 + 0.305}]
set band_top [expr {$mirror_y - 6.67 - 0.305}]
rect metal1 $cascode_left $band_bottom $cascode_right $band_top
dict for {name centre} $centres {
    if {[string match DM* $name] || [string match M?1 $name] || [string match M?2 $name]} {
        rect metal1 [expr {$centre - 0.14}] [expr {$band_top - 0.1}] [expr {$centre + 0.14}] [expr {$mirror_y - 6.55}]
    } else {
        rect metal1 [expr {$centre - 0.14}] [expr {$cascode_y + 5.55}] [expr {$centre + 0.14}] [expr {$band_bottom + 0.1}]
    }
}

# RISERS
# ma and mb each rise at two places symmetric about the centre line.
foreach side {-1 1} {
    riser [expr {$side * 25.0}] $mirror_y [expr {$cascode_y + 3.0}]
    riser [expr {$side * 15.0}] [expr {$mirror_y - 3.0}] [expr {$cascode_y + 1.0}]
}

# FOLLOWER
# MF sits alone in an isolated p-well (the kit's isolbox, l 20 um by w 12 um): an NWell ring
# 1.05 um wide with an N+ tie ring, over nBuLay. Its guard ring taps that p-well and is joined
# to the source, so the body follows src. The Recog ring and the isolbox text that the kit's
# LVS deck needs are added to the GDS below, because Magic has no layer for them.
place vi_stage_follower MF 0.0 $follower_y
wire_stripes 0.0 $follower_y 5 1 10 1.0 -1.0
track metal2 -7.2 7.2 [expr {$follower_y + 1.0}] 0.6
track metal2 -7.2 7.2 [expr {$follower_y - 1.0}] 0.6
foreach side {-1 1} {
    rect metal1 [expr {$side > 0 ? 6.77 : -7.49}] [expr {$follower_y + 0.6}] [expr {$side > 0 ? 7.49 : -6.77}] [expr {$follower_y + 1.4}]
}

set outer_x 10.0
set outer_y 6.0
set ring 1.05
proc ring_paint {layer cx cy outer_x outer_y inner_x inner_y} {
    rect $layer [expr {$cx - $outer_x}] [expr {$cy - $outer_y}] [expr {$cx + $outer_x}] [expr {$cy - $inner_y}]
    rect $layer [expr {$cx - $outer_x}] [expr {$cy + $inner_y}] [expr {$cx + $outer_x}] [expr {$cy + $outer_y}]
    rect $layer [expr {$cx - $outer_x}] [expr {$cy - $outer_y}] [expr {$cx - $inner_x}] [expr {$cy + $outer_y}]
    rect $layer [expr {$cx + $inner_x}] [expr {$cy - $outer_y}] [expr {$cx + $outer_x}] [expr {$cy + $outer_y}]
}
ring_paint nwell 0.0 $follower_y $outer_x $outer_y [expr {$outer_x - $ring}] [expr {$outer_y - $ring}]
ring_paint nsd 0.0 $follower_y [expr {$outer_x - 0.24}] [expr {$outer_y - 0.24}] [expr {$outer_x - 0.81}] [expr {$outer_y - 0.81}]
ring_paint metal1 0.0 $follower_y [expr {$outer_x - 0.375}] [expr {$outer_y - 0.375}] [expr {$outer_x - 0.675}] [expr {$outer_y - 0.675}]

# single contacts, since Magic cuts a painted contact ring into tiles whose cuts crowd each other
proc contact {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}
set middle_x [expr {$outer_x - 0.525}]
set middle_y [expr {$outer_y - 0.525}]
for {set x -9.0} {$x <= 9.0} {set x [expr {$x + 0.6}]} {
    contact nsc $x [expr {$follower_y - $middle_y}]
    contact nsc $x [expr {$follower_y + $middle_y}]
}
for {set y -4.8} {$y <= 4.8} {set y [expr {$y + 0.6}]} {
    contact nsc [expr {-$middle_x}] [expr {$follower_y + $y}]
    contact nsc $middle_x [expr {$follower_y + $y}]
}
rect dnwell [expr {-$outer_x + 0.4}] [expr {$follower_y - $outer_y + 0.4}] [expr {$outer_x - 0.4}] [expr {$follower_y + $outer_y - 0.4}]

# isolbox ring to the cascode guard rings, for avdd
rect metal1 -5.14 [expr {$follower_y + $outer_y - 0.6}] -4.86 [expr {$cascode_y - 5.55}]

# fd: the follower's drain up to the cascode drain track and the mirror gates
riser 0.0 [expr {$follower_y - 1.0}] $mirror_gate_y
via2 0.0 [expr {$cascode_y - 1.0}]

# gate and src leave to the left over the rings
rect metal2 -16.0 [expr {$follower_y + 2.575}] -6.5 [expr {$follower_y + 2.865}]
rect metal2 -16.0 [expr {$follower_y + 2.4}] -15.0 [expr {$follower_y + 3.4}]
rect metal2 -16.0 [expr {$follower_y + 0.7}] -7.2 [expr {$follower_y + 1.3}]

# SUBSTRATE TIES
# vss taps the substrate in a U round the isolbox, within 20 um of the follower's N+.
set tie_x 12.0
set tie_bottom [expr {$follower_y - 8.0}]
rect psd [expr {-$tie_x - 0.6}] $tie_bottom [expr {-$tie_x}] [expr {$follower_y + 5.0}]
rect psd $tie_x $tie_bottom [expr {$tie_x + 0.6}] [expr {$follower_y + 5.0}]
rect psd [expr {-$tie_x - 0.6}] $tie_bottom [expr {$tie_x + 0.6}] [expr {$tie_bottom + 0.6}]
rect metal1 [expr {-$tie_x - 0.45}] [expr {$tie_bottom + 0.15}] [expr {-$tie_x - 0.15}] [expr {$follower_y + 4.85}]
rect metal1 [expr {$tie_x + 0.15}] [expr {$tie_bottom + 0.15}] [expr {$tie_x + 0.45}] [expr {$follower_y + 4.85}]
rect metal1 [expr {-$tie_x - 0.45}] [expr {$tie_bottom + 0.15}] [expr {$tie_x + 0.45}] [expr {$tie_bottom + 0.45}]
for {set y [expr {$tie_bottom + 0.3}]} {$y <= $follower_y + 4.5} {set y [expr {$y + 1.0}]} {
    contact psc [expr {-$tie_x - 0.3}] $y
    contact psc [expr {$tie_x + 0.3}] $y
}
for {set x [expr {-$tie_x + 0.7}]} {$x <= $tie_x - 0.7} {set x [expr {$x + 1.0}]} {
    contact psc $x [expr {$tie_bottom + 0.3}]
}

# PORTS
# in the schematic's order
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
}
port_label gate metal2 -15.5 [expr {$follower_y + 2.8}]
port_label src metal2 -15.5 [expr {$follower_y + 1.0}]
port_label iout metal2 [dict get $centres MAC2] [expr {$cascode_y - 3.0}]
port_label avdd metal2 0.0 [expr {$mirror_y + 3.5}]
port_label vss metal1 0.0 [expr {$tie_bottom + 0.3}]
port_label vcasp metal2 [dict get $centres MAC1] [expr {$cascode_y + 5.22}]

# inner nets, for probes
foreach {name y} [list fd [expr {$cascode_y - 1.0}] ma [expr {$cascode_y + 3.0}] mb [expr {$cascode_y + 1.0}]] {
    box values [um -0.1] [um [expr {$y - 0.1}]] [um 0.1] [um [expr {$y + 0.1}]]
    label $name c metal2
}

select top cell
puts "vi_stage bounding box [box values]"
gds write [file join $output vi_stage.gds]

# ISOLBOX MARKERS
# The kit's deck finds the isolbox by a Recog (99/31) ring over the NWell ring and the text
# "isolbox" on TEXT (63/0); its size is the ring's outer box.
exec python3 -c {
import sys
import klayout.db as db
path = sys.argv[1]
cy, outer_x, outer_y, ring = (float(v) for v in sys.argv[2:6])
layout = db.Layout()
layout.read(path)
top = layout.cell("vi_stage")
outer = db.Region(db.DBox(-outer_x, cy - outer_y, outer_x, cy + outer_y).to_itype(layout.dbu))
inner = db.Region(db.DBox(-outer_x + ring, cy - outer_y + ring, outer_x - ring, cy + outer_y - ring).to_itype(layout.dbu))
top.shapes(layout.layer(99, 31)).insert(outer - inner)
place = db.DPoint(0, cy - outer_y + ring / 2).to_itype(layout.dbu)
top.shapes(layout.layer(63, 0)).insert(db.Text("isolbox", db.Trans(place)))
layout.write(path)
} [file join $output vi_stage.gds] $follower_y $outer_x $outer_y $ring

# OWN EXTRACTION
# Magic cannot extract the isolbox, so signoff takes this netlist as the cell's extraction:
# Magic's devices and capacitance, with the isolbox written in as the schematic has it.
cd $output
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
set netlist [file join $output vi_stage_extracted.spice]
ext2spice -o $netlist
set handle [open $netlist r]
set text [read $handle]
close $handle
set text [regsub -line {^(\.ends.*)$} $text "XDW src avdd vss isolbox l=20u w=12u\n\\1"]
set handle [open $netlist w]
puts -nonewline $handle $text
close $handle
quit -noprompt
