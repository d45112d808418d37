# seccds_bias layout

# device sizes in um
set core_w 4
set core_l 1
set mirror_w 2
set mirror_l 4
set sense_w 1
set sense_l 4
set leak_w 0.42
set leak_l 1
set sense_cap_w 5
set sense_cap_l 5
set kick_en_w 0.42
set kick_en_l 0.5
set kick_w 0.42
set kick_l 4
set inv_n_w 0.42
set inv_p_w 0.84
set inv_l 0.15
set down_w 0.42
set down_l 0.5
set res_l 40
set res_segments 15

# Resistor segment pitch of the 0p69 generator (w plus 0.48 um of space)
set res_pitch 1.17

# floorplan in um
set core_x0 29.0
set core_y0 7.0
set core_pitch_x [expr {$core_l + 4.0}]
set core_pitch_y [expr {$core_w + 5.0}]
set mirror_x0 29.0
set cap_x 64.2
set cap_top 17.5
set source_trunk_x 26.0
set gate_n_trunk_x 42.5
set gate_p_trunk_x 44.0
set iota_drop_x 81.0
set ibuf_drop_x 82.0
set track_pitch 0.6

# Place a kit device centred on x y (um) and keep its geometry
proc place_device {name type x y args} {
    global device
    lassign [place $type $name $x $y N {*}$args] x1 y1 x2 y2
    set device($name,x) $x
    set device($name,y) $y
    set device($name,ring_x) [expr {($x2 - $x1) / 2.0}]
    set device($name,ring_y) [expr {($y2 - $y1) / 2.0}]
    array set parameters $args
    if {[info exists parameters(l)]} {
        set device($name,l) $parameters(l)
    }
    puts "placed $name ($type $args) at $x $y um"
}

# Find the terminals of a placed nf 1 transistor, in um. The generator puts the
# strips 0.145 um beyond the gate edges and the gate contacts 0.51 um inside the ring.
proc left_x {name} {
    global device
    return [expr {$device($name,x) - $device($name,l) / 2.0 - 0.145}]
}

proc right_x {name} {
    global device
    return [expr {$device($name,x) + $device($name,l) / 2.0 + 0.145}]
}

proc gate_top_y {name} {
    global device
    return [expr {$device($name,y) + $device($name,ring_y) - 0.51}]
}

proc ring_left_x {name} {
    global device
    return [expr {$device($name,x) - $device($name,ring_x)}]
}

proc ring_right_x {name} {
    global device
    return [expr {$device($name,x) + $device($name,ring_x)}]
}

proc ring_top_y {name} {
    global device
    return [expr {$device($name,y) + $device($name,ring_y)}]
}

proc ring_bottom_y {name} {
    global device
    return [expr {$device($name,y) - $device($name,ring_y)}]
}

# Tie the left strip to the ring's left side in metal1
proc source_to_ring {name} {
    global device
    rect metal1 [ring_left_x $name] [expr {$device($name,y) - 0.15}] \
        [expr {[left_x $name] + 0.115}] [expr {$device($name,y) + 0.15}]
}

proc drain_to_ring {name} {
    global device
    rect metal1 [expr {[right_x $name] - 0.115}] [expr {$device($name,y) - 0.15}] \
        [ring_right_x $name] [expr {$device($name,y) + 0.15}]
}

# Tie the top gate contact over the ring to the ring's left side in metal1
proc gate_to_ring_left {name} {
    global device
    set tie_y [expr {[ring_top_y $name] + 0.45}]
    rect metal1 [expr {$device($name,x) - 0.2}] [expr {[gate_top_y $name] - 0.1}] \
        [expr {$device($name,x) + 0.2}] [expr {$tie_y + 0.15}]
    hwire metal1 $tie_y [expr {[ring_left_x $name] - 0.115}] [expr {$device($name,x) + 0.2}]
    vwire metal1 [ring_left_x $name] [expr {[ring_top_y $name] - 0.3}] [expr {$tie_y + 0.15}] 0.23
}

# Take the bottom gate contact down to a rail along the ring's bottom side
proc gate_to_ring_bottom {name} {
    global device
    set gate_y [expr {[ring_bottom_y $name] + 0.51}]
    rect metal1 [expr {$device($name,x) - 0.2}] [ring_bottom_y $name] \
        [expr {$device($name,x) + 0.2}] [expr {$gate_y + 0.1}]
}

