namespace eval rules {
    variable deck [file join [file dirname [file normalize [info script]]] rules.drc]
    variable names {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
}

# runs the deck on one cell and returns its report
proc rules::run {gds top report} {
    variable deck
    if {![file isfile $gds]} {
        error "missing input: $gds"
    }
    if {![file readable $gds]} {
        error "unreadable input: $gds"
    }
    # Give KLayout absolute paths and remove the old report first: it resolves a relative report
    # path against the layout's folder, and exits 0 when it fails to save the report.
    set gds [file normalize $gds]
    set report [file normalize $report]
    file delete $report
    if {[catch {exec klayout -b -r $deck -rd gds=$gds -rd top=$top -rd report=$report 2>@1} log]} {
        error "klayout failed on $gds:\n$log"
    }
    if {![file isfile $report]} {
        error "klayout wrote no report for $gds:\n$log"
    }
    set fd [open $report]
    set text [read $fd]
    close $fd
    return $text
}

# reads a report into a list of {rule x y}, with x and y the centre of each marker in um
proc rules::parse {text top} {
    variable names
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>.*</report-database>\s*$} $text]} {
        error "unreadable report"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> reported] || $reported ne $top} {
        error "report is not of cell $top"
    }
    set categories [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $text]
    set present {}
    foreach {-> name} $categories {
        lappend present $name
    }
    foreach name $names {
        if {$name ni $present} {
            error "report has no result for $name"
        }
    }
    set violations {}
    foreach {-> item} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule] || $rule ni $names} {
            error "report item of unknown rule: $item"
        }
        set xs {}
        set ys {}
        foreach value [regexp -all -inline {<value>[^<]*</value>} $item] {
            foreach {-> x y} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} $value] {
                lappend xs $x
                lappend ys $y
            }
        }
        if {![llength $xs]} {
            error "report item of $rule has no location"
        }
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        lappend violations [list $rule $x $y]
    }
    if {[llength $violations] != [regexp -all {<item>} $text]} {
        error "unreadable report item"
    }
    return $violations
}

proc rules::summary {violations} {
    variable names
    set counts {}
    foreach name $names {
        dict set counts $name 0
    }
    foreach violation $violations {
        dict incr counts [lindex $violation 0]
    }
    set words {}
    dict for {name count} $counts {
        lappend words "$name $count"
    }
    return "violations: [join $words {, }]; total [llength $violations]"
}

# prints one line per violation and the summary; 0 clean, 1 violations, 2 no result
proc rules::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh layout/rules.tcl GDS TOP ?REPORT?"
        return 2
    }
    lassign $arguments gds top report
    if {$report eq ""} {
        set report [file rootname $gds].rules.lyrdb
    }
    if {[catch {parse [run $gds $top $report] $top} violations]} {
        puts stderr "rules: $violations"
        return 2
    }
    foreach violation $violations {
        lassign $violation rule x y
        puts [format "%-6s at %.3f %.3f um" $rule $x $y]
    }
    puts [summary $violations]
    expr {[llength $violations] ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
