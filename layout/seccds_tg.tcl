# seccds_tg layout

# device sizes in um
set invn_w 0.42
set invp_w 0.84
set switch_w 1.0
set gate_l 0.15

# Geometry of the kit's nf 1 generator for l 0.15, in 5 nm units from the ring
# centre. The ring's outer half-height is half the width plus the extra below.
# Leaving out one gate contact takes 31 off it and shifts the channel by as much
# towards the open end.
set nring_extra 174
set pring_extra 183
set contact_step 31
set npad_extra 55
set ppad_extra 64
set ring_outer 175
set ring_inner 141
set ring_width 34
set strip_inner 21
set strip_outer 67
set li_strip_inner 27
set pad_half_width 29
set pad_half_height 23

# floorplan in 5 nm units
set tap_space 54
set row_gap 72
set ctlb_x 60
set wire_width 46

# Convert um to 5 nm units
proc units {um} {
    return [expr {int(round($um * 200))}]
}

# Paint one rectangle in 5 nm units
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Label a port on metal1
proc port_label {name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c metal1
    port make
}

# Place a generated device with its ring centre at x y
proc place {name type w l top bottom x y} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 1 topc $top botc $bottom
    select cell $name
    set bounds [select bbox]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    box values $cx $cy $cx $cy
    move to [expr {$x * 0.005}]um [expr {$y * 0.005}]um
    select clear
    puts "placed $name ($type w $w l $l) at [expr {$x * 0.005}] [expr {$y * 0.005}] um"
}

load seccds_tg -silent
snap internal

# half-widths in 5 nm units
set invn_half [expr {[units $invn_w] / 2}]
set invp_half [expr {[units $invp_w] / 2}]
set switch_half [expr {[units $switch_w] / 2}]

# Place the n row below y 0 and the p row above the gap, every ring edge aligned
# to the gap. The switch has the left column and the inverter the right one, with
# the inverter's sources facing the switch, so that its gate drives run away from
# A and B. The rings stay apart because Magic refuses contacts that partially
# overlap between subcells.
set x1 0
set x2 [expr {2 * $ring_outer + $tap_space}]
set invn_y [expr {-($invn_half + $nring_extra)}]
set switchn_y [expr {-($switch_half + $nring_extra - $contact_step)}]
set invp_y [expr {$row_gap + $invp_half + $pring_extra - $contact_step}]
set switchp_y [expr {$row_gap + $switch_half + $pring_extra - $contact_step}]

place switchn sky130_fd_pr__nfet_01v8 $switch_w $gate_l 0 1 $x1 $switchn_y
place switchp sky130_fd_pr__pfet_01v8 $switch_w $gate_l 1 0 $x1 $switchp_y
place invn sky130_fd_pr__nfet_01v8 $invn_w $gate_l 1 1 $x2 $invn_y
place invp sky130_fd_pr__pfet_01v8 $invp_w $gate_l 0 1 $x2 $invp_y

# channel centres and gate pad centres
set invn_channel $invn_y
set invp_channel [expr {$invp_y + $contact_step}]
set switchn_channel [expr {$switchn_y + $contact_step}]
set switchp_channel [expr {$switchp_y - $contact_step}]
set invn_top_pad [expr {$invn_channel + $invn_half + $npad_extra}]
set invn_bottom_pad [expr {$invn_channel - $invn_half - $npad_extra}]
set invp_bottom_pad [expr {$invp_channel - $invp_half - $ppad_extra}]
set switchn_pad [expr {$switchn_channel - $switch_half - $npad_extra}]
set switchp_pad [expr {$switchp_channel + $switch_half + $ppad_extra}]

# Tie the inverter sources to their rings on li
foreach channel [list $invn_channel $invp_channel] {
    rect locali [expr {$x2 - $ring_outer}] [expr {$channel - 17}] [expr {$x2 - $li_strip_inner}] [expr {$channel + 17}]
}

