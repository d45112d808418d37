# seccds_tg layout

# device sizes in um
set inverter_n_width 0.42
set inverter_p_width 0.84
set switch_width 1.0
set gate_length 0.15

# Geometry of the kit's nf 1 generator for l 0.15, in um from the ring centre.
# The ring's outer half-height is half the width plus the extra below. Leaving
# out one gate contact takes 0.155 um off it and shifts the channel by as much
# towards the open end.
set n_ring_extra 0.87
set p_ring_extra 0.915
set contact_step 0.155
set n_pad_extra 0.275
set p_pad_extra 0.32
set ring_outer 0.875
set ring_inner 0.705
set ring_width 0.17
set strip_inner 0.105
set strip_outer 0.335
set li_strip_inner 0.135
set pad_half_width 0.145
set pad_half_height 0.115

# floorplan in um
set tap_space 0.27
set row_gap 0.36
set ctlb_offset 0.3
set wire_width 0.23

load seccds_tg -silent
source [file join [file dirname [file normalize [info script]]] draw.tcl]

set inverter_n_half [expr {$inverter_n_width / 2.0}]
set inverter_p_half [expr {$inverter_p_width / 2.0}]
set switch_half [expr {$switch_width / 2.0}]

# Place the n row below y 0 and the p row above the gap, every ring edge aligned
# to the gap. The switch has the left column and the inverter the right one, with
# the inverter's sources facing the switch, so that its gate drives run away from
# A and B. The rings stay apart because Magic refuses contacts that partially
# overlap between subcells.
set x1 0.0
set x2 [expr {2 * $ring_outer + $tap_space}]
set inverter_n_y [expr {-($inverter_n_half + $n_ring_extra)}]
set switch_n_y [expr {-($switch_half + $n_ring_extra - $contact_step)}]
set inverter_p_y [expr {$row_gap + $inverter_p_half + $p_ring_extra - $contact_step}]
set switch_p_y [expr {$row_gap + $switch_half + $p_ring_extra - $contact_step}]

place sky130_fd_pr__nfet_01v8 switch_n $x1 $switch_n_y N \
    w $switch_width l $gate_length nf 1 guard 1 topc 0 botc 1
place sky130_fd_pr__pfet_01v8 switch_p $x1 $switch_p_y N \
    w $switch_width l $gate_length nf 1 guard 1 topc 1 botc 0
place sky130_fd_pr__nfet_01v8 inverter_n $x2 $inverter_n_y N \
    w $inverter_n_width l $gate_length nf 1 guard 1 topc 1 botc 1
place sky130_fd_pr__pfet_01v8 inverter_p $x2 $inverter_p_y N \
    w $inverter_p_width l $gate_length nf 1 guard 1 topc 0 botc 1

# Find the channel centres and gate pad centres
set inverter_n_channel $inverter_n_y
set inverter_p_channel [expr {$inverter_p_y + $contact_step}]
set switch_n_channel [expr {$switch_n_y + $contact_step}]
set switch_p_channel [expr {$switch_p_y - $contact_step}]
set inverter_n_top_pad [expr {$inverter_n_channel + $inverter_n_half + $n_pad_extra}]
set inverter_n_bottom_pad [expr {$inverter_n_channel - $inverter_n_half - $n_pad_extra}]
set inverter_p_bottom_pad [expr {$inverter_p_channel - $inverter_p_half - $p_pad_extra}]
set switch_n_pad [expr {$switch_n_channel - $switch_half - $n_pad_extra}]
set switch_p_pad [expr {$switch_p_channel + $switch_half + $p_pad_extra}]

# Tie the inverter sources to their rings on li
foreach channel [list $inverter_n_channel $inverter_p_channel] {
    rect locali [expr {$x2 - $ring_outer}] [expr {$channel - 0.085}] \
        [expr {$x2 - $li_strip_inner}] [expr {$channel + 0.085}]
}

# Route CTL to the three gates
# Both gate wires run just inside the switch rings' outer sides, as far as they can
# get from the ends of the A and B strips, because every fF on A or B moves the gain.
set switch_n_ring_bottom [expr {$switch_n_y - ($switch_half + $n_ring_extra - $contact_step)}]
set ctl_bottom [expr {$switch_n_ring_bottom + $ring_width}]
set ctl_top [expr {$ctl_bottom + $wire_width}]
set left [expr {$x2 - $pad_half_width}]
set right [expr {$x2 + $pad_half_width}]
rect metal1 $left [expr {$inverter_n_top_pad - $pad_half_height}] \
    $right [expr {$inverter_p_bottom_pad + $pad_half_height}]
