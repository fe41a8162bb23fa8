# drain loop gain of gm2 in the biquad by a broken loop; with step_mv set by the corner (signoff
# sim --at step_mv=5), a step of vtune also checks the phase margin from the drain's overshoot
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval reg {
    variable wanted {pm_deg gain_500k_db unity_mhz}

    # the break: the gate of the plus side's cascode, which loop A drives
    variable device xm3p
    variable pin 1
    variable node gatep
}

# spice lines with continuations joined and comments dropped
proc reg::lines {text} {
    set out [list]
    foreach line [split $text \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {
                error "continuation line with nothing before it: $line"
            }
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
        } else {
            lappend out [regsub -all {\s+} $line " "]
        }
    }
    return $out
}

# ports and body lines of one subcircuit; a cell listed twice must be the same both times
proc reg::subckt {lines name} {
    set found [list]
    set inside 0
    foreach line $lines {
        set words [split [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
            set ports [lrange [split $line] 2 end]
            set body [list]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
            lappend found [list $ports $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    if {![llength $found]} {
        error "subcircuit $name not found"
    }
    if {[llength [lsort -unique $found]] > 1} {
        error "subcircuit $name is defined [llength $found] times, and the copies differ"
    }
    return [lindex $found 0]
}

# model of an instance line: its last word that is not a parameter
proc reg::model {words} {
    for {set i [expr {[llength $words] - 1}]} {$i > 0} {incr i -1} {
        if {[string first = [lindex $words $i]] < 0} {
            return $i
        }
    }
    return -1
}

# one instance of the model from becomes model to, with nodes appended
proc reg::retarget {body from to nodes} {
    set hits 0
    set out [list]
    foreach line $body {
        set words [split $line]
        set i [model $words]
        if {[string index [string tolower $line] 0] eq "x" && $i > 0
                && [string equal -nocase [lindex $words $i] $from]} {
            set words [concat [lrange $words 0 $i-1] $nodes [list $to] [lrange $words $i+1 end]]
            incr hits
        }
        lappend out [join $words]
    }
    if {$hits != 1} {
        error "expected one instance of $from, found $hits"
    }
    return $out
}

proc reg::format_subckt {name ports body} {
    return [join [concat [list ".subckt $name [join $ports]"] $body [list ".ends $name"]] \n]
}

# copies of rb_gm and rb_ota with the break brought out as two ports, loop_drive (loop A's
# output) and loop_gate (the cascode's gate)
proc reg::break_ota {cells} {
    variable device
    variable pin
    variable node
    lassign [subckt $cells rb_gm] ports body
    set hits 0
    set others 0
    set out [list]
    foreach line $body {
        set words [split $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            set at [expr {$pin + 1}]
            if {![string equal -nocase [lindex $words $at] $node]} {
                error "$device has [lindex $words $at] at pin $pin, not $node"
            }
            lset words $at loop_gate
            incr hits
        } elseif {[lsearch -exact -nocase [lrange $words 1 end] $node] >= 0} {
            incr others
        }
        lappend out [join $words]
    }
    if {$hits != 1} {
        error "expected one $device in rb_gm, found $hits"
    }
    if {!$others} {
        error "nothing in rb_gm drives $node besides $device"
    }
    set text [list [format_subckt rb_gm_loop [concat $ports $node loop_gate] $out]]

    lassign [subckt $cells rb_ota] ports body
    lappend text [format_subckt rb_ota_loop [concat $ports loop_drive loop_gate] \
        [retarget $body rb_gm rb_gm_loop {loop_drive loop_gate}]]
    return $text
}

# an extracted cell is flat: the fingers of its plus cascode are the devices with gate xgm_gatep
# and a diffusion on outp; extra nets of the cell come out as ports after the break
proc reg::break_flat {cells {cell rb_ota} {extra {}}} {
    lassign [subckt $cells $cell] ports body
    set hits 0
    set others 0
    set found {}
    set out [list]
    foreach line $body {
        set words [split $line]
        if {[string tolower [string index $line 0]] in {x m}
                && [string equal -nocase [lindex $words 2] xgm_gatep]
                && ([string equal -nocase [lindex $words 1] outp]
                    || [string equal -nocase [lindex $words 3] outp])} {
            lset words 2 loop_gate
            incr hits
        } elseif {[lsearch -exact -nocase [lrange $words 1 end] xgm_gatep] >= 0} {
            incr others
        }
        foreach net $extra {
            if {[lsearch -exact -nocase [lrange $words 1 end] $net] >= 0} {
                dict set found $net 1
            }
        }
        lappend out [join $words]
    }
    if {!$hits} {
        error "no device with gate xgm_gatep and a diffusion on outp in $cell"
    }
    if {!$others} {
        error "nothing in $cell drives xgm_gatep besides the cascode"
    }
    foreach net $extra {
        if {![dict exists $found $net]} {
            error "$cell has no net $net"
        }
    }
    return [list [format_subckt ${cell}_loop [concat $ports xgm_gatep loop_gate $extra] $out]]
}

# rb_ota_loop from the schematic, where rb_ota holds rb_gm, or from a flat extraction
proc reg::break_any {cells} {
    lassign [subckt $cells rb_ota] ports body
    if {[llength [lsearch -all -nocase -regexp $body {\srb_gm(\s|$)}]]} {
        return [break_ota $cells]
    }
    return [break_flat $cells]
}

# the same, with a copy of rb_biquad that uses it for the instance xgm2 alone
proc reg::break_loop {cells biquad} {
    set text [break_any $cells]
    lassign [subckt $biquad rb_biquad] ports body
    set xgm2 [lsearch -all -inline -nocase -regexp $body {^xgm2 }]
    if {[llength $xgm2] != 1} {
        error "expected one xgm2 in rb_biquad, found [llength $xgm2]"
    }
    set others [lsearch -all -inline -nocase -not -regexp $body {^xgm2 }]
    set broken [retarget $xgm2 rb_ota rb_ota_loop {loop_drive loop_gate}]
    lappend text [format_subckt rb_biquad_loop [concat $ports loop_drive loop_gate] [concat $others $broken]]
    return "[join $text \n\n]\n"
}

proc reg::slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# percent overshoot of a second-order closed loop to its damping, then to the phase margin of
# its two-pole open loop
proc reg::margin_from_overshoot {overshoot_pct} {
    if {$overshoot_pct <= 0 || $overshoot_pct >= 100} {
        error "overshoot of $overshoot_pct % has no second-order damping"
    }
    set a [expr {-log($overshoot_pct / 100.0)}]
    set zeta [expr {$a / sqrt(acos(-1)**2 + $a**2)}]
    set pm [expr {atan(2*$zeta / sqrt(sqrt(1 + 4*$zeta**4) - 2*$zeta**2))}]
    return [expr {$pm * 180 / acos(-1)}]
}

# a margin outside 180 deg either way comes from a wrapped phase or a positive loop
proc reg::loop_figures {figures} {
    variable wanted
    ngspice::require $figures $wanted
    set pm [dict get $figures pm_deg]
    if {$pm <= -180 || $pm >= 180} {
        error "phase margin of $pm deg is outside -180 to 180"
    }
    if {[dict get $figures unity_mhz] <= 0} {
        error "unity-gain frequency of [dict get $figures unity_mhz] MHz"
    }
    return $figures
}

proc reg::loop {dir} {
    set root $::ngspice::root
    set cells [lines [slurp $::env(SIGNOFF_NETLIST)]]
    if {[catch {subckt $cells rb_biquad}]} {
        set biquad [lines [slurp [file join $root spice/rb_biquad.spice]]]
    } else {
        set biquad $cells
    }
    set fd [open [file join $dir reg_loop.spice] w]
    puts -nonewline $fd [break_loop $cells $biquad]
    close $fd
    return [loop_figures [ngspice::run $dir [ngspice::compose $dir reg_loop benches/reg_loop.sp {}]]]
}

proc reg::step {dir} {
    set figures [ngspice::run $dir [ngspice::compose $dir reg_step benches/reg_step.sp {}]]
    ngspice::require $figures {overshoot_pct step_seen_mv}
    dict set figures step_pm_deg [margin_from_overshoot [dict get $figures overshoot_pct]]
    return $figures
}

proc reg::main {} {
    variable wanted
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set figures [loop $dir]
    foreach name $wanted {
        puts "$name = [dict get $figures $name]"
    }
    if {[info exists ::env(SIGNOFF_STEP_MV)]} {
        set figures [step $dir]
        foreach name {step_seen_mv overshoot_pct step_pm_deg} {
            puts "$name = [dict get $figures $name]"
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {reg::main} message]} {
        puts stderr $message
        exit 1
    }
}
