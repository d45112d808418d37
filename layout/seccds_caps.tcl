# seccds_caps layout

load seccds_caps -silent
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# unit and pitches (um)
set unit_side 13.54
set pitch_x 17.7
set pitch_y 16.8

# Geometry of the generator's unit about its centre, with its metal3 contact
# strip on the right. Magic refuses a via4 over the unit's own via3 contacts, so
# the capm contacts cover 70% of the plate's width, and the via4 landings lie
# beside them on metal4 painted over the rest of the plate, or beside the strip.
set contact_cover 70
set plate_half 6.575
set plate_via_x 5.6
set strip_inner 7.93
set strip_outer 8.41
set strip_half 6.91
set plate3_half 6.97
set pad_outer 9.69
set pad_centre 9.1

# metal4 and metal5 routing (um)
set track_width 1.6
set track_offset 2.4
set bus_width 1.6
set side_gap 10.0
set side_pitch 2.4
set tie_half 0.5
set shield4_width 0.5
set shield3_width 0.4
set edge_bus_gap 1.0
set edge_bus_width 0.5
set south_bus_gap 8.5

# Units from south to north, west to east: a C1a, b C1b, c C2, s C3, z C3z.
# Row 0 faces the OTA. C1a and C1b take rows A B B A about their block's centre,
# and C2, C3 and C3z lie symmetric about the vertical centre line.
set rows {
    {z z z s s z z z}
    {z z c c c c z z}
    {c c c c c c c c}
    {a a a a a a a a}
    {b b b b b b b b}
    {b b b b b b b b}
    {a a a a a a a a}
}

# Units that turn their metal3 plate to the net of the others' capm plate, as
# row,column, in pairs that are point-symmetric about the C1 block's centre
set turned {3,3 6,4 3,4 6,3 3,2 6,5 3,5 6,2 3,1 6,6 3,6 6,1 3,0 6,7}

# capm net, metal3 net and instance prefix of each capacitor
array set unit_nets {
    a {REF_A PIN_A xc1a}
    b {REF_B PIN_B xc1b}
    c {C2_A C2_B xc2}
    s {S N3 xc3}
    z {C3Z_S C3Z_N xc3z}
}

# Every unit lies under two metal5 lines across its row, one of its capm net and
# one of its metal3 net, so that each carries the same coupling between its
# plates. Rows 2 to 6 run them out past the dummy column to a side bus: L1 and R1
# beside the dummy columns, L2 and R2 outside them.
set first_track_row 2
array set track_bus {
    REF_A L2 PIN_A L1
    REF_B R2 PIN_B R1
    C2_A L2 C2_B R2
}

set columns [llength [lindex $rows 0]]
set row_count [llength $rows]
set centre_column [expr {($columns - 1) / 2.0}]

proc column_x {column} {
    expr {($column - $::centre_column) * $::pitch_x}
}

proc row_y {row} {
    expr {($row - 3) * $::pitch_y}
}

# Mirror the west half, so that every metal3 strip faces away from the centre line
proc strip_side {column} {
    expr {$column <= floor($::centre_column) ? -1 : 1}
}

# Place a unit centred at x y, flipped where its strip faces west, with metal4
# over the whole capm plate
proc place_unit {name x y column} {
    set orient [expr {[strip_side $column] < 0 ? "FN" : "N"}]
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y $orient \
        w $::unit_side l $::unit_side ccov $::contact_cover
    square metal4 $x $y [expr {2 * $::plate_half}]
}

# Widen a unit's strip to a via4 landing at height y and return the landing's x
proc strip_pad {column x y} {
    set side [strip_side $column]
    rect metal4 [expr {$x + $side * $::strip_inner}] [expr {$y - 0.6}] \
        [expr {$x + $side * $::pad_outer}] [expr {$y + 0.6}]
    return [expr {$x + $side * $::pad_centre}]
}