# Enlarge the unused bottom gate contact of a short device to the minimum metal1 area
proc fill_bottom_gate {name} {
    global device
    set gate_y [expr {[ring_bottom_y $name] + 0.51}]
    rect metal1 [expr {$device($name,x) - 0.145}] [expr {$gate_y - 0.2}] \
        [expr {$device($name,x) + 0.145}] [expr {$gate_y + 0.115}]
}

# Drop a via onto a track and note its x for the track's extent
proc track_via {net x} {
    global track track_x
    via2 $x $track($net)
    lappend track_x($net) $x
}

# Run a via stack at x y on metal3 to a track
proc drop {x y net} {
    global track
    stack $x $y
    vwire metal3 $x $y $track($net) 0.4
    track_via $net $x
}

# Take the gate up to a track from just above its top contact
proc gate_drop {name net} {
    global device
    drop $device($name,x) [expr {[gate_top_y $name] + 0.05}] $net
}

# Take the right strip up to a track, with a jog on metal2 to clear the gate
proc drain_drop {name net {jog 0.8}} {
    global device track
    set x [right_x $name]
    set y $device($name,y)
    via1 $x $y
    hwire metal2 $y $x [expr {$x + $jog}]
    via2 [expr {$x + $jog}] $y
    vwire metal3 [expr {$x + $jog}] $y $track($net) 0.4
    track_via $net [expr {$x + $jog}]
}

# Place a device with its well or substrate box abutting the right side of
# another's. The box reaches 0.265 um beyond the ring's centre line.
proc place_abutting {previous name type y args} {
    global device
    set edge [expr {$device($previous,x) + $device($previous,ring_x) + 0.265}]
    place_device $name $type 0 $y {*}$args
    set x [expr {$edge + 0.265 + $device($name,ring_x)}]
    shift $name $x 0
    set device($name,x) $x
}

load seccds_bias -silent
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place the resistor beside the array, its segments folded between a dummy at
# each side, and its ring's bottom level with the array's dummy row. The
# resistor's ring reaches 0.325 um beyond its outer columns and 2.645 um beyond
# a segment's ends, and an nfet's 0.785 um beyond its channel.
set res_columns [expr {$res_segments + 2}]
set res_x [expr {($res_columns * $res_pitch + 0.65) / 2.0 + 0.265}]
set res_y [expr {$core_y0 - $core_pitch_y - ($core_w / 2.0 + 0.785) + ($res_l / 2.0 + 2.645)}]
place_device xr sky130_fd_pr__res_high_po_0p69 $res_x $res_y l $res_l nx $res_columns guard 1 \
    viagl 100 viagr 100
set res_left [ring_left_x xr]
set res_right [ring_right_x xr]
set res_bottom [expr {[ring_bottom_y xr] + 1.65}]
set res_top [expr {[ring_top_y xr] - 1.65}]
set last [expr {$res_columns - 1}]
for {set k 0} {$k < $res_columns} {incr k} {
    set segment_x($k) [expr {$res_x + ($k - $last / 2.0) * $res_pitch}]
}

# Join the segments in series, source_r at the bottom of segment 1 and VSS
# through the right dummy
proc res_bridge {from to y} {
    global segment_x
    rect metal1 $segment_x($from) [expr {$y - 0.5}] $segment_x($to) [expr {$y + 0.5}]
}
for {set k 1} {$k < $last} {incr k} {
    res_bridge $k [expr {$k + 1}] [expr {$k % 2 ? $res_top : $res_bottom}]
}

# Short the dummy segments to the ring
foreach y [list $res_bottom $res_top] {
    rect metal1 $res_left [expr {$y - 0.5}] $segment_x(0) [expr {$y + 0.5}]
    rect metal1 $segment_x($last) [expr {$y - 0.5}] $res_right [expr {$y + 0.5}]
}

# Place the 1:8 array, the reference unit at its centre, inside a ring of dummies
set core_names {
    xn2_1 xn2_2 xn2_3
    xn2_4 xn1 xn2_5
    xn2_6 xn2_7 xn2_8
}
set array_dummies {}
for {set row -1} {$row < 4} {incr row} {
    for {set column -1} {$column < 4} {incr column} {
        set x [expr {$core_x0 + $column * $core_pitch_x}]
        set y [expr {$core_y0 + $row * $core_pitch_y}]
        if {$row < 0 || $row > 2 || $column < 0 || $column > 2} {
            set name array_dummy_[expr {$row + 1}]_[expr {$column + 1}]
            lappend array_dummies $name
            place_device $name sky130_fd_pr__nfet_01v8 $x $y w $core_w l $core_l nf 1 guard 1 \
                viagl 100 viagr 100
        } else {
            set name [lindex $core_names [expr {$row * 3 + $column}]]
            place_device $name sky130_fd_pr__nfet_01v8 $x $y w $core_w l $core_l nf 1 guard 1 viagl 100
        }
    }
}
set array_left array_dummy_0_0
set array_right array_dummy_0_4
set array_top array_dummy_4_0

