# seccds_ota layout

# device sizes (um), as in the schematic
set nfet_w 2
set nfet_l 4
set pfet_w 8
set pfet_l 4
set filter_l 100
set zero_l 30
set miller_side 59.2
set cfilter_side 44.7
set band_side 44.7

# routing pitches and gaps (um)
set track_pitch 1.0
set track_width 0.5
set stub_width 0.32
set row_gap 2.0
set zero_gap 0.5
set cap_gap 2.0

# unit orders, left to right
set nrow {dummy xsink_1 xsink_2 xsink_3 xtail_1 xbias xsink_4 xtail_2 xsink_5 xsink_6 xsink_7 dummy}
set prow {dummy xdrive_1 xdrive_2 xdrive_3 xload_1 xdrive_4 xload_2 xdrive_5 xdrive_6 xdrive_7 dummy}
set pair {dummy xinp_1 xinn_1 xinn_2 xinp_2 dummy}
set pair_mirrored {xinn_2 xinp_2}

# resistor segments, bottom to top
set resistors {dummy xfilter_5 xfilter_4 xfilter_3 xfilter_2 xfilter_1 xzero dummy}

# drain and gate nets of each unit kind
array set unit_nets {
    xsink {OUT NBIAS} xtail {tail NBIAS} xbias {IB IB}
    xdrive {OUT out1} xload_1 {mirror mirror} xload_2 {out1 mirror}
    xinp {out1 INP} xinn {mirror INN}
}

# channel tracks, bottom to top
set channel_a {OUT IB NBIAS tail INP INN}
set channel_b {out1 mirror OUT}

puts "seccds_ota: building"
drc off
load seccds_ota -silent
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Run a metal2 stub from a via1 at (x, y) to its track, where a via2 lands.
proc stub {channel net x y} {
    global track_y track_span stub_width
    set target $track_y($channel,$net)
    set half [expr {$stub_width / 2.0}]
    if {$target > $y} {
        rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$target + 0.19}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$target - 0.19}] [expr {$x + $half}] [expr {$y + $half}]
    }
    via1 $x $y
    via2 $x $target
    lappend track_span($channel,$net) $x
}

# Land a metal2 riser from outside the rows on a track.
proc trunk_landing {channel net x} {
    global track_y track_span
    via2 $x $track_y($channel,$net)
    lappend track_span($channel,$net) $x
}

proc unit_kind {name} {
    if {[string match xload_* $name]} {return $name}
    regsub {_[0-9]+$} $name {} kind
    return $kind
}

proc unit_x {origin pitch index} {
    return [expr {$origin + $pitch / 2.0 + $index * $pitch}]
}

# Tie a dummy's gate contact row to the ring row that carries metal1.
proc tie_gate {cx gate_y ring_y} {
    rect metal1 [expr {$cx - 0.3}] [expr {min($gate_y, $ring_y)}] [expr {$cx + 0.3}] [expr {max($gate_y, $ring_y)}]
}

# resistor array
puts "seccds_ota: resistor array"
set array_x 0.0
set array_y 0.0
set segment 0
set zero_offset 0.0
foreach name $resistors {
    set length [expr {$name eq "xzero" ? $zero_l : $filter_l}]
    set extra [expr {$segment == [llength $resistors] - 1 ? {viagl 100} : {}}]
    set instance [expr {$name eq "dummy" ? "rdummy_$segment" : $name}]
    lassign [place sky130_fd_pr__res_high_po_0p35 $instance 0 0 R90 l $length guard 1 {*}$extra] \
        x1 y1 x2 y2
    set pitch [expr {$y2 - $y1}]
    set half_length $x2

    # Give the shorter zero segment rings of its own, because contacts of
    # different lengths may not overlap between subcells.
    if {$name eq "xzero"} {set zero_offset [expr {$zero_offset + $zero_gap}]}
    set cy [expr {$array_y + $pitch / 2.0 + $segment * $pitch + $zero_offset}]
    if {$name eq "xzero"} {set zero_offset [expr {$zero_offset + $zero_gap}]}

    # Move the segment from the origin to the array's left edge.
    shift $instance [expr {$array_x + $half_length}] $cy

    # terminal metal spans 0.595 to 2.7 um inside the ring at each end
    set right_end [expr {$array_x + 2.0 * $half_length}]
    set segment_y($segment) $cy
    set segment_name($segment) $name
    set left_term($segment) [list [expr {$array_x + 0.595}] [expr {$array_x + 2.7}]]
    set right_term($segment) [list [expr {$right_end - 2.7}] [expr {$right_end - 0.595}]]
    set ring_right($segment) $right_end
    incr segment
}
set array_top [expr {$array_y + $segment * $pitch + $zero_offset}]

