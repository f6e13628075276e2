# ----------------------------------------------------------------------------
# noriq_vcopair.tcl  VCO pair core from kit device cells
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# MOS sizes as in the schematic: W over all fingers, L and fingers (um)
#            role       type  W      L      nf
set mos_size {
             load       p     48     6      4
             copy       p     48     6      4
             diode      n     12     6      2
             follower   n     2      1      1
             tail       n     2      2      1
             starvep    p     8      1      2
             starven    n     5      1      2
             inverterp  p     3      0.15   1
             invertern  n     1.5    0.15   1
             bufferp    p     0.84   0.15   1
             buffern    n     0.42   0.15   1
}

# MIM sizes as in the schematic (um)
#            role       W      L
set mim_size {
             stage      1.95   1.95
             loop       28     28
             dominant   54     54
}

# The kit's generator and KLayout deck stop at 30 um a side, so a larger
# capacitor is drawn as an array of equal units in parallel.
set mim_max 30

# Both starving devices are drawn with four fingers. That keeps the
# schematic's drain area (two inner drains) and halves the height of a stack row.
set starve_fingers 4

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

set track_pitch  0.7
set track_width  0.3
set stub_width   0.23
set row_gap      0.7
set spine_pitch  1.6
set spine_width  0.6
set axis_gap     0.35
set lane_pitch   0.6
set lane_width   0.26
set column_pitch 3.2

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc iu {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc pad {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { pad metal1 $x $y 0.32; pad metal2 $x $y 0.32; pad via1 $x $y 0.26 }
proc via2 {x y} { pad metal2 $x $y 0.38; pad metal3 $x $y 0.40; pad via2 $x $y 0.28 }
proc via3 {x y} { pad metal3 $x $y 0.40; pad metal4 $x $y 0.40; pad via3 $x $y 0.32 }
proc via12 {x y} { via1 $x $y; via2 $x $y }

# Tap band with its rail on metal 1
proc band {kind y x1 x2} {
    if {$kind eq "n"} { set diff nsd; set cut nsc } else { set diff psd; set cut psc }
    rect $diff   [expr {$x1 + 0.3}]  [expr {$y - 0.25}]  [expr {$x2 - 0.3}]  [expr {$y + 0.25}]
    rect $cut    [expr {$x1 + 0.5}]  [expr {$y - 0.085}] [expr {$x2 - 0.5}]  [expr {$y + 0.085}]
    rect locali  [expr {$x1 + 0.4}]  [expr {$y - 0.135}] [expr {$x2 - 0.4}]  [expr {$y + 0.135}]
    rect viali   [expr {$x1 + 0.6}]  [expr {$y - 0.085}] [expr {$x2 - 0.6}]  [expr {$y + 0.085}]
    rect metal1  $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Kit device cells
# ----------------------------------------------------------------------------

# Reads back the saved cell: contact columns, gate contacts, diffusion and
# capacitor layers, in um about the cell's origin. Magic drops the half-unit
# scale from a cell whose coordinates all allow it, so the scale is read too.
proc read_geometry {name} {
    set sd {}; set gates {}; set diff {}; set m3 {}; set capm {}; set m4 {}; set v3 {}; set top {}
    set layer ""
    set unit 100.0
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set unit [expr {100.0 * $den / $num}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { continue }
        set a [expr {$a / $unit}]; set b [expr {$b / $unit}]
        set c [expr {$c / $unit}]; set d [expr {$d / $unit}]
        switch -- $layer {
            pdiffc - ndiffc { lappend sd [list [expr {($a + $c) / 2.0}] [expr {$b - 0.06}] [expr {$d + 0.06}]] }
            polycont        { lappend gates [list [expr {($a + $c) / 2.0}] [expr {$a - 0.06}] [expr {$c + 0.06}] [expr {$b - 0.03}] [expr {$d + 0.03}]] }
            pdiff - ndiff   { lappend diff [list $a $b $c $d] }
            metal3          { lappend m3 [list $a $b $c $d] }
            mimcap          { lappend capm [list $a $b $c $d] }
            mimcapcontact   { lappend top [list $a $b $c $d] }
            metal4          { lappend m4 [list $a $b $c $d] }
            via3            { lappend v3 [list $a $b $c $d] }
        }
    }
    close $file
    return [dict create sd [lsort -real -index 0 $sd] gates [lsort -real -index 0 $gates] \
        diff [bounds $diff] m3 [bounds $m3] capm [bounds $capm] top $top m4 $m4 v3 $v3]
}

proc bounds {rects} {
    if {$rects eq {}} { return {} }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# MOS cell: finger width w, gate contacts up or down
proc mos_cell {type w l nf gate} {
    global geo
    set name [string map {. p} noriq_vcopair_${type}_w${w}_l${l}_nf${nf}_$gate]
    if {[info exists geo($name)]} { return $name }
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set up [expr {$gate eq "up" ? 1 : 0}]
    load $name -quiet
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $up botc [expr {1 - $up}]]]
    sky130::${device}_draw $parameters
    save $name
    set geo($name) [read_geometry $name]
    return $name
}

proc mim_cell {w l n} {
    global geo
    set name [string map {. p} noriq_vcopair_mim_w${w}_l${l}_n$n]
    if {[info exists geo($name)]} { return $name }
    load $name -quiet
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx $n ny $n]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $name
    set geo($name) [read_geometry $name]
    return $name
}

proc mim_of {role} {
    global mim mim_max
    lassign $mim($role) w l
    set n [expr {int(ceil(max($w, $l) / double($mim_max)))}]
    return [mim_cell [expr {$w / double($n)}] [expr {$l / double($n)}] $n]
}

# Cells are placed into the edit cell, which is the ring cell or the top cell.
proc place {cell x y {orient 0}} {
    global edit_cell
    load $edit_cell
    box values 0 0 0 0
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent [iu $x] [iu $y]
    } else {
        getcell $cell child 0 0 parent [iu $x] [iu $y]
    }
}