rect metal1 $left $ctl_bottom $right [expr {$inverter_n_bottom_pad + $pad_half_height}]
rect metal1 [expr {$x1 - $pad_half_width}] $ctl_bottom $right $ctl_top
rect metal1 [expr {$x1 - $pad_half_width}] $ctl_bottom \
    [expr {$x1 + $pad_half_width}] [expr {$switch_n_pad + $pad_half_height}]

# Route ctlb from the inverter drains to the p switch gate
set switch_p_ring_top [expr {$switch_p_y + $switch_half + $p_ring_extra - $contact_step}]
set ctlb_top [expr {$switch_p_ring_top - $ring_width}]
set ctlb_bottom [expr {$ctlb_top - $wire_width}]
set ctlb_left [expr {$x2 + $ctlb_offset}]
set ctlb_right [expr {$ctlb_left + $wire_width}]
rect metal1 $ctlb_left [expr {$inverter_n_channel - $inverter_n_half}] $ctlb_right $ctlb_top
rect metal1 [expr {$x1 - $pad_half_width}] $ctlb_bottom $ctlb_right $ctlb_top
rect metal1 [expr {$x1 - $pad_half_width}] [expr {$switch_p_pad - $pad_half_height}] \
    [expr {$x1 + $pad_half_width}] $ctlb_top

# Join the switch terminals straight across the gap
set terminal_bottom [expr {$switch_n_channel + $switch_half - 0.2}]
set terminal_top [expr {$switch_p_channel - $switch_half + 0.2}]
rect metal1 [expr {$x1 - $strip_outer}] $terminal_bottom [expr {$x1 - $strip_inner}] $terminal_top
rect metal1 [expr {$x1 + $strip_inner}] $terminal_bottom [expr {$x1 + $strip_outer}] $terminal_top

# Contact the outer ring sides of the inverter for the supplies
set bar_left [expr {$x2 + $ring_inner}]
set bar_right [expr {$x2 + $ring_outer}]
foreach channel [list $inverter_n_channel $inverter_p_channel] {
    rect mcon $bar_left [expr {$channel - 0.2}] $bar_right [expr {$channel + 0.2}]
    rect metal1 [expr {$bar_left - 0.03}] [expr {$channel - 0.26}] \
        [expr {$bar_right + 0.03}] [expr {$channel + 0.26}]
}

# Contact the switch rings on the sides that face the inverter, and join each to
# the inverter's ring, which carries the supply. The straps stay below and above
# the switch's diffusion, because every fF on A or B moves the gain.
set strap_left [expr {$x1 + $ring_inner}]
set strap_right [expr {$x2 - $ring_inner}]
set n_strap_bottom [expr {$ctl_top + 0.14}]
set p_strap_top [expr {$ctlb_bottom - 0.14}]
foreach {bottom top} [list $n_strap_bottom [expr {$n_strap_bottom + 0.29}] \
        [expr {$p_strap_top - 0.29}] $p_strap_top] {
    foreach x [list [expr {$x1 + $ring_inner}] [expr {$x2 - $ring_outer}]] {
        rect mcon $x [expr {$bottom + 0.06}] [expr {$x + $ring_width}] [expr {$top - 0.06}]
    }
    rect metal1 [expr {$strap_left - 0.03}] $bottom [expr {$strap_right + 0.03}] $top
}

# Label the ports
set gap_middle [expr {$row_gap / 2.0}]
set gap_bottom [expr {$gap_middle - $pad_half_height}]
set gap_top [expr {$gap_middle + $pad_half_height}]
port_label A metal1 [expr {$x1 - $strip_outer}] $gap_bottom [expr {$x1 - $strip_inner}] $gap_top
port_label B metal1 [expr {$x1 + $strip_inner}] $gap_bottom [expr {$x1 + $strip_outer}] $gap_top
port_label CTL metal1 [expr {$x2 - $pad_half_width}] $gap_bottom [expr {$x2 + $pad_half_width}] $gap_top
port_label VDD metal1 $bar_left [expr {$inverter_p_channel - 0.2}] $bar_right [expr {$inverter_p_channel + 0.2}]
port_label VSS metal1 $bar_left [expr {$inverter_n_channel - 0.2}] $bar_right [expr {$inverter_n_channel + 0.2}]

finish seccds_tg
