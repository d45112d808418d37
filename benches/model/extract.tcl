# Model parameters from block simulations

namespace eval model {
    variable pi 3.141592653589793
    variable ports {pin_a ref_a pin_b ref_b c2_a c2_b s n3 c3z_s c3z_n}
    variable controls {phi1a phi1a_bot phi1b phi1b_bot phi2 phi3 phi_az phi_c2 zmode}
}

# Collect the 'name = number' lines of a simulation log
# A line that names a figure and is not followed by a number is an error, and so is
# a name printed twice, so that a failed or repeated measure is never taken.
proc model::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "'$name' is followed by '$value', not a number"
        }
        if {[dict exists $result $name]} {
            error "'$name' was printed twice"
        }
        dict set result $name $value
    }
    return $result
}

# Pick the named figures, each required
proc model::pick {figures names} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no '$name' in the simulation log"
        }
        dict set result $name [dict get $figures $name]
    }
    return $result
}

# Capacitor array from its capacitance matrix
# C1a, C1b, C2, C3 and C3z are the couplings across each capacitor. Island a's load
# is ref_a's capacitance to ground, and c2_a's goes with C2's plate A', which joins S
# in phi3; likewise for island b. C3z's capm plate (c3z_s) joins S in the impedance
# mode, so its load is kept as cz.
proc model::capacitances {figures} {
    variable ports
    set names {}
    foreach driven $ports {
        foreach held $ports {
            if {$held ne $driven} { lappend names cap_${driven}_$held }
        }
        lappend names cap_${driven}_ground
    }
    set c [pick $figures $names]
    set coupling [dict create \
        c1a {pin_a ref_a} c1b {pin_b ref_b} c2 {c2_a c2_b} c3 {s n3} c3z {c3z_s c3z_n}]
    set result {}
    dict for {name pair} $coupling {
        lassign $pair first second
        set forward [dict get $c cap_${first}_$second]
        set backward [dict get $c cap_${second}_$first]
        if {$forward <= 0 || abs($forward - $backward) > 1e-3 * $forward} {
            error [format "%s reads %.4g F one way and %.4g F the other" $name $forward $backward]
        }
        dict set result $name [expr {0.5 * ($forward + $backward)}]
    }
    foreach {name port} {cpa ref_a cpa2 c2_a cpb ref_b cpb2 c2_b cs s cz c3z_s} {
        set value [dict get $c cap_${port}_ground]
        if {$value < -1e-18} {
            error [format "%s reads a negative load of %.4g F" $port $value]
        }
        dict set result $name [expr {max($value, 0.0)}]
    }
    return $result
}

# Loads that the top level adds to the array's nodes
# Every switch terminal and capacitor to VSS on a node of the array inside
# seccds_core is counted, each switch terminal with the open switch's load.
proc model::top_loads {text terminal} {
    if {![regexp -nocase {\.subckt\s+seccds_core\s.*?\.ends} $text core]} {
        error "no seccds_core in the top level"
    }
    set core [string map [list "\n+" " "] $core]
    if {![regexp -nocase -line {^xcaps\s+(.*)\s+seccds_caps\s*$} $core -> nodes]} {
        error "seccds_core has no seccds_caps instance"
    }
    variable ports
    if {[llength $nodes] != [llength $ports] + 1} {
        error "seccds_caps has [llength $nodes] nodes in seccds_core, expected [expr {[llength $ports] + 1}]"
    }
    set net_port {}
    foreach port $ports net [lrange $nodes 0 end-1] {
        dict set net_port [string tolower $net] $port
    }
    set loads {}
    foreach port $ports { dict set loads $port 0.0 }
    foreach line [split $core \n] {
        set fields [string tolower $line]
        set nets {}
        set value 0.0
        if {[regexp {^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+seccds_tg\s*$} $fields -> a b]} {
            set nets [list $a $b]
            set value $terminal
        } elseif {[regexp {^c\S+\s+(\S+)\s+vss\s+(\S+)\s*$} $fields -> net text_value]} {
            if {![regexp {^([0-9.]+(?:e-?[0-9]+)?)(f|p)?$} $text_value -> number unit]} {
                error "unread capacitor value $text_value on $net"
            }
            set nets [list $net]
            set value [expr {$number * ($unit eq "f" ? 1e-15 : ($unit eq "p" ? 1e-12 : 1.0))}]
        }
        foreach net $nets {
            if {[dict exists $net_port $net]} {
                set port [dict get $net_port $net]
                dict set loads $port [expr {[dict get $loads $port] + $value}]
            }
        }
    }
    return $loads
}