# ----------------------------------------------------------------------------
# Placed devices
# ----------------------------------------------------------------------------

# A placed device keeps its cell and origin; terminals are read from them.
proc device {cell x gate_y} {
    global geo
    set oy [expr {$gate_y - [gate_y $geo($cell)]}]
    place $cell $x $oy
    return [list $cell $x $oy]
}

# Device placed by one edge of its diffusion (top or bottom)
proc device_at {cell x y edge} {
    global geo
    lassign [dict get $geo($cell) diff] x1 y1 x2 y2
    set oy [expr {$y - ($edge eq "top" ? $y2 : $y1)}]
    place $cell $x $oy
    return [list $cell $x $oy]
}
proc device_top {cell x top} { return [device_at $cell $x $top top] }

proc gate_y {g} {
    lassign [lindex [dict get $g gates] 0] x x1 x2 y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc geometry {d} { global geo; return $geo([lindex $d 0]) }

proc width {cell} {
    global geo
    lassign [dict get $geo($cell) diff] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc diff_box {d} {
    lassign $d cell ox oy
    lassign [dict get [geometry $d] diff] x1 y1 x2 y2
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# Contact column i: x, strip bottom, strip top
proc strip {d i} {
    lassign $d cell ox oy
    lassign [lindex [dict get [geometry $d] sd] $i] x y1 y2
    return [list [expr {$ox + $x}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
}
proc strip_x {d i} { return [lindex [strip $d $i] 0] }

# Joins every gate contact of the device and returns the join's middle
proc gate_join {d} {
    lassign $d cell ox oy
    set gates [dict get [geometry $d] gates]
    lassign [lindex $gates 0] x xa xb ya yb
    lassign [lindex $gates end] x xc xd yc yd
    rect metal1 [expr {$ox + $xa}] [expr {$oy + $ya}] [expr {$ox + $xd}] [expr {$oy + $yb}]
    return [list [expr {$ox + ($xa + $xd) / 2.0}] [expr {$oy + ($ya + $yb) / 2.0}]]
}

# Gate to a track at y
proc gate_to {d y key} {
    lassign [gate_join $d] x gy
    vwire metal1 $x $gy $y 0.26
    via1 $x $y
    track_reach $key $x
}

# Strip i to a track at y
proc strip_to {d i y key} {
    strip_rail $d $i $y
    via1 [strip_x $d $i] $y
    track_reach $key [strip_x $d $i]
}

# Strip i onto a rail or track at y
proc strip_rail {d i y} {
    global stub_width
    lassign [strip $d $i] x y1 y2
    vwire metal1 $x [expr {$y < $y1 ? $y1 : $y2}] $y $stub_width
}

# Dummy: gate and both sides covered by one piece of metal 1 down or up to its rail
proc dummy_rail {d y} {
    lassign $d cell ox oy
    set g [geometry $d]
    lassign [lindex [dict get $g sd] 0] xa ya1 ya2
    lassign [lindex [dict get $g sd] end] xb yb1 yb2
    set ys [list $ya1 $ya2]
    foreach gt [dict get $g gates] { lassign $gt x x1 x2 y1 y2; lappend ys $y1 $y2 }
    set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
    if {$y - $oy < $ya1} { set lo [expr {$y - $oy}] } else { set hi [expr {$y - $oy}] }
    rect metal1 [expr {$ox + $xa - 0.115}] [expr {$oy + $lo}] [expr {$ox + $xb + 0.115}] [expr {$oy + $hi}]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# A track is a metal 2 line at a fixed y; its span grows with every terminal.
proc track {key net y} {
    global tracks
    dict set tracks $key [list $net $y {}]
}

proc track_reach {key x} {
    global tracks
    lassign [dict get $tracks $key] net y xs
    lappend xs $x
    dict set tracks $key [list $net $y $xs]
}

proc track_y {key} { global tracks; return [lindex [dict get $tracks $key] 1] }

proc track_span {key} {
    global tracks
    set xs [lindex [dict get $tracks $key] 2]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Ring A and ring B tracks of one channel get mirrored spans of equal length.
proc track_mirror {key_a key_b} {
    lassign [track_span $key_a] a1 a2
    lassign [track_span $key_b] b1 b2
    set reach [expr {max($a2, -$b1)}]
    set start [expr {min($a1, -$b2)}]
    track_reach $key_a $reach; track_reach $key_a $start
    track_reach $key_b [expr {-$reach}]; track_reach $key_b [expr {-$start}]
}

# Each track runs on to its net's spines, if the net has any.
proc draw_tracks {} {
    global tracks track_width spine
    dict for {key value} $tracks {
        lassign $value net y xs
        if {[dict exists $spine $net]} {
            foreach x [dict get $spine $net] { lappend xs $x; via2 $x $y }
        }
        hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_width
    }
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

set root [pwd]
set out [file join $root build layout]
file mkdir $out
foreach file [glob -nocomplain -directory $out *.mag *.gds] { file delete $file }
cd $out

set top_cell  noriq_vcopair
set ring_cell noriq_vcopair_ring
set tracks [dict create]
set spine [dict create]
foreach {role type w l nf} $mos_size { set size($role) [list $type $w $l $nf] }
foreach {role w l} $mim_size { set mim($role) [list $w $l] }

# Whole device, ABBA half, row-end dummy, stack device and its dummy
proc cell_of {role part gate} {
    global size starve_fingers
    lassign $size($role) type w l nf
    set n [expr {max(1, $nf / 2)}]
    set finger [expr {$w / double($starve_fingers)}]
    switch -- $part {
        whole       { return [mos_cell $type [expr {$w / $nf}] $l $nf $gate] }
        half        { return [mos_cell $type [expr {$w / 2.0 / $n}] $l $n $gate] }
        dummy       { return [mos_cell $type [expr {$w / 2.0 / $n}] $l 1 $gate] }
        stack       { return [mos_cell $type $finger $l $starve_fingers $gate] }
        stack_dummy { return [mos_cell $type $finger $l 1 $gate] }
    }
}

load $top_cell -quiet
units internal
drc off

set cell_load       [cell_of load half up]
set cell_load_dummy [cell_of load dummy down]
set cell_copy       [cell_of copy half up]
set cell_copy_dummy [cell_of copy dummy down]
set cell_sp         [cell_of starvep stack up]
set cell_sp_dummy   [cell_of starvep stack_dummy down]
set cell_sn         [cell_of starven stack down]
set cell_sn_dummy   [cell_of starven stack_dummy up]
set cell_ip         [cell_of inverterp whole down]
set cell_ip_dummy   [cell_of inverterp whole up]
set cell_in         [cell_of invertern whole up]
set cell_in_dummy   [cell_of invertern whole down]
set cell_bp         [cell_of bufferp whole down]
set cell_bp_dummy   [cell_of bufferp whole up]
set cell_bn         [cell_of buffern whole up]
set cell_bn_dummy   [cell_of buffern whole down]
set cell_diode      [cell_of diode half up]
set cell_follower   [cell_of follower half up]
set cell_tail       [cell_of tail half up]
set cell_follower_d [cell_of follower dummy down]
set cell_tail_d     [cell_of tail dummy down]

# ----------------------------------------------------------------------------
# Ring cell
# ----------------------------------------------------------------------------

# Ring A is drawn left of the axis x = 0 and ring B is the same cell flipped,
# so that ring B's wiring is the mirror image of ring A's. Stage k of the two
# rings has its starving devices side by side across the axis, one stack row
# per stage, PMOS above the inner devices and NMOS below. Local y = 0 is the
# middle of the inner channel.

load $ring_cell -quiet
set edit_cell $ring_cell

proc lane {k} { global lane0 lane_pitch; return [expr {$lane0 - $k * $lane_pitch}] }

# Stack of starving devices, stage 0 nearest the inner rows: s = 1 builds up
# from the band at y (PMOS), s = -1 down (NMOS). Row k's drains leave on
# lane k; its gates join the gate line.
proc stack {device dummy s y} {
    global axis_gap row_gap lane_width gate_line_x
    set w [width $device]
    set x  [expr {-($axis_gap + $w / 2.0)}]
    set xd [expr {-($axis_gap + $w + $row_gap + [width $dummy] / 2.0)}]
    set edge [expr {$s > 0 ? "bottom" : "top"}]
    set rows {}
    for {set k 0} {$k < 5} {incr k} {
        set d  [device_at $device $x [expr {$y + $s * 0.9}] $edge]
        set dm [device_at $dummy $xd [expr {$y + $s * 0.9}] $edge]
        foreach i {0 2 4} { strip_rail $d $i $y }
        dummy_rail $dm $y
        lassign [diff_box $d] x1 y1 x2 y2
        set mid [expr {($y1 + $y2) / 2.0}]
        foreach i {1 3} { via1 [strip_x $d $i] $mid }
        hwire metal2 $mid [lane $k] [strip_x $d 3] $lane_width
        lassign [gate_join $d] gx gy
        hwire metal1 $gy $gx $gate_line_x 0.26
        via1 $gate_line_x $gy
        lappend rows [list $y $mid $gy]
        set y [expr {$gy + $s * 0.8}]
    }
    vwire metal2 $gate_line_x [lindex $rows 0 2] [lindex $rows end 2] $lane_width
    return $rows
}

# Inner column: PMOS above the channel, NMOS below, gates joined across it
set p_bottom 1.2
set n_top   -1.2
proc column {x} {
    global cell_ip cell_in p_bottom n_top
    set p [device_at $cell_ip $x $p_bottom bottom]
    set n [device_at $cell_in $x $n_top top]
    lassign [gate_join $p] gx gp
    lassign [gate_join $n] gx gn
    vwire metal1 $x $gp $gn 0.26
    return [list $p $n]
}

proc stage_capacitor {x y} {
    global mim
    lassign $mim(stage) w l
    set hw [expr {$w / 2.0}]; set hl [expr {$l / 2.0}]
    rect mimcap [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]
    rect mimcapcontact [expr {$x - $hw + 0.2}] [expr {$y - $hl + 0.2}] [expr {$x + $hw - 0.2}] [expr {$y + $hl - 0.2}]
    rect metal4 [expr {$x - $hw + 0.195}] [expr {$y - $hl + 0.195}] [expr {$x + $hw - 0.195}] [expr {$y + $hl - 0.195}]
}

# Columns from the axis outward: the NAND's RUN pair, then stages 0 to 4
set run_x [expr {-(1.2 + [width $cell_ip] / 2.0)}]
lassign [column $run_x] run_p run_n
for {set k 0} {$k < 5} {incr k} {
    set x_col($k) [expr {$run_x - ($k + 1) * $column_pitch}]
    lassign [column $x_col($k)] p($k) n($k)
    set source_p($k) [strip_x $p($k) 1]
    set source_n($k) [strip_x $n($k) 1]
}
set source_n(0) [strip_x $run_n 1]
set x_dummy [expr {$run_x - 6 * $column_pitch}]
lassign [diff_box $p(0)] a b c p_top
lassign [diff_box $n(0)] a n_bottom c d

# Lanes run outside both the stack rows and the stage columns, so that no
# lane passes beside a drop of an earlier stage.
set lane0 [expr {-($axis_gap + max([width $cell_sp], [width $cell_sn]) + $row_gap \
    + max([width $cell_sp_dummy], [width $cell_sn_dummy]) + 0.7)}]
set lane0 [expr {min($lane0, $source_p(4) - 0.7, $source_n(4) - 0.7)}]
set gate_line_x [expr {[lane 4] - 0.9}]

# Stage capacitors in one row under the NMOS, plates on one VSS sheet
lassign $mim(stage) cap_w cap_l
set cap_y [expr {$n_bottom - 0.3 - $cap_l / 2.0}]
set plate_x1 [expr {$x_col(4) - 0.5 - $cap_w / 2.0 - 0.2}]
set plate_x2 [expr {$x_col(0) - 0.5 + $cap_w / 2.0 + 0.2}]
set plate_y1 [expr {$cap_y - $cap_l / 2.0 - 0.2}]
set plate_y2 [expr {$cap_y + $cap_l / 2.0 + 0.2}]
rect metal3 $plate_x1 $plate_y1 $plate_x2 $plate_y2

# Stage nodes: drains joined on a metal 2 bar, capacitor below, next gates
# beside. The node's metal 3 stays 1.34 um from every capacitor (capm.11).
set link_y     -0.1
set feedback_y  0.45
set island_y   -0.6
for {set k 0} {$k < 5} {incr k} {
    set bar [expr {$x_col($k) - 0.5}]
    set yp [expr {$p_bottom + 0.3}]
    set yn [expr {$n_top - 0.3}]
    via1 [strip_x $p($k) 0] $yp
    via1 [strip_x $n($k) 0] $yn
    hwire metal2 $yp [strip_x $p($k) 0] $bar $lane_width
    hwire metal2 $yn [strip_x $n($k) 0] $bar $lane_width
    vwire metal2 $bar $yp $yn $lane_width
    via2 $bar $island_y
    pad metal3 $bar $island_y 0.6
    via3 $bar $island_y
    vwire metal4 $bar $island_y $cap_y 0.4
    stage_capacitor $bar $cap_y
    set island($k) $bar
    if {$k < 4} {
        set next $x_col([expr {$k + 1}])
        hwire metal2 $link_y $bar $next $lane_width
        via1 $next $link_y
    }
}
vwire metal4 $island(4) $island_y $feedback_y 0.4
hwire metal4 $feedback_y $island(4) $x_col(0) 0.3
via12 $x_col(0) $feedback_y
via3 $x_col(0) $feedback_y
pad metal3 $x_col(0) $feedback_y 0.5

# NAND: RUN pair in parallel above, in series below; RUNI runs to the axis
hwire metal1 [expr {$p_bottom + 1.5}] $source_p(0) [strip_x $run_p 0] $stub_width
hwire metal1 [expr {$n_top - 0.75}] [strip_x $n(0) 1] [strip_x $run_n 0] $stub_width
set yp [expr {$p_bottom + 0.3}]
via1 [strip_x $run_p 1] $yp
hwire metal2 $yp [strip_x $run_p 1] [strip_x $p(0) 0] $lane_width
hwire metal1 0 $run_x 0 0.26

# RUNI also runs up the axis between the two NANDs, so that PA0 and PB0
# face a common line and not each other.
vwire metal1 0 $n_bottom $p_top 0.26

# Starving drains: lane, track over the inner row, drop onto the source.
# Stage 0's track is the farthest from the row, so no drop crosses a track.
for {set k 0} {$k < 5} {incr k} {
    set sap_y($k) [expr {$p_top + 0.7 + (4 - $k) * $lane_pitch}]
    hwire metal2 $sap_y($k) [lane $k] $source_p($k) $lane_width
    vwire metal2 $source_p($k) $sap_y($k) [expr {$p_top - 0.3}] $lane_width
    via1 $source_p($k) [expr {$p_top - 0.3}]
    set san_y($k) [expr {$plate_y1 - 0.6 - (4 - $k) * $lane_pitch}]
    hwire metal2 $san_y($k) [lane $k] $source_n($k) $lane_width
    vwire metal2 $source_n($k) $san_y($k) [expr {$n_bottom + 0.3}] $lane_width
    via1 $source_n($k) [expr {$n_bottom + 0.3}]
}
set p_band [expr {$sap_y(0) + 0.7}]
set n_band [expr {$san_y(0) - 0.7}]
set p_rows [stack $cell_sp $cell_sp_dummy 1 $p_band]
set n_rows [stack $cell_sn $cell_sn_dummy -1 $n_band]
for {set k 0} {$k < 5} {incr k} {
    vwire metal2 [lane $k] [lindex $p_rows $k 1] $sap_y($k) $lane_width
    vwire metal2 [lane $k] [lindex $n_rows $k 1] $san_y($k) $lane_width
}

# Row-end dummies of the inner rows
dummy_rail [device_at $cell_ip_dummy $x_dummy $p_bottom bottom] $p_band
dummy_rail [device_at $cell_in_dummy $x_dummy $n_top top] $n_band

save $ring_cell
select top cell
lassign [box values] a ring_y1 a ring_y2
set ring_bottom_local [expr {$ring_y1 / 200.0}]
set ring_top_local    [expr {$ring_y2 / 200.0}]

# ----------------------------------------------------------------------------
# Load and copy rows
# ----------------------------------------------------------------------------

load $top_cell
set edit_cell $top_cell
set y 0.0
proc at {dy} { global y; set y [expr {$y - $dy}]; return $y }

# ABBA with the same pitch in both rows; gates on VP, drains on I or VN
set load_pitch [expr {max([width $cell_load], [width $cell_copy]) + $row_gap}]
set bands {}
foreach {above below drain order cell dummy} [list C0 C1 I {A B} $cell_load $cell_load_dummy \
                                                  C1 C2 VN {B A} $cell_copy $cell_copy_dummy] {
    set dummy_x [expr {1.5 * $load_pitch + ([width $cell] + [width $dummy]) / 2.0 + $row_gap}]
    foreach ring $order { track $above.VP$ring VP$ring [at $track_pitch] }
    set gy [at 0.9]
    set row {}
    foreach i {0 1 2 3} ring {A B B A} {
        lappend row [list [device $cell [expr {($i - 1.5) * $load_pitch}] $gy] $ring]
    }
    lassign [diff_box [lindex $row 0 0]] x1 bottom x2 top
    set dummies [list [device_top $dummy -$dummy_x $top] [device_top $dummy $dummy_x $top]]
    set y [expr {$bottom - 0.3}]
    foreach ring $order { track $below.$drain$ring $drain$ring [at $track_pitch] }
    set rail [at 1.0]
    lappend bands n $rail VDD
    foreach r $row {
        lassign $r d ring
        gate_to $d [track_y $above.VP$ring] $above.VP$ring
        strip_to $d 1 [track_y $below.$drain$ring] $below.$drain$ring
        strip_rail $d 0 $rail; strip_rail $d 2 $rail
    }
    foreach d $dummies { dummy_rail $d $rail }
    at 0.3
}

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

set y [at $track_pitch]
foreach ring {A B} { track C2.VP$ring VP$ring $y }
set ring_y [expr {$y - 0.9 - $ring_top_local}]
place $ring_cell 0 $ring_y
place $ring_cell 0 $ring_y h

# Gate lines to VP above and to the VN spines; bands of both stacks
foreach ring {A B} x [list $gate_line_x [expr {-$gate_line_x}]] {
    vwire metal2 $x [track_y C2.VP$ring] [expr {$ring_y + [lindex $p_rows end 2]}] $lane_width
    track_reach C2.VP$ring $x
    track R.VN$ring VN$ring [expr {$ring_y + [lindex $n_rows end 2]}]
    track_reach R.VN$ring $x
}
foreach r $p_rows { lappend bands n [expr {$ring_y + [lindex $r 0]}] VDD }
foreach r $n_rows { lappend bands p [expr {$ring_y + [lindex $r 0]}] VSS }
set nwell_bottom [expr {$ring_y + $p_bottom - 0.6}]

# ----------------------------------------------------------------------------
# RUN buffer
# ----------------------------------------------------------------------------

# Two inverters under the axis. The second drives RUNI up the axis to the
# middle of the two NAND stages' RUN line, so that the rings' paths are equal.
set buffer_vdd [expr {$ring_y + $ring_bottom_local - 1.0}]
set buffer_top [expr {$buffer_vdd - 0.9}]
set buffer_gap 1.6
set rails [list $buffer_vdd VDD]
set buffer {}
foreach x {-1.5 1.5} s {-1 1} {
    set bp [device_at $cell_bp $x $buffer_top top]
    lassign [diff_box $bp] a p_low c p_high
    set bn [device_at $cell_bn $x [expr {$p_low - $buffer_gap}] top]
    lassign [diff_box $bn] a n_low c n_high
    lassign [gate_join $bp] gx gp
    lassign [gate_join $bn] gx gn
    vwire metal1 $x $gp $gn 0.26
    set drain [expr {$s < 0 ? 0 : 1}]
    set buffer_vss [expr {$n_low - 0.9}]
    strip_rail $bp [expr {1 - $drain}] $buffer_vdd
    strip_rail $bn [expr {1 - $drain}] $buffer_vss
    set bar [expr {$x + $s * 0.5}]
    set yp [expr {($p_low + $p_high) / 2.0}]
    set yn [expr {($n_low + $n_high) / 2.0}]
    via1 [strip_x $bp $drain] $yp
    via1 [strip_x $bn $drain] $yn
    hwire metal2 $yp [strip_x $bp $drain] $bar $lane_width
    hwire metal2 $yn [strip_x $bn $drain] $bar $lane_width
    vwire metal2 $bar $yp $yn $lane_width
    lappend buffer $bar
}
set buffer_mid [expr {($p_low + $n_high) / 2.0}]
hwire metal2 $buffer_mid [lindex $buffer 0] 1.5 $lane_width
via1 1.5 $buffer_mid
via2 [lindex $buffer 1] $yp
hwire metal3 $yp [lindex $buffer 1] 0 0.4
vwire metal3 0 $yp $ring_y 0.4
via12 0 $ring_y
foreach x {-3.5 3.5} {
    dummy_rail [device_at $cell_bp_dummy $x $buffer_top top] $buffer_vdd
    dummy_rail [device_at $cell_bn_dummy $x [expr {$p_low - $buffer_gap}] top] $buffer_vss
}
band n $buffer_vdd -4.8 4.8
band p $buffer_vss -4.8 4.8
rect nwell -5.0 [expr {$p_low - 0.5}] 5.0 [expr {$buffer_vdd + 0.6}]
lappend rails $buffer_vss VSS

# ----------------------------------------------------------------------------
# Row 7: NMOS diodes, tails and followers
# ----------------------------------------------------------------------------

set y [expr {$buffer_vss - 0.3}]
foreach ring {A B} { track C6.DN$ring VN$ring [at $track_pitch] }
track C6.VBN VBN [at $track_pitch]
foreach ring {B A} { track C6.F$ring F$ring [at $track_pitch] }
set gy7 [at 0.9]

set row7 {}
foreach {role ring} {tail A tail B tail B tail A diode A diode B diode B diode A follower A follower B follower B follower A} {
    lappend row7 [list $role $ring [set cell_$role]]
}
set total [expr {[width $cell_tail_d] + [width $cell_follower_d] + $row_gap}]
foreach r $row7 { set total [expr {$total + [width [lindex $r 2]] + $row_gap}] }
set x [expr {-$total / 2.0 + [width $cell_tail_d] / 2.0}]
set g $geo($cell_tail)
set top7 [expr {$gy7 + [lindex [dict get $g diff] 3] - [gate_y $g]}]
set dummies7 [list [device_top $cell_tail_d $x $top7]]
set x [expr {$x + [width $cell_tail_d] / 2.0 + $row_gap}]
set placed7 {}
foreach r $row7 {
    lassign $r role ring cell
    set x [expr {$x + [width $cell] / 2.0}]
    lappend placed7 [list [device $cell $x $gy7] $role $ring]
    set x [expr {$x + [width $cell] / 2.0 + $row_gap}]
}
lappend dummies7 [device_top $cell_follower_d [expr {$x + [width $cell_follower_d] / 2.0}] $top7]

set bottom7 $gy7
foreach r $placed7 { set bottom7 [expr {min($bottom7, [lindex [diff_box [lindex $r 0]] 1])}] }
set y [expr {$bottom7 - 0.3}]
# VDD between the two VP tracks, so that both see the same neighbours
track C7.VNA VNA [at $track_pitch]
track C7.VPA VPA [at $track_pitch]
track C7.VDD VDD [at $track_pitch]
track C7.VPB VPB [at $track_pitch]
track C7.VNB VNB [at $track_pitch]
set band7 [at 1.0]
lappend bands p $band7 VSS

foreach r $placed7 {
    lassign $r d role ring
    switch -- $role {
        tail     { gate_to $d [track_y C6.VBN] C6.VBN
                   strip_to $d 0 [track_y C7.VP$ring] C7.VP$ring
                   strip_rail $d 1 $band7 }
        diode    { gate_to $d [track_y C6.DN$ring] C6.DN$ring
                   strip_to $d 0 [track_y C7.VN$ring] C7.VN$ring
                   strip_rail $d 1 $band7 }
        follower { gate_to $d [track_y C6.F$ring] C6.F$ring
                   strip_to $d 0 [track_y C7.VDD] C7.VDD
                   strip_to $d 1 [track_y C7.VP$ring] C7.VP$ring }
    }
}
foreach d $dummies7 { dummy_rail $d $band7 }
set core_bottom [expr {$band7 - 0.5}]

# ----------------------------------------------------------------------------
# Spines, rails and wells
# ----------------------------------------------------------------------------

select top cell
lassign [box values] bx1 by1 bx2 by2
set core_half [expr {max(-$bx1, $bx2) / 200.0 + 0.6}]

# Inner to outer; ring B's spines mirror ring A's
foreach ring {A B} m {-1 1} nets {{VSS VNA IA FA VDD VPA} {VSS VNB IB FB VDD VPB}} {
    set i 0
    foreach net $nets {
        dict lappend spine $net [expr {$m * ($core_half + 1.2 + $i * $spine_pitch)}]
        incr i
    }
}

foreach zone {C0 C1 C2 C7} { track_mirror $zone.VPA $zone.VPB }
foreach pair {C1.I C2.VN C6.DN C6.F C7.VN R.VN} { track_mirror ${pair}A ${pair}B }
draw_tracks

set rail_x [expr {$core_half + 1.2 + 4 * $spine_pitch}]
set vss_x  [expr {$core_half + 1.2}]
foreach {kind y net} $bands {
    band $kind $y [expr {-$core_half + 0.3}] [expr {$core_half - 0.3}]
    lappend rails $y $net
}
foreach {y net} $rails {
    set reach [expr {$net eq "VDD" ? $rail_x : $vss_x}]
    hwire metal1 $y -$reach $reach 0.4
    foreach x [dict get $spine $net] { via12 $x $y }
}

# Stage capacitor plates out to the VSS spines
foreach m {1 -1} {
    rect metal3 [expr {-$m * $vss_x}] [expr {$ring_y + $plate_y1}] [expr {$m * $plate_x1}] [expr {$ring_y + $plate_y2}]
}

# One well over the PMOS rows, the stacks' PMOS and the inner PMOS
rect nwell [expr {-$core_half}] $nwell_bottom $core_half [expr {[track_y C0.VPA] + 0.6}]
# ----------------------------------------------------------------------------
# Loop capacitors
# ----------------------------------------------------------------------------

set cell_dominant [mim_of dominant]
set cell_loop     [mim_of loop]
set outer_x [expr {$core_half + 1.2 + 5 * $spine_pitch}]
set spine_top 0.5
set spine_bottom $core_bottom

# Drawn for ring A at negative x; ring B is its mirror image (m = -1).
foreach ring {A B} m {1 -1} {
    set orient [expr {$m == 1 ? 0 : "h"}]
    set vp_x [expr {-$m * $outer_x}]
    set vdd_x [expr {-$m * ($outer_x - $spine_pitch)}]
    set fa_x [expr {-$m * ($outer_x - 2 * $spine_pitch)}]

    # dominant capacitor, FA on top, VDD below
    set g $geo($cell_dominant)
    lassign [dict get $g m3] x1 y1 x2 y2
    set ox [expr {-$outer_x - 0.9 - $x2}]
    set oy [expr {-1.5 - $y2}]
    place $cell_dominant [expr {$m * $ox}] $oy $orient
    set stubs {}; set m4_top -1e9
    foreach r [dict get $g m4] { set m4_top [expr {max($m4_top, [lindex $r 3])}] }
    foreach r [dict get $g m4] {
        lassign $r a b c d
        if {$d < $m4_top} { continue }
        set bar 0
        foreach v [dict get $g v3] { if {[lindex $v 0] < $c && [lindex $v 2] > $a} { set bar 1 } }
        if {!$bar} { lappend stubs [list $a $c] }
    }
    set strap_y [expr {$oy + $m4_top + 0.7}]
    set far $fa_x
    foreach s $stubs {
        lassign $s a c
        rect metal4 [expr {$m * ($ox + $a)}] [expr {$oy + $m4_top - 0.1}] [expr {$m * ($ox + $c)}] [expr {$strap_y + 0.3}]
        set far [expr {$m == 1 ? min($far, $ox + $a) : max($far, -($ox + $a))}]
    }
    hwire metal4 $strap_y $far $fa_x 0.6
    via3 $fa_x $strap_y

    # The units' bottom plates are joined into one sheet, reached from the
    # bar of the top right unit.
    rect metal3 [expr {$m * ($ox + $x1)}] [expr {$oy + $y1}] [expr {$m * ($ox + $x2)}] [expr {$oy + $y2}]
    set bar [lindex [lsort -real -index 3 [lsort -real -index 0 [dict get $g v3]]] end]
    set bar_x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2.0}]
    set bar_y [expr {$oy + ([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
    hwire metal4 $bar_y [expr {$m * ($ox + $bar_x)}] $vdd_x 1.0
    via3 $vdd_x $bar_y
    set spine_top [expr {max($spine_top, $strap_y + 0.5)}]
    set low [expr {$oy + $y1}]

    # loop capacitor, FA on top, VP below
    set g $geo($cell_loop)
    lassign [dict get $g m3] x1 y1 x2 y2
    set ox [expr {-$outer_x - 0.9 - $x2}]
    set oy [expr {$low - 2.5 - $y2}]
    place $cell_loop [expr {$m * $ox}] $oy $orient
    rect metal3 [expr {$m * ($ox + $x2 - 0.5)}] [expr {$oy - 1.0}] $vp_x [expr {$oy + 1.0}]
    lassign [lindex [dict get $g top] 0] a b c d
    set tx [expr {$m * ($ox + ($a + $c) / 2.0)}]
    set strap_y [expr {$oy + $y1 - 0.8}]
    vwire metal4 $tx [expr {$oy + ($b + $d) / 2.0}] $strap_y 0.6
    hwire metal4 $strap_y $tx $fa_x 0.6
    via3 $fa_x $strap_y
    set spine_bottom [expr {min($spine_bottom, $strap_y - 0.5)}]
}

foreach net [dict keys $spine] {
    set w [expr {$net eq "VDD" || $net eq "VSS" ? 0.8 : $spine_width}]
    foreach x [dict get $spine $net] { vwire metal3 $x $spine_bottom $spine_top $w }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc port_label {name layer x y index} {
    pad $layer $x $y 0.2
    label $name c $layer
    port make $index
}

set mid_y [expr {($spine_top + $spine_bottom) / 2.0}]
set index 1
foreach name {IA FA IB FB} {
    port_label $name metal3 [lindex [dict get $spine $name] 0] $mid_y $index
    incr index
}
port_label RUN metal1 -1.5 $buffer_mid $index; incr index
lassign [track_span C6.VBN] vbn_x
port_label VBN metal2 $vbn_x [track_y C6.VBN] $index; incr index
foreach ring {A B} m {1 -1} {
    for {set k 0} {$k < 5} {incr k} {
        port_label P$ring$k metal3 [expr {$m * $island($k)}] [expr {$ring_y + $island_y}] $index
        incr index
    }
}
port_label VDD metal3 [lindex [dict get $spine VDD] 0] $mid_y $index; incr index
port_label VSS metal3 [lindex [dict get $spine VSS] 0] $mid_y $index

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "noriq_vcopair: %.2f x %.2f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
save $top_cell
gds write $top_cell.gds
quit -noprompt