# Tie every dummy's source, drain and gate to its ring, and the rings of the
# dummy rows to VSS bars that end on the resistor ring
foreach name $array_dummies {
    source_to_ring $name
    drain_to_ring $name
    gate_to_ring_bottom $name
}
foreach name [list $array_left $array_top] {
    hwire metal1 [ring_bottom_y $name] $res_right [ring_right_x $array_right]
}

# Wire each row of the array
for {set row 0} {$row < 3} {incr row} {
    set names [lrange $core_names [expr {$row * 3}] [expr {$row * 3 + 2}]]
    set left [lindex $names 0]
    set right [lindex $names 2]
    set y $device($left,y)
    set source_y [expr {$y + $core_w / 4.0}]
    set drain_y [expr {$y - $core_w / 4.0}]

    # Tie the ring sides to a VSS bar, which ends on the resistor ring
    set bar_y [ring_bottom_y $left]
    set bar_end [ring_right_x $array_right]
    set bar($row) $bar_y
    hwire metal1 $bar_y $res_right $bar_end

    # Take the gates onto a bus above the row, and the bus into the gate_n trunk
    set bus_y [expr {[ring_top_y $left] + 0.53}]
    foreach name $names {
        rect metal1 [expr {$device($name,x) - 0.2}] [expr {[gate_top_y $name] - 0.1}] \
            [expr {$device($name,x) + 0.2}] [expr {$bus_y + 0.15}]
    }
    hwire metal1 $bus_y [expr {$device($left,x) - 0.2}] $gate_n_trunk_x
    stack $gate_n_trunk_x $bus_y
    set bus($row) $bus_y

    # Join the sources on source_r and the drains on gate_p
    hwire metal2 $source_y $source_trunk_x [left_x $right]
    hwire metal2 $drain_y [right_x $left] $gate_p_trunk_x
    via2 $source_trunk_x $source_y
    via2 $gate_p_trunk_x $drain_y
    foreach name $names {
        if {$name eq "xn1"} {
            continue
        }
        via1 [left_x $name] $source_y
        via1 [right_x $name] $drain_y
    }
    set source_rows($row) $source_y
    set drain_rows($row) $drain_y
}

# Tie the reference diode, its source to its ring and its drain to gate_n
source_to_ring xn1
via1 [right_x xn1] $device(xn1,y)
hwire metal2 $device(xn1,y) [right_x xn1] $gate_n_trunk_x
via2 $gate_n_trunk_x $device(xn1,y)

# Run source_r down to the resistor
vwire metal3 $source_trunk_x $res_bottom $source_rows(2) 0.4
via2 $source_trunk_x $res_bottom
hwire metal2 $res_bottom $segment_x(1) $source_trunk_x
via1 $segment_x(1) $res_bottom

# Stack the small row on the top VSS bar, the channel tracks clear of xinvp's
# gate stack, and the mirror row above them
set small_y [expr {$bar(2) + $down_w / 2.0 + 0.785}]
set track_y0 [expr {$small_y + $inv_p_w / 2.0 + 0.97}]
set mirror_y [expr {$track_y0 + 7 * $track_pitch + $mirror_w / 2.0 + 4.7}]

# Lift the mirror row's well clear of the array's top dummy row
set mirror_y [expr {max($mirror_y, [ring_top_y $array_top] + 3.0)}]

# Place the mirror row, dummies at the ends and the sense unit in the middle.
# The wells abut, so that the row shares one well.
set mirror_names {dummy_left xpota_1 xpbuf_1 xp1 xpsense xp2 xpbuf_2 xpota_2 dummy_right}
set previous ""
foreach name $mirror_names {
    if {$name eq "xpsense"} {
        set size [list w $sense_w l $sense_l]
    } else {
        set size [list w $mirror_w l $mirror_l]
    }
    if {[string match dummy* $name]} {
        set sides {viagl 100 viagr 100}
    } else {
        set sides {viagl 100}
    }
    if {$previous eq ""} {
        place_device $name sky130_fd_pr__pfet_01v8 $mirror_x0 $mirror_y {*}$size nf 1 guard 1 {*}$sides
    } else {
        place_abutting $previous $name sky130_fd_pr__pfet_01v8 $mirror_y {*}$size nf 1 guard 1 {*}$sides
    }
    set previous $name
}