# Switches on each control of the top level
# The hold switches run from the mode inverter's output (zmode_b), so they count
# with ZMODE. A switch on any other net is an error, since the model would not
# charge its edges.
proc model::gate_counts {text} {
    variable controls
    if {![regexp -nocase {\.subckt\s+seccds_core\s.*?\.ends} $text core]} {
        error "no seccds_core in the top level"
    }
    set core [string map [list "\n+" " "] $core]
    set counts {}
    foreach control $controls { dict set counts gates_$control 0 }
    foreach line [split [string tolower $core] \n] {
        if {![regexp {^(x\S+)\s+\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+seccds_tg\s*$} $line -> name control]} continue
        if {$control eq "zmode_b"} { set control zmode }
        if {$control ni $controls} {
            error "switch $name is on $control, which the model does not drive"
        }
        dict incr counts gates_$control
    }
    dict for {name count} $counts {
        if {$count == 0} {
            error "no switch on [string range $name 6 end] in seccds_core"
        }
    }
    return $counts
}

# Charge of one switch's control edge, from the supply bench's PHI3 edge
proc model::switch_charge {supply gates} {
    set q_edge [dict get [pick $supply q_edge] q_edge]
    set switches [dict get [pick $gates gates_phi3] gates_phi3]
    set result [dict remove $supply q_edge]
    dict set result q_gate [expr {$q_edge / $switches}]
    return $result
}

# Add the top level's loads to the array's island and summing-node loads
# The mode switches' terminals on S count in both modes, and those on c3z_s
# (xsz_s and the hold switch xszh_s) join S with C3z in the impedance mode.
proc model::with_top_loads {array loads} {
    foreach {name port} {cpa ref_a cpa2 c2_a cpb ref_b cpb2 c2_b cs s cz c3z_s} {
        dict set array $name [expr {[dict get $array $name] + [dict get $loads $port]}]
    }
    return $array
}

# OTA gain from the autozero loop, which is at unity feedback, and the closed-loop
# time constants of the phi3 loop in each mode and of the autozero loop, from the
# stability bench
# The phi3 loops' own gains at 1 Hz are not used, because the bench holds the
# summing node's level through 1 Tohm, which lowers the gain there.
proc model::loops {figures} {
    variable pi
    set f [pick $figures {ota_a0_db phi3_ugf_hz phi3_z_ugf_hz ota_ugf_hz}]
    dict with f {
        if {$phi3_ugf_hz <= 0 || $phi3_z_ugf_hz <= 0 || $ota_ugf_hz <= 0} {
            error "a loop has no positive unity-gain frequency"
        }
        return [dict create \
            ota_gain [expr {10.0 ** ($ota_a0_db / 20.0)}] \
            tau_amplify [expr {1.0 / (2.0 * $pi * $phi3_ugf_hz)}] \
            tau_amplify_z [expr {1.0 / (2.0 * $pi * $phi3_z_ugf_hz)}] \
            tau_autozero [expr {1.0 / (2.0 * $pi * $ota_ugf_hz)}]]
    }
}

# Gain magnitude of the capacitor ratio alone, C1 C2/(C3 (2 C2 + C1)) with C1 the
# mean of C1a and C1b, and C3 + C3z as the feedback in the impedance mode
proc model::ratio_gain {array impedance} {
    set c [pick $array {c1a c1b c2 c3 c3z}]
    dict with c {
        set c1 [expr {0.5 * ($c1a + $c1b)}]
        set feedback [expr {$impedance ? $c3 + $c3z : $c3}]
        return [expr {$c1 * $c2 / ($feedback * (2.0 * $c2 + $c1))}]
    }
}

