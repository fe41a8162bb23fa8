namespace eval ngspice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# figures are printed by the decks as "fig NAME = VALUE"
proc ngspice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^fig\s+(.*)$} [string trim $line] -> rest]} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $rest -> name value]} {
            error "unreadable figure line: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
        if {[dict exists $result $name]} {
            error "figure $name printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc ngspice::require {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name missing"
        }
    }
}

# ngspice reports most deck faults on lines that start with "Error" and still exits 0
proc ngspice::check_log {text} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M} $line] || [string match "*measure*failed*" $line]
                || [string match "*timestep too small*" $line]} {
            error "ngspice: $line"
        }
    }
}

proc ngspice::spiceinit {dir} {
    variable root
    set pdk $::env(PDK_ROOT)/ihp-sg13g2
    set fd [open [file join $dir .spiceinit] w]
    puts $fd "set num_threads=1"
    puts $fd "set ng_nomodcheck"
    puts $fd "set norefvalue"
    puts $fd "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fd "osdi $pdk/libs.tech/ngspice/osdi/$model.osdi"
    }
    puts $fd "setcs sourcepath = ( \$sourcepath $root )"
    close $fd
}

# whether the netlist holds an rb_ota with no rb_gm instance in it
proc ngspice::flat_ota {netlist} {
    set fd [open $netlist]
    set text [read $fd]
    close $fd
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "rb_ota"}]
            incr found $inside
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index [lindex $words 0] 0] eq "x" && [lindex $words end] eq "rb_gm"} {
            return 0
        }
    }
    return [expr {$found > 0}]
}

# a deck body is a plain deck: its title line is replaced, the corner's header, the leaf
# cells, the kit's standard cells and the given parameters go in front of the rest
proc ngspice::compose {dir name body params} {
    variable root
    set fd [open [file join $root $body]]
    set lines [split [read $fd] \n]
    close $fd
    set out [list "$name at $::env(SIGNOFF_CORNER)"]
    lappend out ".include $::env(SIGNOFF_HEADER)"

    # a later .param silently overrides an earlier one, so a default goes in only where the
    # corner's header does not sweep it
    set fd [open $::env(SIGNOFF_HEADER)]
    set header [read $fd]
    close $fd
    foreach {param value} {ibias_ua 10 fclk_mhz 1 duty 0.5 cload_pf 1} {
        if {![regexp -nocase -line "^\\s*\\.param\\M.*\\m${param}\\s*=" $header]} {
            lappend out ".param $param=$value"
        }
    }

    # an extracted rb_ota is flat, and its inner net xgm/drainp is named xgm_drainp
    if {[flat_ota $::env(SIGNOFF_NETLIST)]} {
        set lines [lmap line $lines {string map {xgm.drain xgm_drain} $line}]
    }

    lappend out ".include $::env(SIGNOFF_NETLIST)"
    lappend out ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    dict for {key value} $params {
        lappend out ".param $key=$value"
    }
    set deck [file join $dir $name.sp]
    set fd [open $deck w]
    puts $fd [join [concat $out [lrange $lines 1 end]] \n]
    close $fd
    return $deck
}

# runs a deck in dir and returns ngspice's exit message ("" on success) and its log
proc ngspice::simulate {dir deck} {
    set log [file rootname $deck].log
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        if {$message eq ""} {
            set message "exit status nonzero"
        }
    } else {
        set message ""
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    return [list $message $text]
}

proc ngspice::judge {deck message text} {
    if {$message ne ""} {
        error "ngspice failed on $deck: $message"
    }
    check_log $text
    return [figures $text]
}

proc ngspice::run {dir deck} {
    lassign [simulate $dir $deck] message text
    return [judge $deck $message $text]
}

# Now and then the kit's models drive a whole-circuit transient to a NaN solution, and ngspice
# stops with "timestep too small", and the operating point of the analog core can fail the same
# way (doc/failures.rst). A deck runs with the first integration setting of a fixed list (options,
# and the maximum step of its tran line where one is given); only when ngspice stops that way
# does the same deck run again with the next. Every attempt keeps its deck and log; any other
# fault, or the last attempt stopping too, fails the bench.
namespace eval ngspice {
    variable ladders {
        whole {
            {"method=gear reltol=1e-4 rshunt=1e13 klu" 20n}
            {"method=gear reltol=1e-4 rshunt=1e13" 20n}
            {"method=gear reltol=1e-4 rshunt=1e13 klu" 7n}
            {"method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e12 klu" 7n}
            {"method=gear reltol=1e-4 rshunt=1e13 klu" 13n}
            {"method=gear reltol=1e-4 rshunt=1e13 klu" 3n}
        }
        analog {
            {"method=gear reltol=1e-4 rshunt=1e10" ""}
            {"method=gear reltol=1e-4 klu" ""}
        }
        noise {
            {"method=gear reltol=1e-4 rshunt=1e10" ""}
            {"method=gear reltol=1e-4 rshunt=1e11" ""}
        }
        timer {
            {"method=gear reltol=1e-4 klu" 2n}
            {"method=gear reltol=1e-4" 2n}
            {"method=gear reltol=1e-4 klu" 1n}
        }
    }
}

proc ngspice::stopped_early {text} {
    return [regexp -nocase {timestep too small} $text]
}

# the deck's own .options line, and the maximum step of its tran line when one is given, are replaced
proc ngspice::with_setting {text options tmax} {
    set out [list]
    set found_options 0
    set found_tran 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.options\s} $line]} {
            # a deck that sets its own rshunt keeps it: the power-down bench measures nanoamperes
            if {[regexp -nocase {\mrshunt=(\S+)} $line -> own]} {
                if {![regsub -nocase {\mrshunt=\S+} $options "rshunt=$own" options]} {
                    append options " rshunt=$own"
                }
            }
            lappend out ".options $options"
            incr found_options
        } elseif {$tmax ne "" && [regexp -nocase {^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> step stop start max rest]} {
            lappend out "tran $step $stop $start $tmax$rest"
            incr found_tran
        } else {
            lappend out $line
        }
    }
    if {$found_options != 1 || ($tmax ne "" && $found_tran != 1)} {
        error "deck needs one .options line, and one tran line with a maximum step"
    }
    return [join $out \n]
}

proc ngspice::run_ladder {dir deck {kind whole}} {
    variable ladders
    set fd [open $deck]
    set text [read $fd]
    close $fd
    set stem [file rootname $deck]
    set attempt 0
    foreach setting [dict get $ladders $kind] {
        lassign $setting options tmax
        incr attempt
        set try $stem.try$attempt.sp
        set fd [open $try w]
        puts $fd [with_setting $text $options $tmax]
        close $fd
        lassign [simulate $dir $try] message out
        if {[stopped_early $out]} {
            puts stderr "[file tail $try]: ngspice stopped early with .options $options"
            continue
        }
        return [list $attempt [judge $try $message $out]]
    }
    error "ngspice stopped early on [file tail $deck] with every integration setting"
}
