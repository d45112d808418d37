# seccds_buf layout

load seccds_buf -silent
source [file join [file dirname [file normalize [info script]]] draw.tcl]
drc off
box values 0 0 0 0
puts "seccds_buf: building"

# routing pitches and gaps (um)
set track_pitch 0.7
set track_width 0.38
set stub_width 0.32
set trunk_pitch 0.6
set group_gap 0.6
set pair_gap 2.0
set column_gap 1.5
set guard_width 0.6

# kit devices by kind
array set device_name {
    n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
}

# Units, left to right: instance (or dummy), kind, w, l, drain, gate and source
# nets, the drain's side, and where the drain, gate and source stubs run. A source
# on ring is tied to the unit's own ring.
set row_mirror {
    {dummy n 6 4}
    {xmn_mirror1 n 6 4 fold_n1 mirror ring left up up -}
    {xmn_mirror2 n 6 4 fold_n2 mirror ring right up up -}
    {dummy n 6 4}
    {gap}
    {xmn_cpbias n 1 4 vbpc IB ring left up up -}
    {gap}
    {xmn_cnbias n 0.42 8 vbnc vbnc ring left up up -}
}
set row_tail {
    {dummy n 2 4}
    {xmn_tail_1 n 2 4 tail_n IB ring left up down -}
    {xmn_pbias n 2 4 pbias IB ring left up down -}
    {xmn_ref n 2 4 IB IB ring left down down -}
    {xmn_tail_2 n 2 4 tail_n IB ring right up down -}
    {dummy n 2 4}
    {xmn_casc1 n 2 1 mirror vbnc fold_n1 left down up down}
    {xmn_casc2 n 2 1 first vbnc fold_n2 right up up down}
    {dummy n 2 1}
}
set row_npair {
    {dummy nl 2.5 1}
    {xmn_inp_1 nl 2.5 1 fold_p2 INP tail_n left up down down}
    {xmn_inn_1 nl 2.5 1 fold_p1 INN tail_n left up down down}
    {xmn_inn_2 nl 2.5 1 fold_p1 INN tail_n right up down down}
    {xmn_inp_2 nl 2.5 1 fold_p2 INP tail_n right up down down}
    {dummy nl 2.5 1}
}
set row_ppair {
    {dummy pl 2.5 1}
    {xmp_inp_1 pl 2.5 1 fold_n2 INP tail_p left down down up}
    {xmp_inn_1 pl 2.5 1 fold_n1 INN tail_p left down down up}
    {xmp_inn_2 pl 2.5 1 fold_n1 INN tail_p right down down up}
    {xmp_inp_2 pl 2.5 1 fold_n2 INP tail_p right down down up}
    {dummy pl 2.5 1}
}
set row_fold {
    {dummy p 4 2}
    {xmp_fold1_1 p 4 2 fold_p1 pbias ring left down up -}
    {xmp_fold2_1 p 4 2 fold_p2 pbias ring left down up -}
    {xmp_tail_1 p 4 2 tail_p pbias ring left down up -}
    {xmp_fold2_2 p 4 2 fold_p2 pbias ring left down up -}
    {xmp_pbias p 4 2 pbias pbias ring left up up -}
    {xmp_fold1_2 p 4 2 fold_p1 pbias ring right down up -}
    {xmp_tail_2 p 4 2 tail_p pbias ring right down up -}
    {xmp_fold1_3 p 4 2 fold_p1 pbias ring right down up -}
    {xmp_fold2_3 p 4 2 fold_p2 pbias ring right down up -}
    {dummy p 4 2}
    {column}
    {dummy p 4 1}
    {xmp_casc1 p 4 1 mirror vbpc fold_p1 left down up down}
    {xmp_casc2 p 4 1 first vbpc fold_p2 right down up down}
    {dummy p 4 1}
    {gap}
    {xmp_cnbias p 2 2 vbnc pbias ring left down up -}
}
set row_load {
    {dummy p 4 2}
    {xmp_load_1 p 4 2 OUT pbias ring left down down -}
    {xmp_load_2 p 4 2 OUT pbias ring left down down -}
    {xmp_load_3 p 4 2 OUT pbias ring left down down -}
    {xmp_load_4 p 4 2 OUT pbias ring left down down -}
    {xmp_load_5 p 4 2 OUT pbias ring left down down -}
    {xmp_load_6 p 4 2 OUT pbias ring left down down -}
    {xmp_load_7 p 4 2 OUT pbias ring left down down -}
    {xmp_load_8 p 4 2 OUT pbias ring left down down -}
    {xmp_load_9 p 4 2 OUT pbias ring left down down -}
    {dummy p 4 2}
    {column}
    {xmp_cpbias p 0.42 8 vbpc vbpc ring left down down -}
}