proc segment_index {name} {
    global segment_name
    foreach index [array names segment_name] {
        if {$segment_name($index) eq $name} {return $index}
    }
}

# Tie the dummy segments' ends to their rings on li, so that LVS drops them.
foreach index [array names segment_name] {
    if {$segment_name($index) ne "dummy"} continue
    set y $segment_y($index)
    rect li [expr {$array_x - 0.07}] [expr {$y - 0.1}] [expr {[lindex $left_term($index) 0] + 0.3}] [expr {$y + 0.1}]
    rect li [expr {[lindex $right_term($index) 1] - 0.3}] [expr {$y - 0.1}] [expr {$ring_right($index) + 0.07}] [expr {$y + 0.1}]
}

# Chain the filter segments end to end, alternating sides.
proc join_ends {side name_a name_b} {
    global segment_y left_term right_term
    set a [segment_index $name_a]
    set b [segment_index $name_b]
    lassign [expr {$side eq "left" ? $left_term($a) : $right_term($a)}] x1 x2
    set y1 [expr {min($segment_y($a), $segment_y($b)) - 0.125}]
    set y2 [expr {max($segment_y($a), $segment_y($b)) + 0.125}]
    rect metal1 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
}
join_ends right xfilter_1 xfilter_2
join_ends left xfilter_2 xfilter_3
join_ends right xfilter_3 xfilter_4
join_ends left xfilter_4 xfilter_5

# transistor rows
puts "seccds_ota: transistor rows"
set stack_x 8.0

# Measure one unit of each row, then remove it.
lassign [place sky130_fd_pr__nfet_01v8 nfet_probe 0 0 N w $nfet_w l $nfet_l nf 1 guard 1] nx1 ny1 nx2 ny2
lassign [place sky130_fd_pr__pfet_01v8_lvt pfet_probe 0 0 N w $pfet_w l $pfet_l nf 1 guard 1] px1 py1 px2 py2
foreach probe {nfet_probe pfet_probe} {
    select cell $probe
    delete
}
set n_pitch [expr {$nx2 - $nx1}]
set p_pitch [expr {$px2 - $px1}]

# Stop on unequal lengths: the pair's half-pitch offset keeps its stubs clear
# of the other rows' stubs only while every row has the same pitch.
if {abs($n_pitch - $p_pitch) > 0.001} {
    puts "seccds_ota: error: nfet and pfet units differ in pitch ($n_pitch, $p_pitch um)"
    quit -noprompt
}

# Set the contact offsets from the centre: drain and source columns, gate rows.
set n_sd [expr {$nfet_l / 2.0 + 0.145}]
set p_sd [expr {$pfet_l / 2.0 + 0.145}]
set n_gate_y [expr {$nfet_w / 2.0 + 0.275}]
set p_gate_y [expr {$pfet_w / 2.0 + 0.275}]

# Stack the rows and channels from the array upwards.
set n_y [expr {$array_top + $row_gap + $ny2}]
set ring_a [expr {$n_y + $ny2}]
set index 1
foreach net $channel_a {
    set track_y(a,$net) [expr {$ring_a + $index * $track_pitch}]
    incr index
}
set pair_y [expr {$ring_a + $index * $track_pitch + $ny2}]
set ring_b [expr {$pair_y + $ny2}]
set index 1
foreach net $channel_b {
    set track_y(b,$net) [expr {$ring_b + $index * $track_pitch}]
    incr index
}
set p_y [expr {$ring_b + $index * $track_pitch + $py2}]

# current-source row, sources and bodies on VSS, stubs up into channel a
set index 0
foreach name $nrow {
    set cx [unit_x $stack_x $n_pitch $index]
    set instance [expr {$name eq "dummy" ? "ndummy_$index" : $name}]
    place sky130_fd_pr__nfet_01v8 $instance $cx $n_y N w $nfet_w l $nfet_l nf 1 guard 1 viagb 90
    tie_li $cx $n_y right $n_sd $nx2
    if {$name eq "dummy"} {
        tie_li $cx $n_y left $n_sd $nx2
        tie_gate $cx [expr {$n_y - $n_gate_y}] [expr {$n_y - $ny2}]
    } else {
        lassign $unit_nets([unit_kind $name]) drain gate
        stub a $drain [expr {$cx - $n_sd}] $n_y
        gate_via $cx [expr {$n_y + $n_gate_y}]
        stub a $gate $cx [expr {$n_y + $n_gate_y}]
    }
    incr index
}
set n_left [unit_x $stack_x $n_pitch 0]
set n_right [unit_x $stack_x $n_pitch [expr {[llength $nrow] - 1}]]

