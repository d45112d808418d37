# seccds layout drawing steps

# Work in the 5 nm database grid, whatever the rc file chose.
snap internal

# Convert um to 5 nm units
proc units {um} {
    return [expr {int(round($um * 200.0))}]
}

# Paint a rectangle given in um, its corners in either order
proc rect {layer x1 y1 x2 y2} {
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Paint vias with their metal pads, the cut last so that it keeps its type
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# Paint a via4 with its metal5 pad. Magic draws the 0.8 um cut with its 0.19 um
# metal4 enclosure.
proc via4 {x y {pad 1.6}} {
    square metal5 $x $y $pad
    square via4 $x $y 1.18
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Tie a unit's drain or source strip to its own ring on li. The contact sits sd um
# from the centre and the ring ring um from it.
proc tie_li {cx cy side sd ring {w 0.5}} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    set inner [expr {$cx + $sign * ($sd - 0.045)}]
    set outer [expr {$cx + $sign * ($ring + 0.005)}]
    set half [expr {min(0.25, $w / 2.0)}]
    rect li $inner [expr {$cy - $half}] $outer [expr {$cy + $half}]
}

# Join the units' ring metal into one line
proc ring_line {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc gate_via {cx y} {
    rect metal1 [expr {$cx - 0.2}] [expr {$y - 0.16}] [expr {$cx + 0.2}] [expr {$y + 0.16}]
    via1 $cx $y
}

# Label a net, or a port, on a metal rectangle given in um
proc net_label {name layer x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq {}} {set x2 $x1}
    if {$y2 eq {}} {set y2 $y1}
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    label $name c $layer
}

proc port_label {name layer x1 y1 {x2 {}} {y2 {}}} {
    net_label $name $layer $x1 $y1 $x2 $y2
    port make
}

# Generate a kit device well below the drawing and return its fixed box in um.
# Each device is made away from the others, because Magic drops a copy that
# lands on an identical one.
proc generate {device name args} {
    set spare -1000.0
    box values 0 [units $spare] 0 [units $spare]
    magic::gencell sky130::$device $name {*}$args
    select clear
    select cell $name
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select clear
    return [lmap value $fixed {expr {$value / 200.0}}]
}

# Move a placed cell by dx dy um
proc shift {name dx dy} {
    select cell $name
    if {$dx >= 0} {move e [units $dx]} else {move w [units [expr {-$dx}]]}
    if {$dy >= 0} {move n [units $dy]} else {move s [units [expr {-$dy}]]}
    select clear
}

# Return a placed cell's bounding box in um
proc cell_box {name} {
    select cell $name
    set bounds [select bbox]
    select clear
    return [lmap value $bounds {expr {$value / 200.0}}]
}

# Place a kit device with its fixed box centred on x y (um), turned by orient
# (N, FN, R90), and return the placed fixed box in um. Magic flips and turns a
# cell about its bounding box, which on some generators reaches past the fixed
# box on one side, so the fixed box is found again from the bounding box.
proc place {device name x y orient args} {
    set spare -1000.0
    lassign [generate $device $name {*}$args] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]

    # fixed box against the bounding box, before the turn
    lassign [cell_box $name] bx1 by1 bx2 by2
    set left [expr {0.0 - $bx1}]
    set right [expr {$bx2 - $width}]
    set bottom [expr {$spare - $by1}]

    select cell $name
    switch $orient {
        N   {}
        FN  {sideways}
        R90 {rotate 90}
        default {error "unknown orientation $orient"}
    }
    select clear
    lassign [cell_box $name] bx1 by1 bx2 by2

    # A flip mirrors the margins in x, and a clockwise quarter turn takes the
    # bottom margin to the left and the right margin to the bottom.
    switch $orient {
        N   {set fx [expr {$bx1 + $left}]; set fy [expr {$by1 + $bottom}]}
        FN  {set fx [expr {$bx1 + $right}]; set fy [expr {$by1 + $bottom}]}
        R90 {
            set fx [expr {$bx1 + $bottom}]
            set fy [expr {$by1 + $right}]
            lassign [list $height $width] width height
        }
    }
    shift $name [expr {$x - $fx - $width / 2.0}] [expr {$y - $fy - $height / 2.0}]
    return [list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# Write the GDS, then check the full rule deck and report the size. The GDS goes
# first, because the DRC check leaves Magic in an output style that drops layers.
proc finish {cell} {
    select top cell
    gds write $cell
    puts "$cell: wrote $cell.gds"

    puts "$cell: checking DRC"
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq {}} {set errors 0}
    puts "$cell: $errors DRC errors"
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "  $rule ([llength $boxes])"
        }
    }
    select top cell
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] x1 y1 x2 y2
    puts [format "%s: size %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    quit -noprompt
}
