namespace eval sweep {}

# the lines "NAME = VALUE" that a command bench printed, in its command.log. The only other
# lines allowed are the notes of a deck that ran again with the next integration setting.
proc sweep::log_figures {path} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^\S+\.sp: ngspice stopped early } $line]} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path: unparsed line: $line"
        }
        if {[dict exists $result $name]} {
            error "$path: $name printed twice"
        }
        dict set result $name $value
    }
    return $result
}

proc sweep::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no figure $name"
    }
    return [dict get $figures $name]
}

proc sweep::code {figures name path} {
    set value [figure $figures $name $path]
    if {![string is integer -strict $value] || $value < 0 || $value > 63} {
        error "$path: $name is not a code: $value"
    }
    return $value
}

# the one folder of a bench whose swept parameter equals step
proc sweep::folder {run bench corner param step} {
    set found [list]
    foreach path [glob -nocomplain -types d [file join $run spec $bench ${corner}_${param}_*]] {
        set value [string range [file tail $path] [string length ${corner}_${param}_] end]
        if {[string is double -strict $value] && abs($value - $step) < 1e-9} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] folders of $bench at $corner with $param = $step in $run"
    }
    return [lindex $found 0]
}

# swept value, searched code, f0_err_pct, balance code, searched minus balance, and whether the
# decisions at the balance code and above it held over the last windows
proc sweep::row {run corner param step} {
    set search [file join [folder $run search $corner $param $step] command.log]
    set balance [file join [folder $run balance $corner $param $step] command.log]
    set searched [log_figures $search]
    set static [log_figures $balance]
    set code [code $searched code $search]
    set error_pct [figure $searched f0_err_pct $search]
    set balance_code [code $static balance_code $balance]
    set steady [figure $static balance_steady $balance]
    if {$steady ni {0 1}} {
        error "$balance: balance_steady is neither 0 nor 1: $steady"
    }
    return [list $step $code $error_pct $balance_code [expr {$code - $balance_code}] $steady]
}

# prints the table and returns the number of steps that failed; a failed step prints its reason.
# With a reference step, each row also gives f0's shift from the reference's f0 in percent.
proc sweep::table {run corner param steps {reference ""}} {
    set failed 0
    set base ""
    if {$reference ne ""} {
        if {[catch {row $run $corner $param $reference} row]} {
            puts "reference $param = $reference failed: $row"
            return [llength $steps]
        }
        set base [lindex $row 2]
    }
    puts [format "%8s %9s %11s %8s %11s %7s%s" $param searched f0_err_pct balance difference steady \
        [expr {$base eq "" ? "" : "  shift_pct"}]]
    foreach step $steps {
        if {[catch {row $run $corner $param $step} row]} {
            puts [format "%8.2f  failed: %s" $step $row]
            incr failed
            continue
        }
        lassign $row step code error_pct balance_code difference steady
        set shift ""
        if {$base ne ""} {
            set shift [format " %+10.3f" [expr {100*((1 + $error_pct/100.0)/(1 + $base/100.0) - 1)}]]
        }
        puts [format "%8.2f %9d %+11.3f %8d %+11d %7s%s" $step $code $error_pct $balance_code \
            $difference [lindex {no yes} $steady] $shift]
    }
    return $failed
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv run corner param steps reference
    if {[llength $argv] ni {4 5}} {
        puts stderr "usage: tclsh benches/sweep.tcl RUN CORNER PARAMETER STEP,STEP,... \[REFERENCE\]"
        exit 2
    }
    puts "$run, $corner"
    if {[sweep::table $run $corner $param [split $steps ,] $reference]} {
        exit 1
    }
}
