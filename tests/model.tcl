package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tb/model.tcl

set build [file join $root build tests model]
file mkdir $build
set typical tests/cases/model_typical.params
set known tests/cases/model_f0_known.params
set cubic tests/cases/model_cubic.params

proc run_model {params args} {
    model::run $::build $params {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# parameter file read independently of the bench
proc read_params {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set params [dict create gm {}]
    foreach line [split $text \n] {
        regsub {#.*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            "" {}
            tap {dict set params tap[lindex $words 1] [lindex $words 2]}
            gm {dict lappend params gm [lrange $words 1 3]}
            default {dict set params [lindex $words 0] [lindex $words 1]}
        }
    }
    return $params
}

proc gm_at {params v} {
    set rows [dict get $params gm]
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        lassign [lindex $rows $k] v0 gm0
        lassign [lindex $rows [expr {$k + 1}]] v1 gm1
        if {$v >= $v0 && $v <= $v1} {
            return [expr {$gm0 + ($gm1 - $gm0) * ($v - $v0) / ($v1 - $v0)}]
        }
    }
    error "vtune $v outside the rows"
}

# highest code whose residue is below the comparator offset
proc balance_code {params} {
    dict with params {
        set t_window $t_win
        set highest 0
        for {set code 0} {$code < 64} {incr code} {
            set gm [gm_at $params [dict get $params tap$code]]
            set residue [expr {$dv_ref * ($gm * (1 + $rep_error) * $t_window - $csc) / $c_int}]
            if {$residue < $cmp_offset} {
                set highest $code
            }
        }
    }
    return $highest
}

# closed-form -3 dB frequency of gm^2 / (a s^2 + b s + c)
proc corner_khz {gm c1e c2e g1_other g2} {
    set g1 [expr {$gm + $g1_other}]
    set a [expr {$c1e * $c2e}]
    set b [expr {$c2e * $g1 + $c1e * $g2}]
    set c [expr {$gm * $gm + $g1 * $g2}]
    set p [expr {2 * $a * $c - $b * $b}]
    set u [expr {($p + sqrt($p * $p + 4 * $a * $a * $c * $c)) / (2 * $a * $a)}]
    expr {sqrt($u) / (2 * acos(-1)) / 1e3}
}

proc gain_db {f gm c1e c2e g1_other g2} {
    set w [expr {2 * acos(-1) * $f}]
    set g1 [expr {$gm + $g1_other}]
    set re [expr {$g1 * $g2 + $gm * $gm - $w * $w * $c1e * $c2e}]
    set im [expr {$w * ($g1 * $c2e + $g2 * $c1e)}]
    expr {20 * log10($gm * $gm / hypot($re, $im))}
}

# lagged Gm1, Gm2 and Gm3 as a polynomial: (G1 + s C1e)(G2 + s C2e)(1 + s tau_gm)^2 + gs^2
proc lag_denominator {gm gm_ratio tau_gm c1e c2e g1_other g2} {
    set g1 [expr {$gm + $g1_other}]
    set gs [expr {$gm_ratio * $gm}]
    set nodes [list [expr {$g1 * $g2}] [expr {$g1 * $c2e + $g2 * $c1e}] [expr {$c1e * $c2e}]]
    set lag [list 1.0 [expr {2 * $tau_gm}] [expr {$tau_gm * $tau_gm}]]
    set d {0.0 0.0 0.0 0.0 0.0}
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            set k [expr {$i + $j}]
            lset d $k [expr {[lindex $d $k] + [lindex $nodes $i] * [lindex $lag $j]}]
        }
    }
    lset d 0 [expr {[lindex $d 0] + $gs * $gs}]
    return $d
}

proc lag_magnitude {d f} {
    lassign $d d0 d1 d2 d3 d4
    set w [expr {2 * acos(-1) * $f}]
    expr {hypot($d0 - $d2 * $w * $w + $d4 * $w ** 4, $d1 * $w - $d3 * $w ** 3)}
}

# -3 dB frequency by bisection on |D(j w)| = sqrt(2) D(0)
proc lag_corner_khz {gm gm_ratio tau_gm c1e c2e g1_other g2} {
    set d [lag_denominator $gm $gm_ratio $tau_gm $c1e $c2e $g1_other $g2]
    set low 1e3
    set high 1e8
    while {$high - $low > 1e-12 * $low} {
        set f [expr {0.5 * ($low + $high)}]
        if {[lag_magnitude $d $f] < sqrt(2) * [lindex $d 0]} {
            set low $f
        } else {
            set high $f
        }
    }
    expr {0.5 * ($low + $high) / 1e3}
}