# Output offset that Saz and S3r leave, from the charge that they put on C3
# C3's voltage (S less N3) grows by the charge over C3, and VOUT = V(S) - V(C3) in phi3.
proc model::offset_left {figures c3} {
    set charge [expr {[dict get [pick $figures float_fc] float_fc] * 1e-15}]
    return [expr {-$charge / $c3}]
}

# Require a model reading to lie within the tolerance of the model's own settled value
# A reading that strays shows that the sequencer did not sample, transfer or amplify
# as the model's equations assume.
proc model::check_settled {run name expected_name tolerance} {
    set values [pick $run [list $name $expected_name]]
    set reading [dict get $values $name]
    set expected [dict get $values $expected_name]
    if {abs($reading - $expected) > $tolerance} {
        error [format "%s is %.9f V where the model settles at %.9f V" $name $reading $expected]
    }
}

# Difference of two output levels, in mV
proc model::diff_mv {model_v transistor_v} {
    return [expr {abs($model_v - $transistor_v) * 1e3}]
}

# Inline a deck's includes below the project root, leaving out every file that
# defines one of the given cells, since the sign-off netlist carries those
proc model::flatten {path root cells} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach cell $cells {
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            return ""
        }
    }
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            set inner [expr {[file pathtype $name] eq "relative" ? [file join $root $name] : $name}]
            if {![file readable $inner]} {
                error "$path includes $name, which cannot be read"
            }
            lappend result [flatten $inner $root $cells]
            continue
        }
        lappend result [string map [list {$ROOT} $root] $line]
    }
    return [join $result \n]
}

# Point each d_cosim file through a link in the deck's folder. ngspice lowercases a
# .model line, sim_args too, so a path with capitals would name no file; the links
# are named cosim1, cosim2, ... and the text gets them as ./cosim1 and so on.
proc model::link_cosim {text folder} {
    set count 0
    set result {}
    set rest $text
    while {[regexp -indices {sim_args=\["([^"]+)"\]} $rest whole file]} {
        set name [string range $rest {*}$file]
        if {![file readable $name]} {
            error "sim_args names $name, which cannot be read"
        }
        incr count
        set link [file join $folder cosim$count]
        file delete $link
        file link -symbolic $link [file normalize $name]
        append result [string range $rest 0 [expr {[lindex $file 0] - 1}]] ./cosim$count
        set rest [string range $rest [expr {[lindex $file 1] + 1}] end]
    }
    return $result$rest
}

# Write a runnable deck: the title, the sign-off header and netlist, then the body
proc model::deck {path root cells header netlist target} {
    set body [link_cosim [flatten $path $root $cells] [file dirname $target]]
    set lines [split $body \n]
    set text [join [list [lindex $lines 0] ".include $header" ".include $netlist" \
        {*}[lrange $lines 1 end]] \n]
    set channel [open $target w]
    puts $channel $text
    close $channel
}

# Parameter list of the model, as the testbench's define
proc model::parameter_define {parameters} {
    set names {
        c1a C1A c1b C1B c2 C2 c3 C3 c3z C3Z cpa CPA cpb CPB cpa2 CPA2 cpb2 CPB2 cs CS cz CZ
        ota_gain OTA_GAIN tau_amplify TAU_AMPLIFY tau_amplify_z TAU_AMPLIFY_Z tau_autozero TAU_AUTOZERO
        vos_ota VOS_OTA vos_buf VOS_BUF vos_left VOS_LEFT
        idd_disabled IDD_DISABLED idd_enabled IDD_ENABLED q_gate Q_GATE t_start T_START
        gates_phi1a GATES_PHI1A gates_phi1a_bot GATES_PHI1A_BOT gates_phi1b GATES_PHI1B
        gates_phi1b_bot GATES_PHI1B_BOT gates_phi2 GATES_PHI2 gates_phi3 GATES_PHI3
        gates_phi_az GATES_PHI_AZ gates_phi_c2 GATES_PHI_C2 gates_zmode GATES_ZMODE
    }
    set items {}
    foreach {key name} $names {
        if {![dict exists $parameters $key]} {
            error "model parameter $key was not measured"
        }
        lappend items [format ".%s(%.9g)" $name [dict get $parameters $key]]
    }
    return "`define SECCDS_MODEL_PARAMETERS [join $items {, }]"
}