# Return a unit's strip edges in x
proc strip_edges {column x} {
    set side [strip_side $column]
    return [lsort -real [list [expr {$x + $side * $::strip_inner}] [expr {$x + $side * $::strip_outer}]]]
}

# List the units with their nets, numbered as the schematic numbers them,
# the turned ones last
set unit_list {}
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $rows $row $column]
        lassign $unit_nets($kind) top bottom
        set is_turned [expr {"$row,$column" in $turned}]
        if {$is_turned} {
            lassign [list $top $bottom] bottom top
        }
        lappend unit_list [list $row $column $kind $top $bottom $is_turned]
    }
}
array set count {a 0 b 0 c 0 s 0 z 0}
set units {}
foreach pass {0 1} {
    foreach unit $unit_list {
        lassign $unit row column kind top bottom is_turned
        if {$is_turned != $pass} continue
        incr count($kind)
        lappend units [list $row $column $kind $top $bottom "[lindex $unit_nets($kind) 2]_$count($kind)"]
    }
}

# Place the units
puts "seccds_caps: placing units"
foreach unit $units {
    lassign $unit row column kind top bottom name
    place_unit $name [column_x $column] [row_y $row] $column
}
foreach kind {a b c s z} {
    puts "seccds_caps: $count($kind) units of [lindex $unit_nets($kind) 2]"
}

# Place the dummy ring
set dummies {}
for {set column -1} {$column <= $columns} {incr column} {
    lappend dummies [list -1 $column] [list $row_count $column]
}
for {set row 0} {$row < $row_count} {incr row} {
    lappend dummies [list $row -1] [list $row $columns]
}
set index 0
foreach dummy $dummies {
    lassign $dummy row column
    incr index
    place_unit dummy_$index [column_x $column] [row_y $row] $column
}
puts "seccds_caps: $index dummy units"

# edges and side bus positions
set west_column [column_x -1]
set east_column [column_x $columns]
array set bus_x [list \
    L1 [expr {$west_column - $side_gap}] \
    L2 [expr {$west_column - $side_gap - $side_pitch}] \
    R1 [expr {$east_column + $side_gap}] \
    R2 [expr {$east_column + $side_gap + $side_pitch}]]
set north_edge [expr {[row_y $row_count] + $plate3_half}]
set south_dummy_bottom [expr {[row_y -1] - $strip_half}]
set c3zs_y [expr {$south_dummy_bottom - 0.6 - $bus_width / 2.0}]
set c3zn_y [expr {$c3zs_y - $bus_width - $south_bus_gap}]
set south_edge [expr {$c3zn_y - $bus_width / 2.0}]
set half [expr {$track_width / 2.0}]
set bus_half [expr {$bus_width / 2.0}]
set west_end [expr {[column_x 0] - $pad_centre - $half}]
set east_end [expr {[column_x [expr {$columns - 1}]] + $pad_centre + $half}]

# Row 5 mirrors row 4 about the gap between them, where both rows' REF_B
# tracks meet.
proc row_lines {row column} {
    lassign $::unit_nets([lindex $::rows $row $column]) upper lower
    if {$row == 5} {
        return [list $lower $upper]
    }
    return [list $upper $lower]
}

# Island tracks leave their row through the gap beside it rather than over the
# dummy unit, which would load each with a few fF more of VSS.
array set exit_gap [list \
    2,C2_A [expr {[row_y 2] + $pitch_y / 2.0}] \
    2,C2_B [expr {[row_y 2] - $pitch_y / 2.0}] \
    4,REF_B [expr {[row_y 4] + $pitch_y / 2.0}] \
    5,REF_B [expr {[row_y 5] - $pitch_y / 2.0}]]

