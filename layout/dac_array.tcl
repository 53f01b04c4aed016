# DAC unit array in common centroid, for Magic with the sky130A tech
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl

# unit half
set half_w 20
set half_l 15

set output build/layout/dac_array.gds

# pitches and channels
set pitch_x [expr {$half_l + 2.0}]
set pitch_y [expr {$half_w + 2.0}]
set centre_gap 6.0
set track_pitch 0.8
set trunk_pitch 1.0

# Offsets inside the generator's pfet_01v8 cell, origin at the gate centre.
set stripe_x [expr {$half_l / 2.0 + 0.145}]
set stripe_top [expr {$half_w / 2.0 - 0.18}]
set strap_y [expr {$half_w / 2.0 + 0.14}]
set cell_left [expr {-$half_l / 2.0 - 0.47}]
set cell_right [expr {$half_l / 2.0 + 0.47}]
set cell_bottom [expr {-$half_w / 2.0 - 0.49}]
set cell_top [expr {$half_w / 2.0 + 0.32}]

proc grid_round {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_round $x1] [grid_round $y1] [grid_round $x2] [grid_round $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x y} {
    box values [grid_round [expr {$x - 0.1}]] [grid_round [expr {$y - 0.1}]] [grid_round [expr {$x + 0.1}]] [grid_round [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc row_y {row} {
    global pitch_y centre_gap
    set y [expr {$row * $pitch_y}]
    if {$row >= 2} {
        set y [expr {$y + $centre_gap}]
    }
    return $y
}

proc track_y {row index} {
    global half_w track_pitch
    return [expr {[row_y $row] - $half_w / 2.0 + 0.6 + $index * $track_pitch}]
}

# Placement of the core, row 0 at the bottom. Each entry is row, column, name, source, drain.
# A unit's b half sits at the point reflection of its a half, (r, c) to (3 - r, 5 - c), so every
# unit and the reference share the array centre as centroid.
set core {}
for {set c 0} {$c < 6} {incr c} {
    lappend core [list 0 $c unit${c}a VDD mid$c]
    lappend core [list 3 [expr {5 - $c}] unit${c}b mid$c SRC$c]
}
lappend core {1 0 unit6a VDD mid6} {2 5 unit6b mid6 SRC6}
lappend core {2 0 unit7a VDD mid7} {1 5 unit7b mid7 SRC7}
for {set k 0} {$k < 4} {incr k} {
    lappend core [list 1 [expr {1 + $k}] ref${k}a VDD ref$k]
    lappend core [list 2 [expr {4 - $k}] ref${k}b ref$k refdrain]
}

load dac_array -silent
units microns
snap internal

# devices from the kit's generator
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 probe_half \
    w $half_w l $half_l nf 1 guard 0 topc 1 botc 0
set half_cell [instance list celldef probe_half]
select cell probe_half
delete
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 probe_cascode \
    w 2 l 0.15 nf 4 guard 0 topc 1 botc 0
set cascode_cell [instance list celldef probe_cascode]
select cell probe_cascode
delete

proc place {cell name x y} {
    set use [getcell $cell child 0 0 parent [grid_round $x] [grid_round $y]]
    select cell $use
    identify $name
    select clear
}

foreach entry $core {
    lassign $entry row column name
    place $half_cell x$name [column_x $column] [row_y $row]
}
set dummy 0
for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 6} {incr column} {
        if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 5} continue
        place $half_cell xdummy$dummy [column_x $column] [row_y $row]
        incr dummy
    }
}
set centre_x [expr {([column_x 2] + [column_x 3]) / 2.0}]
set centre_y [expr {([row_y 1] + [row_y 2]) / 2.0}]
place $cascode_cell xrefcas $centre_x $centre_y

# channel and ring positions
set left_trunk [expr {[column_x -1] + $cell_left - 1.0}]
set right_trunk [expr {[column_x 6] + $cell_right + 1.0}]
set left_trunks {mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7}
set right_trunks {ref0 ref1 ref2 ref3 GATE}
set trunk_x [dict create]
set i 0
foreach net $left_trunks {
    dict set trunk_x $net [expr {$left_trunk - $i * $trunk_pitch}]
    incr i
}
set i 0
foreach net $right_trunks {
    dict set trunk_x $net [expr {$right_trunk + $i * $trunk_pitch}]
    incr i
}
set pin_x [expr {$right_trunk + [llength $right_trunks] * $trunk_pitch + 0.5}]
set ring_left [expr {$left_trunk - [llength $left_trunks] * $trunk_pitch - 0.5}]
set ring_right [expr {$pin_x + 1.0}]
set ring_bottom [expr {[row_y -1] + $cell_bottom - 1.0}]
set ring_top [expr {[row_y 4] + $cell_top + 1.0}]
set ring_width 1.2