proc lag_gain_db {f gm gm_ratio tau_gm c1e c2e g1_other g2} {
    set d [lag_denominator $gm $gm_ratio $tau_gm $c1e $c2e $g1_other $g2]
    expr {20 * log10(($gm_ratio * $gm) ** 2 / [lag_magnitude $d $f])}
}

# copy of a parameter file with edits: {drop REGEXP}, {set KEY VALUE}, {append LINE}
proc variant {name edits {base ""}} {
    if {$base eq ""} {
        set base $::typical
    }
    set fd [open $base]
    set lines [split [string trimright [read $fd] \n] \n]
    close $fd
    foreach edit $edits {
        lassign $edit action first second
        switch -- $action {
            drop {
                set lines [lsearch -all -inline -not -regexp $lines $first]
            }
            set {
                set index [lsearch -regexp $lines "^$first "]
                if {$index < 0} {
                    error "no line $first in $base"
                }
                lset lines $index "$first $second"
            }
            append {
                lappend lines $first
            }
        }
    }
    set path [file join $::build $name.params]
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
    return $path
}

# corner frequency and q
test f0-known {closed-form corner and q inside a gm segment, away from a swap of c1e and c2e} -body {
    set figures [run_model $known +code=15]
    set gm 12.4e-6
    set expected [corner_khz $gm 2e-12 4.4e-12 5e-7 4e-7]
    set swapped [corner_khz $gm 4.4e-12 2e-12 5e-7 4e-7]
    set f0 [dict get $figures model_f0_khz]
    set q [expr {sqrt(2e-12 * 4.4e-12 * ($gm * $gm + ($gm + 5e-7) * 4e-7)) \
        / (4.4e-12 * ($gm + 5e-7) + 2e-12 * 4e-7)}]
    list [near [dict get $figures model_gm_us] 12.4 1e-5] [near $f0 $expected [expr {2e-6 * $expected}]] \
        [near [dict get $figures model_q] $q 1e-5] [expr {abs($f0 - $swapped) > 0.1 * $f0}]
} -result {1 1 1 1}

test f0-known-kink {closed-form corner past the kink of the gm rows} -body {
    set figures [run_model $known +code=40]
    set gm [expr {2.0e-5 + 0.2 * 0.8e-5}]
    set expected [corner_khz $gm 2e-12 4.4e-12 5e-7 4e-7]
    list [near [dict get $figures model_gm_us] [expr {$gm * 1e6}] 1e-5] \
        [near [dict get $figures model_f0_khz] $expected [expr {2e-6 * $expected}]]
} -result {1 1}

test f0-lag {corner with the in-place gm ratio and lag of Gm1 to Gm3, away from either left out} -body {
    set params [variant lag {{set gm_ratio 0.995} {set tau_gm 12e-9}} $known]
    set f0 [dict get [run_model $params +code=15] model_f0_khz]
    set expected [lag_corner_khz 12.4e-6 0.995 12e-9 2e-12 4.4e-12 5e-7 4e-7]
    set without_ratio [lag_corner_khz 12.4e-6 1 12e-9 2e-12 4.4e-12 5e-7 4e-7]
    set without_lag [lag_corner_khz 12.4e-6 0.995 0 2e-12 4.4e-12 5e-7 4e-7]
    list [near $f0 $expected [expr {2e-6 * $expected}]] \
        [expr {abs($f0 - $without_ratio) > 1e-3 * $f0}] [expr {abs($f0 - $without_lag) > 1e-3 * $f0}] \
        [near [lag_corner_khz 12.4e-6 1 0 2e-12 4.4e-12 5e-7 4e-7] \
            [corner_khz 12.4e-6 2e-12 4.4e-12 5e-7 4e-7] 1e-6]
} -result {1 1 1 1}

test gm-out-of-range {a tap beyond the gm rows fails} -body {
    run_model $known +code=63
} -returnCodes error -match glob -result {*vtune 0.312 V outside the gm rows*}