# Land each unit's plates on its row's lines
foreach unit $units {
    lassign $unit row column kind top bottom
    lassign [row_lines $row $column] upper_net lower_net
    set x [column_x $column]
    set y [row_y $row]
    set plate_y [expr {$top eq $upper_net ? $y + $track_offset : $y - $track_offset}]
    via4 [expr {$x + [strip_side $column] * $plate_via_x}] $plate_y
    set strip_y [expr {$bottom eq $upper_net ? $y + $track_offset : $y - $track_offset}]
    via4 [strip_pad $column $x $strip_y] $strip_y
}

# Run the tracks of rows 2 to 6 out to their side buses
puts "seccds_caps: tracks"
set west_jog [expr {([column_x 0] - $pad_outer + $west_column + $plate_half) / 2.0}]
set east_jog [expr {([column_x [expr {$columns - 1}]] + $pad_outer + $east_column - $plate_half) / 2.0}]
for {set row $first_track_row} {$row < $row_count} {incr row} {
    set y [row_y $row]
    lassign [row_lines $row 0] upper_net lower_net
    foreach net [list $upper_net $lower_net] track_y [list [expr {$y + $track_offset}] [expr {$y - $track_offset}]] {
        set bus $track_bus($net)
        set x $bus_x($bus)
        set west [expr {[string index $bus 0] eq "L"}]
        set bus_y $track_y
        if {[info exists exit_gap($row,$net)]} {
            set bus_y $exit_gap($row,$net)
            set jog [expr {$west ? $west_jog : $east_jog}]
            vwire metal5 $jog [expr {min($track_y, $bus_y) - $half}] [expr {max($track_y, $bus_y) + $half}] $track_width
            if {$west} {
                hwire metal5 $track_y [expr {$jog - $half}] $east_end $::track_width
                hwire metal5 $bus_y [expr {$x - $half}] [expr {$jog + $half}] $::track_width
            } else {
                hwire metal5 $track_y $west_end [expr {$jog + $half}] $::track_width
                hwire metal5 $bus_y [expr {$jog - $half}] [expr {$x + $half}] $::track_width
            }
        } elseif {$west} {
            hwire metal5 $track_y [expr {$x - $half}] $east_end $::track_width
        } else {
            hwire metal5 $track_y $west_end [expr {$x + $half}] $::track_width
        }
        if {[lsearch -exact -real [lindex [array get bus_rows $net] 1] $bus_y] < 0} {
            via4 $x $bus_y
        }
        lappend bus_rows($net) $bus_y
    }
}

# Run the side buses north to the edge for C1, and a little south for C2
puts "seccds_caps: side buses"
foreach net [array names bus_rows] {
    set x $bus_x($track_bus($net))
    set low [tcl::mathfunc::min {*}$bus_rows($net)]
    set high [tcl::mathfunc::max {*}$bus_rows($net)]
    if {$net in {C2_A C2_B}} {
        set c2_port_y($net) [expr {$low - $bus_width}]
        rect metal4 [expr {$x - $bus_half}] [expr {$c2_port_y($net) - $bus_half}] \
            [expr {$x + $bus_half}] [expr {$high + $half}]
    } else {
        rect metal4 [expr {$x - $bus_half}] [expr {$low - $half}] [expr {$x + $bus_half}] $north_edge
    }
}

# Group rows 0 and 1 by capacitor
proc row_groups {row} {
    set groups {}
    set previous {}
    for {set column 0} {$column < $::columns} {incr column} {
        set kind [lindex $::rows $row $column]
        if {$kind ne $previous} {
            lappend groups [list $kind $column $column]
        } else {
            lset groups end 2 $column
        }
        set previous $kind
    }
    return $groups
}