# well and tap ring
rect nwell [expr {$ring_left - $ring_width - 0.4}] [expr {$ring_bottom - $ring_width - 0.4}] \
    [expr {$ring_right + $ring_width + 0.4}] [expr {$ring_top + $ring_width + 0.4}]
proc ring_band {x1 y1 x2 y2 vertical} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$vertical} {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect nsubdiffcont [expr {$middle - 0.4}] [expr {$y1 + 0.3}] [expr {$middle - 0.06}] [expr {$y2 - 0.3}]
        rect viali [expr {$middle + 0.06}] [expr {$y1 + 0.3}] [expr {$middle + 0.4}] [expr {$y2 - 0.3}]
    } else {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect nsubdiffcont [expr {$x1 + 0.3}] [expr {$middle - 0.4}] [expr {$x2 - 0.3}] [expr {$middle - 0.06}]
        rect viali [expr {$x1 + 0.3}] [expr {$middle + 0.06}] [expr {$x2 - 0.3}] [expr {$middle + 0.4}]
    }
}
set outer_left [expr {$ring_left - $ring_width}]
set outer_right [expr {$ring_right + $ring_width}]
set outer_bottom [expr {$ring_bottom - $ring_width}]
set outer_top [expr {$ring_top + $ring_width}]
ring_band $outer_left $outer_bottom $ring_left $outer_top 1
ring_band $ring_right $outer_bottom $outer_right $outer_top 1
ring_band $ring_left $outer_bottom $ring_right $ring_bottom 0
ring_band $ring_left $ring_top $ring_right $outer_top 0
set ring_left_x [expr {$ring_left - $ring_width / 2.0}]