# input pair, half a pitch off the other rows so that no stubs meet, its right half mirrored
set pair_x [expr {$stack_x + (([llength $prow] - [llength $pair]) / 2.0) * $p_pitch}]
set index 0
foreach name $pair {
    set cx [unit_x $pair_x $n_pitch $index]
    set instance [expr {$name eq "dummy" ? "idummy_$index" : $name}]
    set mirrored [expr {[lsearch $pair_mirrored $name] >= 0}]
    place sky130_fd_pr__nfet_01v8 $instance $cx $pair_y [expr {$mirrored ? "FN" : "N"}] \
        w $nfet_w l $nfet_l nf 1 guard 1 viagb 90
    if {$name eq "dummy"} {
        tie_li $cx $pair_y left $n_sd $nx2
        tie_li $cx $pair_y right $n_sd $nx2
        tie_gate $cx [expr {$pair_y - $n_gate_y}] [expr {$pair_y - $ny2}]
    } else {
        set side [expr {$mirrored ? 1 : -1}]
        lassign $unit_nets([unit_kind $name]) drain gate
        stub b $drain [expr {$cx + $side * $n_sd}] $pair_y
        stub a tail [expr {$cx - $side * $n_sd}] $pair_y
        gate_via $cx [expr {$pair_y - $n_gate_y}]
        stub a $gate $cx [expr {$pair_y - $n_gate_y}]
    }
    incr index
}
set pair_left [unit_x $pair_x $n_pitch 0]
set pair_right [unit_x $pair_x $n_pitch [expr {[llength $pair] - 1}]]

# load and driver row, sources and wells on VDD, stubs down into channel b
set index 0
foreach name $prow {
    set cx [unit_x $stack_x $p_pitch $index]
    set instance [expr {$name eq "dummy" ? "pdummy_$index" : $name}]
    place sky130_fd_pr__pfet_01v8_lvt $instance $cx $p_y N w $pfet_w l $pfet_l nf 1 guard 1 viagt 90
    tie_li $cx $p_y right $p_sd $px2
    if {$name eq "dummy"} {
        tie_li $cx $p_y left $p_sd $px2
        tie_gate $cx [expr {$p_y + $p_gate_y}] [expr {$p_y + $py2}]
    } else {
        lassign $unit_nets([unit_kind $name]) drain gate
        stub b $drain [expr {$cx - $p_sd}] $p_y
        gate_via $cx [expr {$p_y - $p_gate_y}]
        stub b $gate $cx [expr {$p_y - $p_gate_y}]
    }
    incr index
}
set p_left [unit_x $stack_x $p_pitch 0]
set p_right [unit_x $stack_x $p_pitch [expr {[llength $prow] - 1}]]
set p_top [expr {$p_y + $py2}]

# capacitors, bottom plates on metal3
puts "seccds_ota: capacitors"
set cap_y [expr {$p_top + $cap_gap}]

# Place a capacitor with its fixed box's lower left corner at left bottom.
# Return the box's right and top edges, and the right edge of its metal3 plate,
# which is the right edge of the cell.
proc place_capacitor {name side left bottom} {
    lassign [place sky130_fd_pr__cap_mim_m3_1 $name 0 0 N w $side l $side wmax $side lmax $side] \
        x1 y1 x2 y2
    shift $name [expr {$left - $x1}] [expr {$bottom - $y1}]
    set metal3_right [lindex [cell_box $name] 2]
    return [list [expr {$left + $x2 - $x1}] [expr {$bottom + $y2 - $y1}] $metal3_right]
}

# Place the Miller capacitor over the rows.
set miller_left $stack_x
lassign [place_capacitor xmiller $miller_side $miller_left $cap_y] miller_box_right miller_top miller_right

# supply lines
puts "seccds_ota: supplies"
set spine_x [expr {$stack_x - 1.0}]
set n_ring [expr {$nx2 - 0.085}]
set p_ring [expr {$px2 - 0.085}]
set vss_y [expr {$n_y - $ny2}]
set pair_ring_y [expr {$pair_y - $ny2}]

# Join each row's ring metal into one line. The ring vias cover 90% of a side,
# which keeps the mcon rows of neighbouring units 0.19 um apart.
ring_line [expr {$n_left - $n_ring}] [expr {$n_right + $n_ring}] $vss_y
ring_line [expr {$pair_left - $n_ring}] [expr {$pair_right + $n_ring}] $pair_ring_y
ring_line [expr {$p_left - $p_ring}] [expr {$p_right + $p_ring}] $p_top