# time-domain filter
test gain-known {fundamental at 50 kHz against the exact gain, near-linear OTAs} -body {
    set figures [run_model $known +code=15 +hd3_vpp=0.02]
    near [dict get $figures model_gain_db] [gain_db 50e3 12.4e-6 2e-12 4.4e-12 5e-7 4e-7] 0.001
} -result 1

test gain-lag {fundamental at 50 kHz with the gm ratio and lag, which move it by 3 and 7 mdB} -body {
    set params [variant lag {{set gm_ratio 0.995} {set tau_gm 12e-9}} $known]
    set gain [dict get [run_model $params +code=15 +hd3_vpp=0.02] model_gain_db]
    near $gain [lag_gain_db 50e3 12.4e-6 0.995 12e-9 2e-12 4.4e-12 5e-7 4e-7] 0.001
} -result 1

test hd3-known-cubic {a3 A^2 / 4 of one OTA at two amplitudes} -body {
    set large [run_model $cubic +code=20 +hd3_vpp=0.2]
    set small [run_model $cubic +code=20 +hd3_vpp=0.1]
    list [near [dict get $large model_hd3_dbc] [expr {20 * log10(1.0 * 0.1 * 0.1 / 4)}] 0.5] \
        [near [dict get $small model_hd3_dbc] [expr {20 * log10(1.0 * 0.05 * 0.05 / 4)}] 0.5]
} -result {1 1}

# search
test search-balance {the search lands on the highest code that steps up, ready at the tenth edge} -body {
    set params [read_params $typical]
    set code [balance_code $params]
    set figures [run_model $typical]
    dict with params {
        set expected [corner_khz [gm_at $params [dict get $params tap$code]] $c1e $c2e $g1_other $g2]
    }
    list [expr {[dict get $figures model_code] == $code}] \
        [near [dict get $figures model_f0_khz] $expected [expr {2e-6 * $expected}]] \
        [near [dict get $figures model_ready_us] 10.7 1e-6]
} -result {1 1 1}

test residue-sign {more csc or comparator offset steps the code up, more replica gm steps it down} -body {
    set base [dict get [run_model $typical] model_code]
    set csc [dict get [run_model [variant csc_high {{set csc 6.373e-12}}]] model_code]
    set offset [dict get [run_model [variant offset_high {{set cmp_offset 0.01}}]] model_code]
    set replica [dict get [run_model [variant replica_high {{set rep_error 0.05}}]] model_code]
    list [expr {$csc > $base + 2}] [expr {$offset > $base}] [expr {$replica < $base - 1}]
} -result {1 1 1}

test duty-free {the search at 40% and 60% clock duty lands on the 50% code} -body {
    set base [dict get [run_model $typical] model_code]
    set low [dict get [run_model [variant duty_low {{set duty 0.4}}]] model_code]
    set high [dict get [run_model [variant duty_high {{set duty 0.6}}]] model_code]
    list [expr {$low == $base}] [expr {$high == $base}]
} -result {1 1}

test window-length {a window 5% longer steps the code down, one 5% shorter steps it up} -body {
    set base [dict get [run_model $typical] model_code]
    set long [dict get [run_model [variant window_long {{set t_win 5.145e-07}}]] model_code]
    set short [dict get [run_model [variant window_short {{set t_win 4.655e-07}}]] model_code]
    list [expr {$long < $base}] [expr {$short > $base}]
} -result {1 1}

test params-window-range {a window that leaves no time for the decision fails} -body {
    catch {run_model [variant window_late {{set t_open 5.2e-07}}]}
} -result 1

test vtune-lag {a 60 ns vtune lag leaves the typical code} -body {
    expr {[dict get [run_model $typical +tau_vtune=60e-9] model_code] == [dict get [run_model $typical] model_code]}
} -result 1

# mismatch draws
test draws-no-spread {with both sigmas zero every draw lands on the nominal code} -body {
    set figures [run_model [variant no_spread {{set sigma_cmp 0} {set sigma_rep 0}}] +draws=4 +seed=7]
    dict with figures {
        list [expr {$model_draw_code_min == $model_code && $model_draw_code_max == $model_code}] \
            [expr {$model_draw_f0_err_pct_sigma == 0}] \
            [expr {$model_draw_f0_err_pct_mean == $model_f0_err_pct}]
    }
} -result {1 1 1}