# Lay the lines of rows 0 and 1 over each group, out over the dummy column at
# the row's ends and 1.6 um apart between groups, where the line stops at the
# strip landing on the strip's side and shy of the plate on the other.
proc group_span {first last} {
    set west [expr {[column_x $first] - $::plate_half}]
    set east [expr {[column_x $last] + $::plate_half}]
    if {$first == 0} {
        set west [expr {$::west_column - $::half}]
    } elseif {[strip_side $first] < 0} {
        set west [expr {[column_x $first] - $::pad_centre - $::half}]
    } else {
        set west [expr {[column_x [expr {$first - 1}]] + $::pad_centre + $::half + $::track_width}]
    }
    if {$last == $::columns - 1} {
        set east [expr {$::east_column + $::half}]
    } elseif {[strip_side $last] > 0} {
        set east [expr {[column_x $last] + $::pad_centre + $::half}]
    } else {
        set east [expr {[column_x [expr {$last + 1}]] - $::pad_centre - $::half - $::track_width}]
    }
    return [list $west $east]
}

puts "seccds_caps: rows 0 and 1"
foreach row {0 1} {
    set y [row_y $row]
    foreach group [row_groups $row] {
        lassign $group kind first last
        lassign [group_span $first $last] west east
        hwire metal5 [expr {$y + $track_offset}] $west $east $::track_width
        hwire metal5 [expr {$y - $track_offset}] $west $east $::track_width
    }
}

# Join each unit of row 1 plate to plate with the unit of its own capacitor
# above or below it
foreach unit $units {
    lassign $unit row column kind
    if {$row != 1} continue
    set partner [expr {$kind eq "c" ? 2 : 0}]
    set x [column_x $column]
    rect metal4 [expr {$x - 2.0}] [row_y 1] [expr {$x + 2.0}] [row_y $partner]
    lassign [strip_edges $column $x] left right
    rect metal4 $left [row_y 1] $right [row_y $partner]
    set bridged($row,$column) 1
    set bridged([expr {($row + $partner) / 2.0}],$column) 1
}

# Bring row 0 to the south edge: its capm plates on a metal4 bus below the row,
# its metal3 nets from the lower line's end, C3 to the edge of the dummy row and
# C3z on to its two buses
puts "seccds_caps: south edge"
set y [row_y 0]
set edge_bus_top [expr {$y - $strip_half - $edge_bus_gap}]
set edge_bus_y [expr {$edge_bus_top - $edge_bus_width / 2.0}]
set edge_via_y [expr {$edge_bus_top - 0.59}]
set stub_bottom [expr {[row_y -1] - $plate3_half}]
foreach group [row_groups 0] {
    lassign $group kind first last
    lassign $unit_nets($kind) top bottom
    for {set column $first} {$column <= $last} {incr column} {
        set x [column_x $column]
        rect metal4 [expr {$x - 2.0}] $edge_bus_y [expr {$x + 2.0}] $y
    }
    if {$first == 0} {
        set top_x [column_x $first]
        set strip_x [expr {[column_x $first] - $pad_centre}]
    } elseif {$last == $columns - 1} {
        set top_x [column_x $last]
        set strip_x [expr {[column_x $last] + $pad_centre}]
    } else {
        set top_x [expr {([column_x $first] + [column_x $last]) / 2.0}]
        set strip_x [expr {[column_x $last] + $pad_centre}]
    }
    rect metal4 [expr {min([column_x $first] - 2.0, $top_x - 0.59)}] [expr {$edge_bus_y - $edge_bus_width / 2.0}] \
        [expr {max([column_x $last] + 2.0, $top_x + 0.59)}] $edge_bus_top
    via4 $top_x $edge_via_y
    set ends($top) [list $top_x $edge_via_y]
    set ends($bottom) [list $strip_x [expr {$y - $track_offset}]]
    foreach net [list $top $bottom] {
        lassign $ends($net) stub_x stub_top
        if {$net eq "C3Z_S"} {
            set low $c3zs_y
            via4 $stub_x $low
            lappend south_ends($net) $stub_x
        } elseif {$net eq "C3Z_N"} {
            set low $c3zn_y
            via4 $stub_x $low
            lappend south_ends($net) $stub_x
        } else {
            set low $stub_bottom
            set stub_end($net) [list $stub_x $low]
        }
        rect metal5 [expr {$stub_x - $half}] [expr {$low - $half}] [expr {$stub_x + $half}] [expr {$stub_top + $half}]
    }
}
foreach net {C3Z_S C3Z_N} bus_y [list $c3zs_y $c3zn_y] {
    set west [expr {[tcl::mathfunc::min {*}$south_ends($net)] - $bus_half}]
    set east [expr {[tcl::mathfunc::max {*}$south_ends($net)] + $bus_half}]
    rect metal4 $west [expr {$bus_y - $bus_half}] $east [expr {$bus_y + $bus_half}]
}