# Join VSS on metal1: the array's top ring, the current-source row and the pair's ring.
rect metal1 [expr {$spine_x - 0.25}] [expr {$array_top - 0.115}] [expr {$spine_x + 0.25}] [expr {$pair_ring_y + 0.115}]
rect metal1 [expr {$spine_x - 0.25}] [expr {$vss_y - 0.115}] [expr {$n_left - $n_ring + 0.1}] [expr {$vss_y + 0.115}]
rect metal1 [expr {$spine_x - 0.25}] [expr {$pair_ring_y - 0.115}] [expr {$pair_left - $n_ring + 0.1}] [expr {$pair_ring_y + 0.115}]

# trunks outside the rows
puts "seccds_ota: trunks"
set n_end [expr {$n_right + $n_pitch / 2.0}]
set out_x [expr {$n_end + 3.0}]
set out1_x [expr {$out_x + 4.0}]
set nbias_riser_x [expr {$out1_x + 2.0}]
set nbias_x [expr {[lindex $right_term(0) 0] + 1.3}]
set ib_x [expr {$array_x + 1.0}]
set zero_x [expr {$array_x + 2.3}]
set half [expr {$stub_width / 2.0}]

# Stack the filter and band-limiting capacitors right of the trunks, from just
# above the resistor array, so that the block ends near the Miller capacitor's
# top. The filter capacitor's box clears the NBIAS climb by 2.8 um, because its
# MIM layer must clear unrelated metal3 by 1.34 um.
set cfilter_left [expr {$nbias_riser_x + 3.0}]
set cfilter_y [expr {$array_top + 0.5}]
lassign [place_capacitor xcfilter $cfilter_side $cfilter_left $cfilter_y] \
    cfilter_box_right cfilter_top cfilter_metal3_right
set band_left $cfilter_left
set band_y [expr {$cfilter_top + $cap_gap}]
lassign [place_capacitor xband $band_side $band_left $band_y] band_box_right band_top band_metal3_right

# Join OUT between the channels, and strap it up over the load row to the Miller bottom plate.
rect metal2 [expr {$out_x - $half}] $track_y(a,OUT) [expr {$out_x + $half}] $track_y(b,OUT)
trunk_landing a OUT $out_x
trunk_landing b OUT $out_x
set strap_x [expr {($miller_left + $miller_right) / 2.0}]
rect metal3 [expr {$strap_x - 0.5}] $track_y(b,OUT) [expr {$strap_x + 0.5}] [expr {$cap_y + 1.0}]
lappend track_span(b,OUT) $strap_x

# Bring out1 from the zero segment's right end.
set zero_index [segment_index xzero]
set y $segment_y($zero_index)
set x [expr {[lindex $right_term($zero_index) 0] + 1.3}]
via1 $x $y
rect metal2 $x [expr {$y - $half}] [expr {$out1_x + $half}] [expr {$y + $half}]
rect metal2 [expr {$out1_x - $half}] [expr {$y - $half}] [expr {$out1_x + $half}] $track_y(b,out1)
trunk_landing b out1 $out1_x

# Climb from the zero segment's left end to metal4 and run into the Miller top plate.
via1 $zero_x $y
rect metal2 [expr {$zero_x - $half}] $y [expr {$zero_x + $half}] [expr {$y + 0.75}]
via2 $zero_x [expr {$y + 0.75}]
rect metal3 [expr {$zero_x - 0.2}] [expr {$y + 0.75}] [expr {$zero_x + 0.2}] [expr {$y + 1.45}]
via3 $zero_x [expr {$y + 1.45}]
set zero_y [expr {($cap_y + $miller_top) / 2.0}]
rect metal4 [expr {$zero_x - 0.25}] [expr {$y + 1.45}] [expr {$zero_x + 0.25}] [expr {$zero_y + 0.5}]
rect metal4 [expr {$zero_x - 0.25}] [expr {$zero_y - 0.5}] [expr {$miller_left + 3.0}] [expr {$zero_y + 0.5}]

# Bring IB from the first filter segment's left end.
set y $segment_y([segment_index xfilter_1])
via1 $ib_x $y
rect metal2 [expr {$ib_x - $half}] $y [expr {$ib_x + $half}] $track_y(a,IB)
trunk_landing a IB $ib_x

