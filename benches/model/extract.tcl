# Model parameters from block simulations

namespace eval model {
    variable pi 3.141592653589793
    variable ports {pin_a ref_a pin_b ref_b c2_a c2_b s n3}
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
# C1a, C1b, C2 and C3 are the couplings across each capacitor. Island a's load is
# ref_a's capacitance to ground, and c2_a's goes with C2's plate A', which joins S
# in phi3; likewise for island b.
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
        c1a {pin_a ref_a} c1b {pin_b ref_b} c2 {c2_a c2_b} c3 {s n3}]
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
    foreach {name port} {cpa ref_a cpa2 c2_a cpb ref_b cpb2 c2_b cs s} {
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
    set net_port {}
    foreach port $ports net [lrange $nodes 0 7] {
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

# Add the top level's loads to the array's island and summing-node loads
proc model::with_top_loads {array loads} {
    foreach {name port} {cpa ref_a cpa2 c2_a cpb ref_b cpb2 c2_b cs s} {
        dict set array $name [expr {[dict get $array $name] + [dict get $loads $port]}]
    }
    return $array
}

# OTA gain from the autozero loop, which is at unity feedback, and the closed-loop
# time constants of the phi3 and autozero loops, from the stability bench
# The phi3 loop's own gain at 1 Hz is not used, because its bench holds the summing
# node's level through 1 Tohm, which lowers the gain there.
proc model::loops {figures} {
    variable pi
    set f [pick $figures {ota_a0_db phi3_ugf_hz ota_ugf_hz}]
    dict with f {
        if {$phi3_ugf_hz <= 0 || $ota_ugf_hz <= 0} {
            error "a loop has no positive unity-gain frequency"
        }
        return [dict create \
            ota_gain [expr {10.0 ** ($ota_a0_db / 20.0)}] \
            tau_amplify [expr {1.0 / (2.0 * $pi * $phi3_ugf_hz)}] \
            tau_autozero [expr {1.0 / (2.0 * $pi * $ota_ugf_hz)}]]
    }
}

# Output offset that Saz and S3r leave, from the charge that they put on C3
# C3's voltage (S less N3) grows by the charge over C3, and VOUT = V(S) - V(C3) in phi3.
proc model::offset_left {figures c3} {
    set charge [expr {[dict get [pick $figures float_fc] float_fc] * 1e-15}]
    return [expr {-$charge / $c3}]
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

# Write a runnable deck: the title, the sign-off header and netlist, then the body
proc model::deck {path root cells header netlist target} {
    set body [flatten $path $root $cells]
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
        c1a C1A c1b C1B c2 C2 c3 C3 cpa CPA cpb CPB cpa2 CPA2 cpb2 CPB2 cs CS
        ota_gain OTA_GAIN tau_amplify TAU_AMPLIFY tau_autozero TAU_AUTOZERO
        vos_ota VOS_OTA vos_buf VOS_BUF vos_left VOS_LEFT
        idd_disabled IDD_DISABLED idd_enabled IDD_ENABLED q_gate Q_GATE t_start T_START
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