# Well taps in every column gap keep each p-diffusion within the 15 um latch-up distance
# (LU.3). They are local interconnect only, because metal1 gate straps cross them, and the
# middle one stops short of the reference cascode.
proc tap_strip {x y1 y2} {
    rect nsubdiff [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
}
for {set column -1} {$column < 6} {incr column} {
    set x [expr {[column_x $column] + $pitch_x / 2.0}]
    if {$column == 2} {
        tap_strip $x $ring_bottom [expr {[row_y 1] + $cell_top + 0.5}]
        tap_strip $x [expr {[row_y 2] + $cell_bottom - 0.5}] $ring_top
    } else {
        tap_strip $x $ring_bottom $ring_top
    }
}

set ring_right_x [expr {$ring_right + $ring_width / 2.0}]

# Dummies tie drain, source and gate to VDD in metal1: the gate strap is widened down over both
# stripes and runs out to the ring.
foreach row {-1 4} {
    set y [row_y $row]
    rect metal1 $ring_left [expr {$y + $stripe_top - 0.02}] $ring_right [expr {$y + $strap_y + 0.115}]
}
for {set row 0} {$row <= 3} {incr row} {
    set y [row_y $row]
    rect metal1 $ring_left [expr {$y + $stripe_top - 0.02}] \
        [expr {[column_x -1] + $stripe_x + 0.115}] [expr {$y + $strap_y + 0.115}]
    rect metal1 [expr {[column_x 6] - $stripe_x - 0.115}] [expr {$y + $stripe_top - 0.02}] \
        $ring_right [expr {$y + $strap_y + 0.115}]
}

# gate straps of the core rows
for {set row 0} {$row <= 3} {incr row} {
    set y [expr {[row_y $row] + $strap_y}]
    rect metal1 [expr {[column_x 0] - $half_l / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[column_x 5] + $half_l / 2.0 - 0.02}] [expr {$y + 0.115}]
    for {set column 0} {$column <= 5} {incr column} {
        via1 [column_x $column] $y
    }
    rect metal2 $ring_left_x [expr {$y - 0.15}] [expr {$pin_x + 0.2}] [expr {$y + 0.15}]
    via2 [dict get $trunk_x GATE] $y
}

# Source and drain taps. Every net of a row gets its own metal2 track over the devices; the
# track runs to its trunk, to the ring (VDD) or to the pin column (SRC).
set tracks [dict create]
set points [dict create]
foreach row {2 0 1 3} {
    dict set tracks $row [list]
}
dict set tracks 2 [list refdrain]
foreach entry $core {
    lassign $entry row column name source drain
    set x [column_x $column]
    foreach net [list $source $drain] side {-1 1} {
        set names [dict get $tracks $row]
        if {[lsearch -exact $names $net] < 0} {
            dict set tracks $row [linsert $names end $net]
        }
        dict lappend points "$row $net" [expr {$x + $side * $stripe_x}]
    }
}
dict for {row names} $tracks {
    if {[llength $names] * $track_pitch + 0.6 > $half_w - 0.8} {
        error "row $row needs [llength $names] tracks, more than a $half_w um half holds"
    }
    foreach net $names {
        set y [track_y $row [lsearch -exact $names $net]]
        set xs [dict get $points "$row $net"]
        foreach x $xs {
            via1 $x $y
        }
        if {$net eq "VDD"} {
            lappend xs $ring_left_x $ring_right_x
            via1 $ring_left_x $y
            via1 $ring_right_x $y
        } elseif {[string match SRC* $net]} {
            lappend xs [expr {$pin_x + 0.2}]
        } elseif {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
            via2 [dict get $trunk_x $net] $y
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        dict lappend trunk_y $net $y
    }
}

# trunks in metal3
foreach net [concat $left_trunks $right_trunks] {
    if {$net eq "GATE"} {
        set ys {}
        for {set row 0} {$row <= 3} {incr row} {
            lappend ys [expr {[row_y $row] + $strap_y}]
        }
    } else {
        set ys [lsort -real [dict get $trunk_y $net]]
    }
    set x [dict get $trunk_x $net]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Reference cascode at the centre: refdrain on the outer and middle stripes, GATE on the
# other two, and the four gate contacts joined in a metal1 loop to CAS.
set x $centre_x
set y $centre_y
rect metal1 [expr {$x - 0.385}] [expr {$y + 1.205}] [expr {$x + 2.0}] [expr {$y + 1.435}]
rect metal1 [expr {$x - 0.865}] [expr {$y - 1.435}] [expr {$x + 2.0}] [expr {$y - 1.205}]
rect metal1 [expr {$x + 1.77}] [expr {$y - 1.435}] [expr {$x + 2.0}] [expr {$y + 1.435}]
via1 [expr {$x + 1.885}] $y
rect metal2 [expr {$x + 1.725}] [expr {$y - 0.15}] [expr {$pin_x + 0.2}] [expr {$y + 0.15}]
foreach offset {-0.96 0 0.96} {
    via1 [expr {$x + $offset}] [expr {$y + 0.55}]
}
rect metal2 [expr {$x - 1.12}] [expr {$y + 0.4}] [expr {$x + 1.12}] [expr {$y + 0.7}]
via2 $x [expr {$y + 0.55}]
set drain_track [track_y 2 0]
rect metal3 [expr {$x - 0.2}] [expr {$y + 0.35}] [expr {$x + 0.2}] [expr {$drain_track + 0.2}]
via2 $x $drain_track
foreach offset {-0.48 0.48} {
    via1 [expr {$x + $offset}] [expr {$y - 0.55}]
}
rect metal2 [expr {$x - 0.64}] [expr {$y - 0.7}] [expr {$x + 0.64}] [expr {$y - 0.4}]
set gate_track [expr {[row_y 1] + $strap_y}]
rect metal2 [expr {$x - 0.15}] [expr {$gate_track - 0.15}] [expr {$x + 0.15}] [expr {$y - 0.4}]

# pins
for {set u 0} {$u < 8} {incr u} {
    set row [lindex [lsearch -index 2 -inline $core unit${u}b] 0]
    set names [dict get $tracks $row]
    pin SRC$u metal2 $pin_x [track_y $row [lsearch -exact $names SRC$u]]
}
pin GATE metal2 $pin_x [expr {[row_y 1] + $strap_y}]
pin CAS metal2 $pin_x $centre_y
pin VDD metal1 $ring_left_x $centre_y

select top cell
puts "dac_array: [box values] um, [expr {$dummy}] dummies"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