# Run NBIAS from the last filter segment's right end, back along the gap over
# the resistor array to its riser, and up to channel a. Climb there to metal4
# and run into the filter capacitor's top plate from the left.
set y $segment_y([segment_index xfilter_5])
set nbias_gap_y [expr {$array_top + 1.0}]
via1 $nbias_x $y
rect metal2 [expr {$nbias_x - $half}] $y [expr {$nbias_x + $half}] [expr {$nbias_gap_y + $half}]
rect metal2 [expr {$nbias_riser_x - $half}] [expr {$nbias_gap_y - $half}] \
    [expr {$nbias_x + $half}] [expr {$nbias_gap_y + $half}]
set nbias_top [expr {[lindex [lsort -real [lmap net $channel_a {set track_y(a,$net)}]] end] + 1.0}]
rect metal2 [expr {$nbias_riser_x - $half}] [expr {$nbias_gap_y - $half}] \
    [expr {$nbias_riser_x + $half}] $nbias_top
trunk_landing a NBIAS $nbias_riser_x
via2 $nbias_riser_x $nbias_top
rect metal3 [expr {$nbias_riser_x - 0.2}] $nbias_top [expr {$nbias_riser_x + 0.2}] [expr {$nbias_top + 0.7}]
via3 $nbias_riser_x [expr {$nbias_top + 0.7}]
rect metal4 [expr {$nbias_riser_x - 0.2}] [expr {$nbias_top + 0.45}] \
    [expr {$cfilter_left + 3.0}] [expr {$nbias_top + 0.95}]

# Tie both bottom plates to the current-source row's VSS line through a riser
# right of the capacitors, which enters each plate at its right edge.
set vss_x [expr {$cfilter_metal3_right + 1.0}]
rect metal1 [expr {$n_right + $n_ring - 0.1}] [expr {$vss_y - 0.15}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.15}]
via1 $vss_x $vss_y
set band_vss_y [expr {$band_y + 3.0}]
rect metal2 [expr {$vss_x - $half}] $vss_y [expr {$vss_x + $half}] $band_vss_y
foreach {plate_right y} [list $cfilter_metal3_right [expr {$cfilter_y + 3.0}] $band_metal3_right $band_vss_y] {
    via2 $vss_x $y
    rect metal3 [expr {$plate_right - 0.5}] [expr {$y - 0.5}] [expr {$vss_x + 0.19}] [expr {$y + 0.5}]
}

# Climb from the OUT trunk to metal4 and run into the band-limiting capacitor's
# top plate from the left.
set out_top [expr {$band_y + 3.0}]
rect metal2 [expr {$out_x - $half}] $track_y(b,OUT) [expr {$out_x + $half}] $out_top
via2 $out_x $out_top
rect metal3 [expr {$out_x - 0.2}] $out_top [expr {$out_x + 0.2}] [expr {$out_top + 0.7}]
via3 $out_x [expr {$out_top + 0.7}]
rect metal4 [expr {$out_x - 0.2}] [expr {$out_top + 0.45}] [expr {$band_left + 3.0}] [expr {$out_top + 0.95}]

# channel tracks, each from its first to its last landing
puts "seccds_ota: tracks"
set half_track [expr {$track_width / 2.0}]
foreach {channel nets} [list a $channel_a b $channel_b] {
    foreach net $nets {
        set xs [lsort -real $track_span($channel,$net)]
        rect metal3 [expr {[lindex $xs 0] - $half_track}] [expr {$track_y($channel,$net) - $half_track}] \
            [expr {[lindex $xs end] + $half_track}] [expr {$track_y($channel,$net) + $half_track}]
    }
}

# ports, in the schematic's order
port_label VDD metal1 [expr {$stack_x + 1.0}] [expr {$p_top - 0.115}] [expr {$stack_x + 2.0}] [expr {$p_top + 0.115}]
port_label VSS metal1 [expr {$spine_x - 0.25}] [expr {$vss_y - 0.115}] [expr {$spine_x + 0.25}] [expr {$vss_y + 0.115}]
foreach net {INP INN} {
    set x [lindex [lsort -real $track_span(a,$net)] 0]
    port_label $net metal3 $x [expr {$track_y(a,$net) - $half_track}] [expr {$x + 0.5}] [expr {$track_y(a,$net) + $half_track}]
}
port_label OUT metal3 [expr {$strap_x - 0.5}] [expr {$cap_y - 1.0}] [expr {$strap_x + 0.5}] $cap_y
port_label IB metal3 $ib_x [expr {$track_y(a,IB) - $half_track}] [expr {$ib_x + 0.5}] [expr {$track_y(a,IB) + $half_track}]

finish seccds_ota
