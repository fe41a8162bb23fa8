package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source benches/lib/ngspice.tcl

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# runs a case deck from the project root and returns its figures
proc case {name} {
    set text [exec ngspice -b tests/cases/$name.sp 2>@1]
    ngspice::check_log $text
    return [ngspice::figures $text]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# parsing of printed figures
test figures-good {known figures are read} -body {
    ngspice::figures [slurp tests/cases/log_good.txt]
} -result {code 37.0 f0_khz 498.25 f0_err_pct -0.35}

test figures-garbled {an empty value fails} -body {
    ngspice::figures [slurp tests/cases/log_garbled.txt]
} -returnCodes error -match glob -result {unreadable figure line*}

test figures-nan {nan fails} -body {
    ngspice::figures [slurp tests/cases/log_nan.txt]
} -returnCodes error -match glob -result {figure hd3_dbc is not a number*}

test figures-twice {a figure printed twice fails} -body {
    ngspice::figures [slurp tests/cases/log_twice.txt]
} -returnCodes error -result {figure code printed twice}

test figures-missing {a missing figure fails} -body {
    ngspice::require [ngspice::figures [slurp tests/cases/log_good.txt]] {code hd3_dbc}
} -returnCodes error -result {figure hd3_dbc missing}

test log-error {an ngspice error line fails} -body {
    ngspice::check_log [slurp tests/cases/log_error.txt]
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test log-missing-file {a missing deck fails} -body {
    file mkdir build/tests
    ngspice::run build/tests [file join $root build/tests/absent.sp]
} -returnCodes error -match glob -result {*}

# the code bits of the pin code
test code-bits {code 37 is 100101} -setup {
    source benches/calibrated.tcl
} -body {
    code_params 37
} -result {code 37 c0 1 c1 0 c2 1 c3 0 c4 0 c5 1}

# corner and q
test f3db-rc {first-order corner at 1 MHz} -body {
    set figures [case rc_corner]
    near [dict get $figures rc_f3db] 1e6 5e3
} -result 1

test f3db-butterworth {500 kHz butterworth corner, q and dc gain} -body {
    set figures [case rc_corner]
    list [near [dict get $figures bw_f3db] 500e3 1e3] [near [dict get $figures bw_q] 0.7071 0.005] \
        [near [dict get $figures bw_dc_db] 0 0.01]
} -result {1 1 1}

# harmonic distortion
test hd3-known {third harmonic of a known cubic} -body {
    set figures [case hd3_known]
    list [near [dict get $figures hd3_big] -52.106 0.05] [near [dict get $figures hd3_small] -72.05 0.1]
} -result {1 1}

# rejection
test reject-known {first-order rc at 50 kHz and 2 MHz, and the swapped order} -body {
    set figures [case reject_known]
    list [near [dict get $figures gain_low_db] -0.969 0.02] \
        [near [dict get $figures gain_high_db] -26.042 0.05] \
        [near [dict get $figures reject_db] 25.073 0.05] \
        [near [dict get $figures reject_swapped_db] -25.073 0.05]
} -result {1 1 1 1}

# settling
test latch-never {a ready that never rises fails} -body {
    case latch_never
} -returnCodes error -match glob -result {ngspice: Error: ready never rose*}

test ladder-options {each attempt sets the deck's options and maximum step} -body {
    ngspice::with_setting ".options method=gear\ntran 5n 12u 0 20n uic\n.end" "method=trap" 7n
} -result ".options method=trap\ntran 5n 12u 0 7n uic\n.end"

test ladder-no-step {an ac deck keeps its lines when no maximum step is given} -body {
    ngspice::with_setting ".options method=gear\nac dec 200 1k 10meg\n.end" "method=trap" ""
} -result ".options method=trap\nac dec 200 1k 10meg\n.end"

test ladder-no-tran {a deck without a tran line with a maximum step fails} -body {
    ngspice::with_setting ".options method=gear\ntran 5n 12u\n.end" "method=trap" 7n
} -returnCodes error -match glob -result {deck needs*}

test ladder-error {an error that is not a stop fails on the first setting} -body {
    file mkdir build/tests
    file copy -force tests/cases/ladder_error.sp build/tests/ladder_error.sp
    set result [catch {ngspice::run_ladder $root [file join $root build/tests/ladder_error.sp]} message]
    list $result [string match "ngspice*ready never rose*" $message] \
        [file exists build/tests/ladder_error.try1.log] [file exists build/tests/ladder_error.try2.log]
} -result {1 1 1 0}

test ladder-stopped {a log that stopped with timestep too small is seen} -body {
    list [ngspice::stopped_early "doAnalyses: TRAN:  Timestep too small; time = 2.8e-06"] \
        [ngspice::stopped_early "fig code = 30"]
} -result {1 0}

test settle-both-signs {exponential to +0.1 V and to -0.1 V} -body {
    set figures [case settle_known]
    list [near [dict get $figures up_us] 4.605 0.03] [near [dict get $figures dn_us] 4.605 0.03] \
        [near [dict get $figures up_final] 0.1 0.001] [near [dict get $figures dn_final] -0.1 0.001]
} -result {1 1 1 1}

test settle-last-excursion {the last excursion counts, above or below, in either order} -body {
    set figures [case settle_known]
    list [near [dict get $figures hi_us] 3.0 0.02] [near [dict get $figures lo_us] 3.0 0.02]
} -result {1 1}

test latch-rise {ready rising 5.5 us after the reference} -body {
    set figures [case settle_known]
    near [dict get $figures ready_us] 5.501 0.01
} -result 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