# Tie each dummy's plates together and to its neighbours on metal4
puts "seccds_caps: dummy ring"
set ring_west [expr {$west_column - $strip_outer}]
set ring_east [expr {$east_column + $strip_outer}]
foreach row [list -1 $row_count] {
    set y [row_y $row]
    rect metal4 $ring_west [expr {$y - $tie_half}] $ring_east [expr {$y + $tie_half}]
}
foreach column [list -1 $columns] {
    set x [column_x $column]
    set side [strip_side $column]
    rect metal4 [expr {$x - $tie_half}] [row_y -1] [expr {$x + $tie_half}] [row_y $row_count]
    for {set row 0} {$row < $row_count} {incr row} {
        set y [row_y $row]
        rect metal4 $x [expr {$y - $tie_half}] [expr {$x + $side * $strip_outer}] [expr {$y + $tie_half}]
    }
}

# Shield each row from the next with VSS lines on metal3 and metal4 between
# them, which take the fringe between the rows' plates to VSS. The metal4 line
# leans to the row whose loads move the gain least (C3 and C3z before C2, C1a
# before C1b and C2), is left out between the two C1b rows, is left out over the
# columns that row 1 joins plate to plate, and stays on the metal3 line through
# via3s.
puts "seccds_caps: shields"
set shield_lean {-1 -1 1 -1 {} 1 -1}
set lean_offset [expr {$pitch_y / 2.0 - $strip_half - 0.4 - $shield4_width / 2.0}]
set gap_west [expr {$west_column - $tie_half}]
set gap_east [expr {$east_column + $tie_half}]
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {[row_y $row] + $pitch_y / 2.0}]
    hwire metal3 $y $west_column $east_column $shield3_width
    via3 $west_column $y
    via3 $east_column $y
    set lean [lindex $shield_lean $row]
    if {$lean eq {}} continue
    set y4 [expr {$y + $lean * $lean_offset}]

    # Break the metal4 line around the joins of C3z, and leave it out over the
    # columns that C2 joins
    set breaks {}
    for {set column 0} {$column < $columns} {incr column} {
        if {![info exists bridged([expr {$row + 0.5}],$column)]} continue
        set x [column_x $column]
        if {[lindex $rows 1 $column] eq "z"} {
            lappend breaks [list [expr {$x - 2.4}] [expr {$x + 2.4}]]
            lassign [strip_edges $column $x] left right
            lappend breaks [list [expr {$left - 0.4}] [expr {$right + 0.4}]]
        } else {
            lappend breaks [list [expr {$x - $strip_outer - 0.4}] [expr {$x + $strip_outer + 0.4}]]
        }
    }
    set pieces {}
    set start $gap_west
    foreach break [lsort -real -index 0 $breaks] {
        lassign $break x1 x2
        lappend pieces [list $start $x1]
        set start $x2
    }
    lappend pieces [list $start $gap_east]
    foreach piece $pieces {
        lassign $piece x1 x2
        if {$x2 - $x1 < 1.0} continue
        hwire metal4 $y4 $x1 $x2 $shield4_width
        foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            vwire metal4 $x $y $y4 0.4
            via3 $x $y
        }
    }
}