# Route CTL to the three gates
# Both gate wires run just inside the switch rings' outer sides, as far as they can
# get from the ends of the A and B strips, because every fF on A or B moves the gain.
set switchn_ring_bottom [expr {$switchn_y - ($switch_half + $nring_extra - $contact_step)}]
set ctl_bottom [expr {$switchn_ring_bottom + $ring_width}]
set ctl_top [expr {$ctl_bottom + $wire_width}]
set left [expr {$x2 - $pad_half_width}]
set right [expr {$x2 + $pad_half_width}]
rect metal1 $left [expr {$invn_top_pad - $pad_half_height}] $right [expr {$invp_bottom_pad + $pad_half_height}]
rect metal1 $left $ctl_bottom $right [expr {$invn_bottom_pad + $pad_half_height}]
rect metal1 [expr {$x1 - $pad_half_width}] $ctl_bottom $right $ctl_top
rect metal1 [expr {$x1 - $pad_half_width}] $ctl_bottom [expr {$x1 + $pad_half_width}] [expr {$switchn_pad + $pad_half_height}]

# Route ctlb from the inverter drains to the p switch gate
set switchp_ring_top [expr {$switchp_y + $switch_half + $pring_extra - $contact_step}]
set ctlb_top [expr {$switchp_ring_top - $ring_width}]
set ctlb_bottom [expr {$ctlb_top - $wire_width}]
set ctlb_left [expr {$x2 + $ctlb_x}]
set ctlb_right [expr {$ctlb_left + $wire_width}]
rect metal1 $ctlb_left [expr {$invn_channel - $invn_half}] $ctlb_right $ctlb_top
rect metal1 [expr {$x1 - $pad_half_width}] $ctlb_bottom $ctlb_right $ctlb_top
rect metal1 [expr {$x1 - $pad_half_width}] [expr {$switchp_pad - $pad_half_height}] [expr {$x1 + $pad_half_width}] $ctlb_top

# Join the switch terminals straight across the gap
set terminal_bottom [expr {$switchn_channel + $switch_half - 40}]
set terminal_top [expr {$switchp_channel - $switch_half + 40}]
rect metal1 [expr {$x1 - $strip_outer}] $terminal_bottom [expr {$x1 - $strip_inner}] $terminal_top
rect metal1 [expr {$x1 + $strip_inner}] $terminal_bottom [expr {$x1 + $strip_outer}] $terminal_top

# Contact the outer ring sides of the inverter for the supplies
set bar_left [expr {$x2 + $ring_inner}]
set bar_right [expr {$x2 + $ring_outer}]
foreach channel [list $invn_channel $invp_channel] {
    rect mcon $bar_left [expr {$channel - 40}] $bar_right [expr {$channel + 40}]
    rect metal1 [expr {$bar_left - 6}] [expr {$channel - 52}] [expr {$bar_right + 6}] [expr {$channel + 52}]
}

# Label the ports
set gap_middle [expr {$row_gap / 2}]
set gap_bottom [expr {$gap_middle - $pad_half_height}]
set gap_top [expr {$gap_middle + $pad_half_height}]
port_label A [expr {$x1 - $strip_outer}] $gap_bottom [expr {$x1 - $strip_inner}] $gap_top
port_label B [expr {$x1 + $strip_inner}] $gap_bottom [expr {$x1 + $strip_outer}] $gap_top
port_label CTL [expr {$x2 - $pad_half_width}] $gap_bottom [expr {$x2 + $pad_half_width}] $gap_top
port_label VDD $bar_left [expr {$invp_channel - 40}] $bar_right [expr {$invp_channel + 40}]
port_label VSS $bar_left [expr {$invn_channel - 40}] $bar_right [expr {$invn_channel + 40}]

# Check the full rules
select top cell
set bounds [select bbox]
box values {*}$bounds
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
if {$errors > 0} {
    puts [drc listall why]
}
puts "size: [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}] um"

# Write the cell with its generated devices
gds write seccds_tg
puts "wrote seccds_tg.gds"
quit -noprompt