# Tie the dummies off on VDD
foreach name {dummy_left dummy_right} {
    source_to_ring $name
    drain_to_ring $name
    gate_to_ring_left $name
}

# Run the VDD rail along the ring bottoms
set vdd_y [ring_bottom_y xp1]
set mirror_left [ring_left_x dummy_left]
set mirror_right [ring_right_x dummy_right]
hwire metal1 $vdd_y $mirror_left [expr {$mirror_right + 0.2}]
vwire metal1 [ring_left_x xpsense] $vdd_y [expr {[ring_bottom_y xpsense] + 0.3}] 0.23

# Tie the sources to their rings and the gates onto the gate_p bus
set gate_bus_y [expr {[ring_top_y xp1] + 0.67}]
foreach name [lrange $mirror_names 1 end-1] {
    source_to_ring $name
    rect metal1 [expr {$device($name,x) - 0.2}] [expr {[gate_top_y $name] - 0.1}] \
        [expr {$device($name,x) + 0.2}] [expr {$gate_bus_y + 0.15}]
}
hwire metal1 $gate_bus_y [expr {$device(xpota_1,x) - 0.2}] [expr {$device(xpota_2,x) + 0.2}]
vwire metal3 $gate_p_trunk_x $drain_rows(0) $gate_bus_y 0.4
stack $gate_p_trunk_x $gate_bus_y

# Join the output drains on metal2 inside the row
set iota_y [expr {$mirror_y + $mirror_w * 0.375}]
set ibuf_y [expr {$mirror_y - $mirror_w * 0.375}]
foreach name {xpota_1 xpota_2} {
    via1 [right_x $name] $iota_y
}
foreach name {xpbuf_1 xpbuf_2} {
    via1 [right_x $name] $ibuf_y
}
hwire metal2 $iota_y [right_x xpota_1] $iota_drop_x
hwire metal2 $ibuf_y [right_x xpbuf_1] $ibuf_drop_x

# Take xp1's drain to the gate_n trunk, xp2's drain up to the gate bus
vwire metal3 $gate_n_trunk_x $bus(0) $mirror_y 0.4
via1 [right_x xp1] $mirror_y
hwire metal2 $mirror_y $gate_n_trunk_x [right_x xp1]
via2 $gate_n_trunk_x $mirror_y
stack [right_x xp2] $mirror_y
vwire metal3 [right_x xp2] $mirror_y $gate_bus_y 0.4
stack [right_x xp2] $gate_bus_y

# Set the channel tracks between the small devices and the mirror row
set index 0
foreach net {gate_n gate_p EN enb sense IOTA IBUF} {
    set track($net) [expr {$track_y0 + $index * $track_pitch}]
    set track_x($net) {}
    incr index
}

# Place the small n devices in one row, each with room for its drops
set small_n_x {xinvn 46.5 xpdown_n 49.3 xpdown_sense 52.1 xpdown_ota 56.3 xpdown_buf 59.1 xnleak 62.3}
foreach {name x} $small_n_x {
    switch $name {
        xinvn {set size [list w $inv_n_w l $inv_l]}
        xnleak {set size [list w $leak_w l $leak_l]}
        default {set size [list w $down_w l $down_l]}
    }
    set type sky130_fd_pr__nfet_01v8
    if {$name eq "xnleak"} {
        set type sky130_fd_pr__nfet_01v8_lvt
    }
    place_device $name $type $x $small_y {*}$size nf 1 guard 1 viagl 100
}

# Place the small p devices at the row's end, their wells abutting
place_device xinvp sky130_fd_pr__pfet_01v8 67.0 $small_y w $inv_p_w l $inv_l nf 1 guard 1 viagl 100
place_abutting xinvp xpdown_p sky130_fd_pr__pfet_01v8 $small_y w $down_w l $down_l \
    nf 1 guard 1 viagl 100
place_abutting xpdown_p xpkick_en sky130_fd_pr__pfet_01v8 $small_y w $kick_en_w l $kick_en_l \
    nf 1 guard 1 viagl 100
place_abutting xpkick_en xpkick sky130_fd_pr__pfet_01v8 $small_y w $kick_w l $kick_l \
    nf 1 guard 1 viagr 100

# Tie the small n devices to the VSS bar of the top array row
hwire metal1 $bar(2) $res_right [ring_right_x xnleak]
foreach {name x} $small_n_x {
    source_to_ring $name
}
gate_to_ring_bottom xnleak

