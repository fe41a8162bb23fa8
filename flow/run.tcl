set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 rb_cal base]
set reports [file join $work reports ihp-sg13g2 rb_cal base]
set logs [file join $work logs ihp-sg13g2 rb_cal base]
set log [file join $work run.log]
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners [list \
    slow [file join $lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { fail "missing $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# a metric from a stage's json
proc metric {path name} {
    set found [regexp -all -inline "\"$name\": *(-?\[0-9\]+)" [slurp $path]]
    if {![llength $found]} { fail "no $name in $path" }
    return [lindex $found end]
}

# abc hangs with a long TMPDIR or a dumb terminal
set ::env(TMPDIR) /tmp
set ::env(TERM) xterm

file delete -force $work
file mkdir $work
set start [clock seconds]

# stock flow, to the final report
set make [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish drc]
if {[catch {exec {*}$make >& $log} message]} {
    fail "flow failed ($message), see $log"
}

# violations
set route_drc [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set listed [regexp -all -line {^\s*violation type:} [slurp [file join $reports 5_route_drc.rpt]]]
if {$listed != $route_drc} { fail "5_route_drc.rpt lists $listed, the metric says $route_drc" }
set antenna_nets [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]
set final [file join $logs 6_report.json]
set drv 0
foreach name {max_slew max_cap max_fanout} {
    incr drv [metric $final finish__timing__drv__$name]
}
# kit deck on the gds; density is filled at chip level
set lyrdb [slurp [file join $reports 6_drc.lyrdb]]
set density {}
foreach {-> name text} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $lyrdb] {
    if {[regexp -nocase {density|coverage} $text]} { lappend density '$name' }
}
if {![llength $density]} { fail "no rule categories in 6_drc.lyrdb" }
set deck 0
set skipped 0
foreach {-> category} [regexp -all -inline {<item>\s*<tags/>\s*<category>([^<]*)</category>} $lyrdb] {
    if {$category in $density} { incr skipped } else { incr deck }
}
if {[regexp -all {<item>} $lyrdb] != $deck + $skipped} { fail "unread items in 6_drc.lyrdb" }
set violations [expr {$route_drc + $antenna_nets + $drv + $deck}]

# slacks, one corner at a time
set ::env(RB_ODB) [file join $results 6_final.odb]
set ::env(RB_SPEF) [file join $results 6_final.spef]
set ::env(RB_SDC) [file join $root flow constraint.sdc]
set setup ""
set hold ""
foreach {corner liberty} $corners {
    set ::env(RB_LIB) $liberty
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit \
            [file join $root flow sta.tcl] >& $sta_log} message]} {
        fail "timing at $corner failed ($message), see $sta_log"
    }
    set text [slurp $sta_log]
    if {![regexp -line {^rb_setup (-?[0-9.eE+-]+)$} $text -> corner_setup]
            || ![regexp -line {^rb_hold (-?[0-9.eE+-]+)$} $text -> corner_hold]
            || ![string is double -strict $corner_setup]
            || ![string is double -strict $corner_hold]} {
        fail "no slack in $sta_log"
    }
    if {abs($corner_setup) > 1e6 || abs($corner_hold) > 1e6} {
        fail "unconstrained slack at $corner, see $sta_log"
    }
    set setup [expr {$setup eq "" ? $corner_setup : min($setup, $corner_setup)}]
    set hold [expr {$hold eq "" ? $corner_hold : min($hold, $corner_hold)}]
    set fd [open $log a]
    puts $fd "$corner: setup $corner_setup ns, hold $corner_hold ns"
    close $fd
}

set fd [open $log a]
puts $fd "route drc $route_drc, antenna nets $antenna_nets, drv $drv, deck $deck, density $skipped"
puts $fd "run time [expr {[clock seconds] - $start}] s"
close $fd

puts "violations = $violations"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
