package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/files.tcl
source layout/rules.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_rules.[pid]]
file delete -force $scratch
file mkdir $scratch
exec klayout -b -r tests/cases/rules_cases.py -rd out=$scratch 2>@1

# runs the checker as a command: its exit code, the rules it reported and its output
proc checker {gds {top rules_case}} {
    set status 0
    if {[catch {exec tclsh layout/rules.tcl $gds $top 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set rules {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+at -?[0-9.]+ -?[0-9.]+ um$} $line -> rule]} {
            lappend rules $rule
        }
    }
    list $status $rules $output
}

proc check {case} {
    lrange [checker [file join $::scratch $case.gds]] 0 1
}

# clean layout
test clean {legal spacings and a tie 10 um away pass} -body {
    check clean
} -result {0 {}}

# LU.b
test lu-far {N+ 30 um from the tie} -body {
    check lu_far
} -result {1 LU.b}

test lu-inside {N+ reaching 19.6 um from the tie passes} -body {
    check lu_inside
} -result {0 {}}

test lu-beyond {N+ starting 21 um from the tie} -body {
    check lu_beyond
} -result {1 LU.b}

test lu-thick {thick-oxide N+ 30 um from the tie} -body {
    check lu_thick
} -result {1 LU.b}

test lu-nwell-tap {p+ inside NWell is no substrate tie} -body {
    check lu_nwell_tap
} -result {1 LU.b}

test lu-long {the far end of a long N+ area} -body {
    check lu_long
} -result {1 LU.b}

# Metal1
test m1-e {0.20 um beside a 0.5 um line} -body {
    check m1_e
} -result {1 M1.e}

test m1-e-short {0.20 um over a 0.8 um run passes} -body {
    check m1_e_short
} -result {0 {}}

test m1-e-narrow {0.20 um beside a 0.28 um line passes} -body {
    check m1_e_narrow
} -result {0 {}}

test m1-e-run {0.20 um over a 1.5 um run} -body {
    check m1_e_run
} -result {1 M1.e}

test m1-f {0.5 um between two 12 um lines} -body {
    check m1_f
} -result {1 M1.f}

test m1-f-inside {0.6 um between two 12 um lines passes} -body {
    check m1_f_inside
} -result {0 {}}

test m1-f-narrow {0.5 um between two 7 um lines passes} -body {
    check m1_f_narrow
} -result {0 {}}

test m1-f-short {0.5 um between two 12 um lines over an 8 um run passes} -body {
    check m1_f_short
} -result {0 {}}

# Metal2 to Metal5
test m2-e {0.22 um beside a 0.5 um line over 5 um} -body {
    check m2_e
} -result {1 M2.e}

test m2-e-inside {0.24 um beside a 0.5 um line passes} -body {
    check m2_e_inside
} -result {0 {}}

test m2-e-narrow {0.22 um beside a 0.35 um line passes} -body {
    check m2_e_narrow
} -result {0 {}}

test m2-e-run {0.22 um over a 1.5 um run} -body {
    check m2_e_run
} -result {1 M2.e}

test m2-e-short {0.22 um over a 0.8 um run passes} -body {
    check m2_e_short
} -result {0 {}}

test m4-e {0.22 um on Metal4} -body {
    check m4_e
} -result {1 M4.e}

test m5-f {0.5 um between two 12 um Metal5 lines} -body {
    check m5_f
} -result {1 M5.f}

# TopMetal2
test tm2-br {4 um between two 6 um lines over 60 um} -body {
    check tm2_br
} -result {1 TM2.bR}

test tm2-br-short {4 um over a 40 um run passes} -body {
    check tm2_br_short
} -result {0 {}}

test tm2-br-narrow {4 um between two 4 um lines passes} -body {
    check tm2_br_narrow
} -result {0 {}}

test tm2-br-ind {wide lines inside IND pass} -body {
    check tm2_br_ind
} -result {0 {}}

# printed lines
test print-location {location of the marker in um} -body {
    lindex [split [lindex [checker [file join $scratch lu_far.gds]] 2] \n] 0
} -result {LU.b   at 0.300 0.500 um}

test print-summary {count per rule on the last line} -body {
    lindex [split [lindex [checker [file join $scratch m2_e.gds]] 2] \n] end
} -result {violations: LU.b 0, M1.e 0, M1.f 0, M2.e 1, M2.f 0, M3.e 0, M3.f 0, M4.e 0, M4.f 0, M5.e 0, M5.f 0, TM2.bR 0; total 1}

# inputs that give no result
test input-missing {a missing file fails} -body {
    checker [file join $scratch absent.gds]
} -match glob -result {2 {} {rules: missing input:*}}

test input-garbled {a file that is no layout fails} -setup {
    spill [file join $scratch garbled.gds] "not a layout\n"
} -body {
    lrange [checker [file join $scratch garbled.gds]] 0 1
} -result {2 {}}

test input-truncated {a cut layout fails} -setup {
    set text [slurp [file join $scratch clean.gds]]
} -body {
    set fd [open [file join $scratch truncated.gds] w]
    fconfigure $fd -translation binary
    puts -nonewline $fd [string range $text 0 [expr {[string length $text] / 2}]]
    close $fd
    lrange [checker [file join $scratch truncated.gds]] 0 1
} -result {2 {}}

test input-top {a wrong top cell fails} -body {
    checker [file join $scratch clean.gds] rb_ota
} -match glob -result {2 {} {*Cell name rb_ota not found*}}

test input-empty {a cell without the checked layers fails} -body {
    checker [file join $scratch empty.gds]
} -match glob -result {2 {} {*has no shapes on*}}

test input-arguments {no arguments fail} -body {
    catch {exec tclsh layout/rules.tcl 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 2

# reading the report
test report-clean {a report without items} -body {
    rules::run [file join $scratch clean.gds] rules_case [file join $scratch clean.lyrdb]
    rules::parse [slurp [file join $scratch clean.lyrdb]] rules_case
} -result {}

test report-cut {a cut report fails} -body {
    set text [slurp [file join $scratch clean.lyrdb]]
    rules::parse [string range $text 0 end-30] rules_case
} -returnCodes error -result {unreadable report}

test report-cell {a report of another cell fails} -body {
    rules::parse [slurp [file join $scratch clean.lyrdb]] rb_ota
} -returnCodes error -result {report is not of cell rb_ota}

test report-rule-missing {a report without a rule fails} -body {
    set text [slurp [file join $scratch clean.lyrdb]]
    rules::parse [string map {<name>M3.f</name> <name>M3.g</name>} $text] rules_case
} -returnCodes error -result {report has no result for M3.f}

test report-item {an item without a location fails} -body {
    set text [slurp [file join $scratch clean.lyrdb]]
    set item "<item><category>'M2.e'</category><values><value>text: none</value></values></item>"
    rules::parse [string map [list </items> $item</items>] $text] rules_case
} -returnCodes error -result {report item of M2.e has no location}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