# Tie the small p devices to VDD over the channel. xpkick's ring is tied on the
# right, because its left strip carries kick_supply.
set small_vdd_y [expr {[ring_top_y xinvp] + 0.45}]
foreach name {xinvp xpdown_p xpkick_en} {
    source_to_ring $name
}
foreach name {xinvp xpdown_p xpkick_en} {
    vwire metal1 [ring_left_x $name] [expr {[ring_top_y $name] - 0.3}] $small_vdd_y 0.23
}
vwire metal1 [ring_right_x xpkick] [expr {[ring_top_y xpkick] - 0.3}] $small_vdd_y 0.23
set small_vdd_x [expr {[ring_right_x xpkick] + 0.6}]
hwire metal1 $small_vdd_y [expr {[ring_left_x xinvp] - 0.115}] [expr {$small_vdd_x + 0.15}]
vwire metal1 $small_vdd_x $small_vdd_y $vdd_y

# Enlarge the inverter's unused bottom gate contacts
fill_bottom_gate xinvn
fill_bottom_gate xinvp

# Join xpkick_en's drain to xpkick's source on metal2
via1 [right_x xpkick_en] $small_y
via1 [left_x xpkick] $small_y
hwire metal2 $small_y [right_x xpkick_en] [left_x xpkick]

# Take every gate and drain up to its track
gate_drop xinvn EN
drain_drop xinvn enb
gate_drop xinvp EN
drain_drop xinvp enb
gate_drop xpdown_n enb
drain_drop xpdown_n gate_n
gate_drop xpdown_sense enb
drain_drop xpdown_sense sense
gate_drop xpdown_ota enb
drain_drop xpdown_ota IOTA
gate_drop xpdown_buf enb
drain_drop xpdown_buf IBUF
gate_drop xpdown_p EN
drain_drop xpdown_p gate_p
gate_drop xpkick_en enb
gate_drop xpkick sense
drop [right_x xpkick] $small_y gate_n
drop [right_x xnleak] $small_y sense

# Bring the mirror row's sense and output drains down to their tracks
stack [right_x xpsense] $mirror_y
vwire metal3 [right_x xpsense] $track(sense) $mirror_y 0.4
track_via sense [right_x xpsense]
via2 $iota_drop_x $iota_y
vwire metal3 $iota_drop_x $track(IOTA) $iota_y 0.4
track_via IOTA $iota_drop_x
via2 $ibuf_drop_x $ibuf_y
vwire metal3 $ibuf_drop_x $track(IBUF) $ibuf_y 0.4
track_via IBUF $ibuf_drop_x

# Bring the trunks onto their tracks
track_via gate_n $gate_n_trunk_x
track_via gate_p $gate_p_trunk_x

# Place the sense capacitor under the small row
place sky130_fd_pr__cap_mim_m3_1 xcsense $cap_x [expr {$cap_top - $sense_cap_l / 2.0}] N \
    w $sense_cap_w l $sense_cap_l

# Take the top plate up to the sense track, clear of the plate by 2 um
set cap_via_y [expr {$cap_top + 2.3}]
vwire metal4 $cap_x [expr {$cap_top - 0.5}] [expr {$cap_via_y + 0.3}] 0.6
via3 $cap_x $cap_via_y
vwire metal3 $cap_x $cap_via_y $track(sense) 0.4
track_via sense $cap_x

# Tie the bottom plate to the VSS bar of the middle array row
set cap_vss_x [expr {$cap_x + $sense_cap_w / 2.0 + 0.53}]
hwire metal1 $bar(1) $res_right $cap_vss_x
stack $cap_vss_x $bar(1)

# Run every track across its vias
foreach net [array names track] {
    set xs [lsort -real $track_x($net)]
    hwire metal2 $track($net) [lindex $xs 0] [lindex $xs end]
}

# Label the ports
port_label VDD metal1 [expr {$mirror_left + 1.0}] $vdd_y
port_label VSS metal1 [expr {$res_right + 1.0}] $bar(0)
port_label EN metal2 [expr {[lindex [lsort -real $track_x(EN)] 0] + 0.5}] $track(EN)
port_label IOTA metal2 [expr {$iota_drop_x - 0.5}] $track(IOTA)
port_label IBUF metal2 [expr {$ibuf_drop_x - 0.5}] $track(IBUF)

# Name the start-up sense net, which the start-up bench probes
net_label sense metal2 [expr {$cap_x - 0.5}] $track(sense)

finish seccds_bias