# channel tracks, bottom to top
set channel_nets(1) {vbpc vbnc fold_n1 fold_n2 mirror IB}
set channel_nets(2) {vbnc pbias first tail_n INP INN fold_n1 fold_n2}
set channel_nets(3) {tail_p fold_p1 fold_p2 first mirror vbnc}
set channel_nets(4) {vbpc pbias OUT}

# nets that join channels on the left, outermost last
set trunk_nets {fold_n1 fold_n2 mirror vbnc vbpc pbias first}

# unit geometry of the kit's nf 1 generator with its ring (um)
proc unit_width {l} {
    return [expr {$l + 1.43}]
}

proc unit_height {kind w} {
    return [expr {[string match p* $kind] ? $w + 1.66 : $w + 1.57}]
}

proc gate_offset {kind w} {
    return [expr {[string match p* $kind] ? $w / 2.0 + 0.32 : $w / 2.0 + 0.275}]
}

# Note a metal2 shape for the spacing check
proc note_metal2 {net x1 y1 x2 y2} {
    lappend ::metal2_shapes [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Land a net on its track in a channel and note the landing
proc land {channel net x} {
    set y $::track_y($channel,$net)
    via2 $x $y
    note_metal2 $net [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    lappend ::track_span($channel,$net) $x
}

# Run a metal2 stub from a via1 at x y to the net's track
proc stub {channel net x y} {
    set target $::track_y($channel,$net)
    set half [expr {$::stub_width / 2.0}]
    via1 $x $y
    vwire metal2 $x [expr {min($y, $target) - 0.16}] [expr {max($y, $target) + 0.16}] $::stub_width
    note_metal2 $net [expr {$x - $half}] [expr {min($y, $target) - 0.16}] \
        [expr {$x + $half}] [expr {max($y, $target) + 0.16}]
    land $channel $net $x
}

# Place a row of units from x0, aligned on its ring line (bottom or top edge at
# edge_y), with stubs into the channels below and above. Return the row's right end.
proc place_row {row units x0 edge_y align below above} {
    global device_name
    set x $x0
    set index 0
    foreach unit $units {
        if {[lindex $unit 0] eq "column"} {
            set x $::column_x
            continue
        }
        if {[lindex $unit 0] eq "gap"} {
            # Join the wells across the gap of a pfet row.
            set kind [lindex $units 0 1]
            if {[string match p* $kind]} {
                set height [unit_height $kind [lindex $units 0 2]]
                set y1 [expr {$align eq "bottom" ? $edge_y : $edge_y - $height}]
                set y2 [expr {$align eq "bottom" ? $edge_y + $height : $edge_y}]
                rect nwell [expr {$x - 0.3}] [expr {$y1 - 0.265}] [expr {$x + $::group_gap + 0.3}] [expr {$y2 + 0.265}]
            }
            set x [expr {$x + $::group_gap}]
            continue
        }
        lassign $unit name kind w l drain gate source side drain_way gate_way source_way
        set width [unit_width $l]
        set height [unit_height $kind $w]
        set cx [expr {$x + $width / 2.0}]
        set cy [expr {$align eq "bottom" ? $edge_y + $height / 2.0 : $edge_y - $height / 2.0}]
        set ring_via [expr {$align eq "bottom" ? "viagb" : "viagt"}]
        set instance [expr {$name eq "dummy" ? "${row}_dummy_$index" : $name}]
        place $device_name($kind) $instance $cx $cy N w $w l $l nf 1 guard 1 $ring_via 90

        set sd [expr {$l / 2.0 + 0.145}]
        set ring [expr {$width / 2.0}]
        set gate_dy [gate_offset $kind $w]
        set ring_gate_y [expr {$align eq "bottom" ? $cy - $gate_dy : $cy + $gate_dy}]
        if {$name eq "dummy"} {
            # Short every terminal to the ring, so that LVS drops the dummy.
            tie_li $cx $cy left $sd $ring $w
            tie_li $cx $cy right $sd $ring $w
            rect metal1 [expr {$cx - 0.3}] $ring_gate_y [expr {$cx + 0.3}] $edge_y
        } else {
            set drain_x [expr {$side eq "left" ? $cx - $sd : $cx + $sd}]
            set source_x [expr {$side eq "left" ? $cx + $sd : $cx - $sd}]
            set source_side [expr {$side eq "left" ? "right" : "left"}]
            stub [expr {$drain_way eq "up" ? $above : $below}] $drain $drain_x $cy
            set gate_y [expr {$gate_way eq "up" ? $cy + $gate_dy : $cy - $gate_dy}]
            gate_via $cx $gate_y
            stub [expr {$gate_way eq "up" ? $above : $below}] $gate $cx $gate_y
            if {$source eq "ring"} {
                tie_li $cx $cy $source_side $sd $ring $w
            } else {
                stub [expr {$source_way eq "up" ? $above : $below}] $source $source_x $cy
            }
        }
        set x [expr {$x + $width}]
        incr index
    }
    return $x
}

proc row_height {units} {
    set height 0
    foreach unit $units {
        if {[lindex $unit 0] in {gap column}} continue
        lassign $unit name kind w l
        set height [expr {max($height, [unit_height $kind $w])}]
    }
    return $height
}

proc channel_height {channel} {
    return [expr {([llength $::channel_nets($channel)] + 1) * $::track_pitch}]
}

proc set_tracks {channel bottom} {
    set index 1
    foreach net $::channel_nets($channel) {
        set ::track_y($channel,$net) [expr {$bottom + $index * $::track_pitch}]
        incr index
    }
    return [expr {$bottom + [channel_height $channel]}]
}

# rows and channels, bottom to top
puts "seccds_buf: transistor rows"
set mirror_y 0.0
set channel_1 [expr {$mirror_y + [row_height $row_mirror]}]
set tail_y [set_tracks 1 $channel_1]
set channel_2 [expr {$tail_y + [row_height $row_tail]}]
set pair_y [set_tracks 2 $channel_2]
set channel_3 [expr {$pair_y + max([row_height $row_npair], [row_height $row_ppair])}]
set fold_bottom [set_tracks 3 $channel_3]
set fold_y [expr {$fold_bottom + [row_height $row_fold]}]
set channel_4 $fold_y
set load_bottom [set_tracks 4 $channel_4]
set load_y [expr {$load_bottom + [row_height $row_load]}]

set mirror_right [place_row mirror $row_mirror 0.0 $mirror_y bottom 0 1]
set tail_right [place_row tail $row_tail 0.0 $tail_y bottom 1 2]
set npair_right [place_row npair $row_npair 0.0 $pair_y bottom 2 3]
set ppair_left [expr {$npair_right + $pair_gap}]
set ppair_right [place_row ppair $row_ppair $ppair_left $pair_y bottom 2 3]

# The zero resistor stands between the rows and the output column, and the pfet
# rows go on past it, their wells clear of its ring.
set res_x [expr {max($mirror_right, $tail_right, $ppair_right) + $column_gap}]
set column_x [expr {$res_x + 1.9}]
set fold_right [place_row fold $row_fold 0.0 $fold_y top 3 4]
set load_right [place_row load $row_load 0.0 $load_y top 4 5]

# Take the pfet pair's ring, which carries its well on tail_p, up to the tail_p track.
foreach x [list [expr {$ppair_left + [unit_width 1]}] [expr {$ppair_right - [unit_width 1]}]] {
    stub 3 tail_p $x $pair_y
}

# supply lines
puts "seccds_buf: supplies"
set trunk_left [expr {-1.0 - ([llength $trunk_nets] - 1) * $trunk_pitch}]
set spine_x [expr {$trunk_left - 1.2}]
set cell_left [expr {$spine_x - 0.25}]

ring_line $spine_x $mirror_right $mirror_y
ring_line $spine_x $tail_right $tail_y
ring_line $spine_x $npair_right $pair_y
ring_line $ppair_left $ppair_right $pair_y
ring_line $spine_x $fold_right $fold_y
ring_line $spine_x $load_right $load_y
vwire metal1 $spine_x [expr {$mirror_y - 0.115}] [expr {$pair_y + 0.115}] 0.5
vwire metal1 $spine_x [expr {$fold_y - 0.115}] [expr {$load_y + 0.115}] 0.5

# output column: zero resistor, Miller capacitor beside the lower rows, driver above it
puts "seccds_buf: output stage"
set res_y [expr {$mirror_y + 22.645}]
place sky130_fd_pr__res_high_po_0p35 xrz $res_x $res_y N l 40 guard 1 viagb 100 viagl 30
set res_top_y [expr {$res_y + 21.5}]
set res_bottom_y [expr {$res_y - 21.5}]
set res_ring_x [expr {$res_x - 0.74}]

set cap_left [expr {$res_x + 0.825 + 1.0}]
generate sky130_fd_pr__cap_mim_m3_1 xcc w 22 l 22
lassign [cell_box xcc] bx1 by1 bx2 by2
shift xcc [expr {$cap_left - $bx1}] [expr {$mirror_y - $by1}]
lassign [cell_box xcc] cap_x1 cap_y1 cap_x2 cap_y2

set out_l 0.5
set out_w 10
set out_x [expr {$fold_right + $column_gap + [unit_width $out_l] / 2.0}]
set out_y [expr {$cap_y2 + $column_gap + [unit_height n $out_w] / 2.0}]
place sky130_fd_pr__nfet_01v8 xmn_out $out_x $out_y N w $out_w l $out_l nf 1 guard 1 viagb 90
set out_sd [expr {$out_l / 2.0 + 0.145}]
set out_ring [expr {[unit_width $out_l] / 2.0}]
set out_bottom [expr {$out_y - [unit_height n $out_w] / 2.0}]
tie_li $out_x $out_y right $out_sd $out_ring $out_w

# Take the driver's drain up to the OUT track and down into the capacitor's metal3 plate.
set drain_x [expr {$out_x - $out_sd}]
set strip_top [expr {$out_y + $out_w / 2.0 - 0.2}]
set strip_bottom [expr {$out_y - $out_w / 2.0 + 0.2}]
stub 4 OUT $drain_x $strip_top
via1 $drain_x $strip_bottom
set plate_y [expr {$cap_y2 + 0.8}]
vwire metal2 $drain_x [expr {$plate_y - 0.19}] [expr {$strip_bottom + 0.16}] $stub_width
via2 $drain_x $plate_y
vwire metal3 $drain_x [expr {$cap_y2 - 1.0}] [expr {$plate_y + 0.19}] 0.6
note_metal2 OUT [expr {$drain_x - 0.19}] [expr {$plate_y - 0.19}] [expr {$drain_x + 0.16}] [expr {$strip_bottom + 0.16}]

# Take the driver's gate and the resistor's top end to the first track.
set gate_y [expr {$out_y + [gate_offset n $out_w]}]
set first_x [expr {$out_x + $out_ring + 0.7}]
rect metal1 [expr {$out_x - 0.2}] [expr {$gate_y - 0.115}] [expr {$first_x + 0.16}] [expr {$gate_y + 0.115}]
via1 $first_x $gate_y
lappend track_span(3,first) $first_x
via2 $first_x $track_y(3,first)
vwire metal2 $first_x [expr {$track_y(3,first) - 0.19}] [expr {$gate_y + 0.16}] $stub_width
note_metal2 first [expr {$first_x - 0.19}] [expr {$track_y(3,first) - 0.19}] [expr {$first_x + 0.19}] [expr {$gate_y + 0.16}]
stub 3 first $res_x $res_top_y

# Climb from the resistor's bottom end to metal4 and run into the capacitor's top plate.
set comp_y [expr {$res_bottom_y - 0.8}]
via1 $res_x $res_bottom_y
vwire metal2 $res_x [expr {$comp_y - 0.19}] [expr {$res_bottom_y + 0.16}] $stub_width
via2 $res_x $comp_y
via3 $res_x $comp_y
vwire metal3 $res_x [expr {$comp_y - 0.35}] [expr {$comp_y + 0.35}] 0.4
hwire metal4 $comp_y $res_x [expr {$cap_x1 + 3.0}] 0.6

# Carry VSS from the mirror row to the resistor's ring, and from there under the
# capacitor to the driver's ring.
ring_line $mirror_right [expr {$out_x + 0.5}] $mirror_y
vwire metal1 $out_x [expr {$mirror_y - 0.115}] [expr {$out_bottom + 0.115}] 0.6

# guard bar between the pfet pair and the output column, on the resistor's ring
set guard_x [expr {$ppair_right + 1.2}]
set guard_bottom [expr {$pair_y - 0.3}]
set guard_top [expr {$pair_y + [unit_height pl 2.5] + 0.3}]
set guard_middle [expr {($guard_bottom + $guard_top) / 2.0}]
rect psubdiff [expr {$guard_x - $guard_width / 2.0}] $guard_bottom [expr {$guard_x + $guard_width / 2.0}] $guard_top
rect psc [expr {$guard_x - 0.085}] [expr {$guard_bottom + 0.2}] [expr {$guard_x + 0.085}] [expr {$guard_top - 0.2}]
rect li [expr {$guard_x - 0.17}] [expr {$guard_bottom + 0.1}] [expr {$guard_x + 0.17}] [expr {$guard_top - 0.1}]
rect viali [expr {$guard_x - 0.085}] [expr {$guard_bottom + 0.2}] [expr {$guard_x + 0.085}] [expr {$guard_top - 0.2}]
vwire metal1 $guard_x [expr {$guard_bottom + 0.1}] [expr {$guard_top - 0.1}] 0.3
hwire metal1 $guard_middle $guard_x $res_ring_x 0.3

# trunks on the left
puts "seccds_buf: trunks"
set index 0
foreach net $trunk_nets {
    set x [expr {-1.0 - $index * $trunk_pitch}]
    set ys {}
    foreach channel {1 2 3 4} {
        if {[lsearch $channel_nets($channel) $net] >= 0} {
            land $channel $net $x
            lappend ys $track_y($channel,$net)
        }
    }
    set ys [lsort -real $ys]
    vwire metal2 $x [expr {[lindex $ys 0] - 0.19}] [expr {[lindex $ys end] + 0.19}] $stub_width
    note_metal2 $net [expr {$x - 0.19}] [expr {[lindex $ys 0] - 0.19}] [expr {$x + 0.19}] [expr {[lindex $ys end] + 0.19}]
    incr index
}

# Run the input and bias tracks out to the left edge.
set port_x [expr {$cell_left + 0.25}]
foreach {channel net} {1 IB 2 INP 2 INN} {
    lappend track_span($channel,$net) $port_x
}

# channel tracks, each from its first to its last landing
puts "seccds_buf: tracks"
set half_track [expr {$track_width / 2.0}]
foreach channel {1 2 3 4} {
    foreach net $channel_nets($channel) {
        if {![info exists track_span($channel,$net)]} {
            puts "seccds_buf: error: $net has no landing in channel $channel"
            continue
        }
        set xs [lsort -real $track_span($channel,$net)]
        hwire metal3 $track_y($channel,$net) [expr {[lindex $xs 0] - $half_track}] \
            [expr {[lindex $xs end] + $half_track}] $track_width
    }
}

# Check the metal2 of different nets for spacing.
set clashes 0
set count [llength $metal2_shapes]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal2_shapes $i] net_a ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal2_shapes $j] net_b bx1 by1 bx2 by2
        if {$net_a eq $net_b} continue
        if {$bx1 < $ax2 + 0.14 && $ax1 < $bx2 + 0.14 && $by1 < $ay2 + 0.14 && $ay1 < $by2 + 0.14} {
            puts [format "seccds_buf: metal2 clash %s (%.2f %.2f %.2f %.2f) with %s (%.2f %.2f %.2f %.2f)" \
                $net_a $ax1 $ay1 $ax2 $ay2 $net_b $bx1 $by1 $bx2 $by2]
            incr clashes
        }
    }
}
puts "seccds_buf: $clashes metal2 clashes"

# ports
set half [expr {$track_width / 2.0}]
port_label VDD metal1 [expr {$spine_x - 0.25}] [expr {$load_y - 0.115}] [expr {$spine_x + 0.25}] [expr {$load_y + 0.115}]
port_label VSS metal1 [expr {$spine_x - 0.25}] [expr {$mirror_y - 0.115}] [expr {$spine_x + 0.25}] [expr {$mirror_y + 0.115}]
port_label INP metal3 $port_x [expr {$track_y(2,INP) - $half}] [expr {$port_x + 0.4}] [expr {$track_y(2,INP) + $half}]
port_label INN metal3 $port_x [expr {$track_y(2,INN) - $half}] [expr {$port_x + 0.4}] [expr {$track_y(2,INN) + $half}]
port_label OUT metal3 [expr {$drain_x - 0.3}] [expr {$cap_y2 - 0.5}] [expr {$drain_x + 0.3}] $cap_y2
port_label IB metal3 $port_x [expr {$track_y(1,IB) - $half}] [expr {$port_x + 0.4}] [expr {$track_y(1,IB) + $half}]

finish seccds_buf