test draws-seed {a seed repeats its draws, and the draws spread} -body {
    set first [model::simulate $build $typical +draws=40 +seed=11]
    set again [model::simulate $build $typical +draws=40 +seed=11]
    set figures [model::figures $first [model::required {+draws=40}]]
    list [llength [model::draws $first]] [expr {[model::draws $first] eq [model::draws $again]}] \
        [expr {[dict get $figures model_draw_f0_err_pct_sigma] > 0}] \
        [expr {[dict get $figures model_draw_code_min] < [dict get $figures model_draw_code_max]}]
} -result {40 1 1 1}

# parameter file
test params-missing-file {a missing file fails} -body {
    run_model tests/cases/absent.params
} -returnCodes error -match glob -result {*cannot open the parameter file*}

test params-garbled {a line that does not parse fails} -body {
    run_model [variant garbled {{set c1e "= 2.85e-12"}}]
} -returnCodes error -match glob -result {*one value expected after c1e*}

test params-not-number {a value that is not a number fails} -body {
    run_model [variant not_number {{set c2e 5.13p}}]
} -returnCodes error -match glob -result {*not a number: 5.13p*}

test params-missing-key {a missing key fails} -body {
    run_model [variant missing_key {{drop {^g2 }}}]
} -returnCodes error -match glob -result {*missing key: g2*}

test params-missing-lag {a missing gm_ratio or tau_gm key fails} -body {
    set results {}
    foreach key {gm_ratio tau_gm} {
        catch {run_model [variant missing_$key [list [list drop "^$key "]]]} message
        lappend results [string match "*missing key: $key*" $message]
    }
    set results
} -result {1 1}

test params-lag-range {a negative tau_gm or a gm_ratio of zero fails} -body {
    set results {}
    foreach {key value message} {
        tau_gm -1e-9 {tau_gm must not be negative}
        gm_ratio 0 {gm_ratio must be positive}
    } {
        catch {run_model [variant bad_$key [list [list set $key $value]]]} output
        lappend results [string match "*$message*" $output]
    }
    set results
} -result {1 1}

test params-twice {a key given twice fails} -body {
    run_model [variant twice {{append "a3 0.07"}}]
} -returnCodes error -match glob -result {*key given twice: a3*}

test params-unknown {an unknown key fails} -body {
    run_model [variant unknown {{append "c3e 1e-12"}}]
} -returnCodes error -match glob -result {*unknown key: c3e*}

test params-missing-tap {a missing tap code fails} -body {
    run_model [variant missing_tap {{drop {^tap 17 }}}]
} -returnCodes error -match glob -result {*missing tap code 17*}

test params-tap-twice {a tap code given twice fails} -body {
    run_model [variant tap_twice {{append "tap 5 0.07"}}]
} -returnCodes error -match glob -result {*tap code given twice: 5*}

test params-few-rows {fewer than five gm rows fail} -body {
    run_model [variant few_rows {{drop {^gm 0\.(04|08|12|16) }}}]
} -returnCodes error -match glob -result {*4 gm rows, at least 5 needed*}

# runner
test option-unknown {an unknown option fails} -body {
    run_model $typical +codes=3
} -returnCodes error -result {model: unknown option +codes=3}

test option-not-number {an option that is not a number fails} -body {
    run_model $typical +code=3x
} -returnCodes error -result {model: option +code=3x needs a whole number}

test output-unfinished {output without its last line fails} -body {
    model::check_output "model_code = 3\n"
} -returnCodes error -match glob -result {model: the bench did not reach its end*}

test output-fatal {a fatal line fails} -body {
    model::check_output "FATAL: rb_biquad_model.sv:1: vtune\nALL DONE\n"
} -returnCodes error -match glob -result {model: simulation failed*}

test figures-nan {a figure that is not a number fails} -body {
    model::figures "model_f0_khz = nan\n" {}
} -returnCodes error -result {model: figure model_f0_khz is not a number: nan}

test figures-missing {a missing figure fails} -body {
    model::figures "model_f0_khz = 500.1\n" {model_f0_khz model_q}
} -returnCodes error -result {model: figure model_q missing}

test figures-twice {a figure printed twice fails} -body {
    model::figures "model_code = 3\nmodel_code = 4\n" {}
} -returnCodes error -result {model: figure model_code printed twice}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
