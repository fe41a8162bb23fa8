# the whole IP at tt from a fresh clone: builds what the benches simulate, runs the search with
# the corner frequency at its code and the enable bench side by side, and prints a line as each
# phase starts and ends
source [file join [file dirname [info script]] sweep.tcl]

namespace eval job {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable start [clock milliseconds]
    variable out build/job
    variable config signoff/biquad.toml
}

proc job::say {text} {
    variable start
    puts [format {%6.0f s  %s} [expr {([clock milliseconds] - $start)/1000.0}] $text]
    flush stdout
}

proc job::build {name target} {
    variable root
    say "$name: started"
    if {[catch {exec make -s -C $root $target 2>@1} log]} {
        puts $log
        error "$name failed"
    }
    say "$name: ended"
}

# the four figures, from the lines that each bench printed into its run folder
proc job::results {out} {
    set result {}
    foreach {bench name} {search code search f0_khz search f0_err_pct enable t_settle_us} {
        set log [file join $out $bench spec $bench tt command.log]
        lappend result $name [sweep::figure [sweep::log_figures $log] $name $log]
    }
    return $result
}

# each bench in its own signoff sim, so each one's end is seen
proc job::launch {bench} {
    variable out
    variable config
    set pipe [open "|signoff sim $config $bench --corner tt --samples 0 --out $out/$bench 2>@1" r]
    fconfigure $pipe -blocking 0
    return $pipe
}

# phases of the search bench, seen as its decks appear in the run folder
proc job::watch {} {
    variable root
    variable out
    set search_dir [file join $root $out search spec search tt]
    set enable_dir [file join $root $out enable spec enable tt]
    set events [list \
        [file join $search_dir search.try1.sp] "search at tt: started (a whole-circuit transient of 11.6 us)" \
        [file join $search_dir ac.try1.sp] "search at tt: ended; corner frequency at the reached code: started" \
        [file join $enable_dir enable.try1.sp] "enable at tt: started (a whole-circuit transient of 15 us)"]
    set seen {}
    set running {}
    set text [dict create]
    foreach bench {search enable} {
        dict set running $bench [launch $bench]
        dict set text $bench ""
    }
    set last [clock seconds]
    while {[dict size $running] > 0} {
        after 2000
        foreach {path message} $events {
            if {$path ni $seen && [file exists $path]} {
                lappend seen $path
                say $message
                set last [clock seconds]
            }
        }
        dict for {bench pipe} $running {
            dict append text $bench [read $pipe]
            if {![eof $pipe]} {
                continue
            }
            fconfigure $pipe -blocking 1
            set failed [catch {close $pipe}]
            dict unset running $bench
            if {$failed} {
                puts [dict get $text $bench]
                error "$bench failed; its runs are in $out/$bench"
            }
            say [expr {$bench eq "search" ? "corner frequency at the reached code: ended" : "enable at tt: ended"}]
            set last [clock seconds]
        }
        if {[clock seconds] - $last >= 60} {
            say "running: [join [dict keys $running] {, }]"
            set last [clock seconds]
        }
    }
}

proc job::main {} {
    build "logic netlist" netlist
    build "layouts and extractions" extracted
    watch
    variable root
    variable out
    set figures [results [file join $root $out]]
    say "done"
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch job::main message]} {
        puts stderr "job: $message"
        exit 1
    }
}