# Wall off every unit of C3 and C3z from its neighbours in rows 0 and 1 with VSS
# lines on metal4, between a plate and the next strip landing or plate, so that
# none of them sees another unit of its own capacitor beside it and C3 matches
# C3z. C2's own neighbours in row 1 stay unwalled. Each wall meets the metal4
# shield above its units.
set y0 [row_y 0]
set wall_spans [list 0 [expr {$y0 - $strip_half - $edge_bus_gap + 0.4}] [expr {$y0 + $pitch_y / 2.0}] \
    1 [expr {$y0 + $pitch_y / 2.0}] [expr {$y0 + 1.5 * $pitch_y}]]
foreach {row low high} $wall_spans {
    for {set column 0} {$column < $columns - 1} {incr column} {
        set left_kind [lindex $rows $row $column]
        set right_kind [lindex $rows $row [expr {$column + 1}]]
        if {$left_kind eq "c" && $right_kind eq "c"} continue
        set x [column_x $column]
        set next [column_x [expr {$column + 1}]]
        if {[strip_side [expr {$column + 1}]] < 0} {
            set wall_x [expr {($x + $plate_half + $next - $pad_outer) / 2.0}]
        } elseif {[strip_side $column] > 0} {
            set wall_x [expr {($x + $pad_outer + $next - $plate_half) / 2.0}]
        } else {
            set wall_x [expr {($x + $next) / 2.0}]
        }
        vwire metal4 $wall_x $low $high 0.5
    }
}

# Tie the substrate to VSS west of the buses, beside row 2 where the side buses
# break, since the cell holds no other diffusion
set tap_y [expr {[row_y 2] + 4.0}]
set tap_x [expr {$bus_x(L2) - 3.0}]
hwire metal4 $tap_y [expr {$tap_x + 0.9}] $west_column 0.5
via3 [expr {$tap_x + 1.2}] $tap_y
hwire metal3 $tap_y [expr {$tap_x + 0.3}] [expr {$tap_x + 1.5}] 0.5
via2 [expr {$tap_x + 0.5}] $tap_y
hwire metal2 $tap_y [expr {$tap_x - 0.3}] [expr {$tap_x + 0.5}] 0.32
via1 [expr {$tap_x - 0.3}] $tap_y
hwire metal1 $tap_y [expr {$tap_x - 1.1}] [expr {$tap_x - 0.3}] 0.32
square psd [expr {$tap_x - 1.1}] $tap_y 0.5
square psc [expr {$tap_x - 1.1}] $tap_y 0.17
square locali [expr {$tap_x - 1.1}] $tap_y 0.4
square mcon [expr {$tap_x - 1.1}] $tap_y 0.17
square metal1 [expr {$tap_x - 1.1}] $tap_y 0.32

# Label the ports in the schematic's order
puts "seccds_caps: ports"
proc bus_label {net y} {
    set x $::bus_x($::track_bus($net))
    port_label $net metal4 [expr {$x - $::bus_half}] [expr {$y - $::bus_half}] \
        [expr {$x + $::bus_half}] [expr {$y + $::bus_half}]
}
proc stub_label {net} {
    lassign $::stub_end($net) x y
    port_label $net metal5 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}
proc south_label {net y} {
    set x [lindex $::south_ends($net) 0]
    port_label $net metal4 [expr {$x - $::bus_half}] [expr {$y - $::bus_half}] \
        [expr {$x + $::bus_half}] [expr {$y + $::bus_half}]
}
set north_port_y [expr {$north_edge - $bus_half}]
bus_label PIN_A $north_port_y
bus_label REF_A $north_port_y
bus_label PIN_B $north_port_y
bus_label REF_B $north_port_y
bus_label C2_A $c2_port_y(C2_A)
bus_label C2_B $c2_port_y(C2_B)
stub_label S
stub_label N3
south_label C3Z_S $c3zs_y
south_label C3Z_N $c3zn_y
set x [column_x 0]
set y [row_y -1]
port_label VSS metal4 [expr {$x - 0.8}] [expr {$y - $tie_half}] [expr {$x + 0.8}] [expr {$y + $tie_half}]

finish seccds_caps
