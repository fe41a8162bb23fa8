package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/files.tcl
source benches/lib/ngspice.tcl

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

test ladder-rshunt {a deck's own rshunt survives every setting, with or without one} -body {
    list [ngspice::with_setting ".options method=gear rshunt=1e14\nop\n.end" "method=trap rshunt=1e10 klu" ""] \
        [ngspice::with_setting ".options method=gear rshunt=1e14\nop\n.end" "method=trap" ""]
} -result [list ".options method=trap rshunt=1e14 klu\nop\n.end" ".options method=trap rshunt=1e14\nop\n.end"]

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

# default bias current in composed decks
proc compose_with {header {deck fixture_current} {body ""} {netlist tests/cases/cells_none.spice}} {
    if {$body eq ""} {
        set body tests/cases/$deck.sp
    }
    set names {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_HEADER) [file join $::root tests/cases $header]
    set ::env(SIGNOFF_NETLIST) [file join $::root $netlist]
    file mkdir build/tests
    set deck [ngspice::compose [file join $::root build/tests] $deck $body {}]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return $deck
}

proc bias_lines {deck} {
    lsearch -all -inline -regexp [split [slurp $deck] \n] {(?i)^\.param.*ibias_ua}
}

test compose-default-bias {a header without ibias_ua gets the 10 uA default once} -body {
    bias_lines [compose_with header_plain.spice]
} -result {{.param ibias_ua=10}}

test compose-swept-bias {a header that sets ibias_ua gets no default} -body {
    bias_lines [compose_with header_swept.spice]
} -result {}

test compose-joined-bias {ibias_ua among other parameters on one line gets no default} -body {
    bias_lines [compose_with header_joined.spice]
} -result {}

test fixture-swept-current {the fixture sinks ibias_ua from the header, and 10 uA without it} -body {
    ngspice::spiceinit build/tests
    set swept [ngspice::run build/tests [compose_with header_swept.spice]]
    set plain [ngspice::run build/tests [compose_with header_plain.spice]]
    list [near [dict get $swept ibias_ua] 9.25 1e-6] [near [dict get $plain ibias_ua] 10 1e-6]
} -result {1 1}

# the d_cosim view of rb_cal: bit order of code_in and code, pd_n from en and rst_n
test cosim-pins {pin code 37 reads back as 37, pd_n follows en} -body {
    file mkdir build/tests
    set fd [open build/tests/header_cells.spice w]
    puts $fd "* tt"
    puts $fd ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    puts $fd ".temp 27"
    puts $fd ".param vdd=3.3"
    puts $fd ".param vddc=1.2"
    close $fd
    ngspice::spiceinit build/tests
    set figures [ngspice::run build/tests \
        [compose_with [file join $::root build/tests/header_cells.spice] cosim_pins]]
    lmap name {code pd_n_before pd_n_after} {expr {int([dict get $figures $name])}}
} -result {37 0 1}

# the cm recovery deck: the latched start state is forced, and a lost one gives no figure
proc analog_header {} {
    file mkdir build/tests
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set fd [open build/tests/header_analog.spice w]
    puts $fd "* tt"
    puts $fd ".lib $models/cornerMOShv.lib mos_tt"
    puts $fd ".lib $models/cornerRES.lib res_typ"
    puts $fd ".lib $models/cornerCAP.lib cap_typ"
    puts $fd ".temp 27"
    puts $fd ".param vdd=3.3"
    close $fd
    return [file join $::root build/tests/header_analog.spice]
}

proc cmlatch_run {low high} {
    set text [slurp benches/cmlatch.sp]
    set text [regsub -line {^vlow low 0 .*$} $text "vlow low 0 $low"]
    set text [regsub -line {^vhigh high 0 .*$} $text "vhigh high 0 $high"]
    set fd [open build/tests/cmlatch_body.sp w]
    puts -nonewline $fd $text
    close $fd
    ngspice::spiceinit build/tests
    set fd [open build/tests/ota_cells.spice w]
    puts $fd [slurp spice/rb_gm.spice]
    puts $fd [slurp spice/rb_ota.spice]
    close $fd
    set deck [compose_with [analog_header] cmlatch [file join $::root build/tests/cmlatch_body.sp] \
        [file join $::root build/tests/ota_cells.spice]]
    cd build/tests
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} out]
    cd $::root
    if {$failed && ![regexp {start1_v} $out]} {
        error "ngspice failed on the cm recovery deck: $out"
    }
    set found [dict create]
    foreach name {t_recover_us start1_v start2_v} {
        if {[regexp -line "^$name = (\\S+)\$" $out -> value]} {
            dict set found $name $value
        }
    }
    return $found
}

test cmlatch-start {both nodes start latched and recover at tt} -body {
    set found [cmlatch_run 0.02 {{vdd-0.02}}]
    list [expr {[dict get $found start1_v] > 1.4}] [expr {[dict get $found start2_v] > 1.4}] \
        [expr {[dict get $found t_recover_us] > 0.1 && [dict get $found t_recover_us] < 5}]
} -result {1 1 1}

test cmlatch-lost-start {forcing at vcm prints no recovery time} -body {
    set found [cmlatch_run {{vdd/2}} {{vdd/2}}]
    list [dict exists $found t_recover_us] [expr {[dict get $found start1_v] < 0.1}]
} -result {0 1}

# static balance code by bisection
test balance-known {threshold at a known code, low and high in the range} -setup {
    source benches/balance.tcl
} -body {
    list [balance::highest_up {apply {{code} {expr {$code <= 37}}}}] \
        [balance::highest_up {apply {{code} {expr {$code <= 5}}}}]
} -result {37 5}

test balance-ends {the answer at either end of the range} -setup {
    source benches/balance.tcl
} -body {
    list [balance::highest_up {apply {{code} {expr {$code <= 0}}}}] \
        [balance::highest_up {apply {{code} {expr {$code <= 62}}}}] \
        [balance::highest_up {apply {{code} {expr {1}}}}]
} -result {0 62 63}

test balance-asks {each code is asked once, eight codes at most} -setup {
    source benches/balance.tcl
    set asked [list]
    proc count_up {code} {
        lappend ::asked $code
        expr {$code <= 22}
    }
} -body {
    set answer [balance::highest_up count_up]
    list $answer [expr {[llength $asked] <= 8}] [expr {[llength [lsort -unique $asked]] == [llength $asked]}]
} -cleanup {
    rename count_up {}
} -result {22 1 1}

test balance-none-up {every code down fails} -setup {
    source benches/balance.tcl
} -body {
    balance::highest_up {apply {{code} {expr {0}}}}
} -returnCodes error -result {every code says down, from code 0}

test balance-not-monotonic {a down just below the answer fails} -setup {
    source benches/balance.tcl
} -body {
    balance::highest_up {apply {{code} {expr {$code <= 5 || $code == 7}}}}
} -returnCodes error -result {decisions are not monotonic: code 6 says down below code 7}

test balance-garbled {a decision that is not 0 or 1 fails} -setup {
    source benches/balance.tcl
} -body {
    balance::highest_up {apply {{code} {return maybe}}}
} -returnCodes error -result {decision at code 31 is neither 0 nor 1: maybe}

test balance-levels {comparator levels near the rails decide, in between fails} -setup {
    source benches/balance.tcl
} -body {
    list [balance::level_decision 30 0.999] [balance::level_decision 30 0.002] \
        [catch {balance::level_decision 30 0.512} message] $message
} -result {1 0 1 {comparator output at code 30 sits at 0.512 of vddc}}

test balance-steady {steady only when the last windows agree at the answer and above it} -setup {
    source benches/balance.tcl
} -body {
    set seen {30 {1 8.2 3 1} 31 {0 1.9 0 1}}
    list [balance::steady $seen 30 3] [balance::steady [dict set seen 31 {0 1.9 1 1}] 30 3] \
        [balance::steady {62 {1 0.5 3 1} 63 {1 2.0 2 1}} 63 3]
} -result {1 0 0}

# ibias sweep table
test sweep-rows {searched code below and above the balance code} -setup {
    source benches/sweep.tcl
} -body {
    list [sweep::row tests/cases/sweep tt ibias_ua 9] [sweep::row tests/cases/sweep tt ibias_ua 10]
} -result {{9 27 -1.5 28 -1 1} {10 30 2.29504 29 1 0}}

test sweep-missing-folder {a step without its balance folder fails} -setup {
    source benches/sweep.tcl
} -body {
    sweep::row tests/cases/sweep tt ibias_ua 9.5
} -returnCodes error -result {0 folders of balance at tt with ibias_ua = 9.5 in tests/cases/sweep}

test sweep-garbled {a figure line without a value fails} -setup {
    source benches/sweep.tcl
} -body {
    sweep::row tests/cases/sweep tt ibias_ua 9.25
} -returnCodes error -match glob -result {*/tt_ibias_ua_9.25/command.log: unparsed line: f0_err_pct =}

test sweep-bench-error {a bench that stopped with an error fails} -setup {
    source benches/sweep.tcl
} -body {
    sweep::row tests/cases/sweep tt ibias_ua 9.75
} -returnCodes error -match glob -result {*: unparsed line: comparator output at code 30*}

test sweep-table {failed steps are counted and say why, the others print their row} -setup {
    source benches/sweep.tcl
} -body {
    sweep::table tests/cases/sweep tt ibias_ua {9 9.25 9.5 9.75 10 10.25}
} -result 4 -match glob -output {*9.00        27      -1.500       28          -1     yes
*9.25  failed: *unparsed line*
*9.50  failed: 0 folders*
*9.75  failed: *unparsed line*
*10.00        30      +2.295       29          +1      no
*10.25  failed: 0 folders of search*}

test sweep-shift {the shift from a reference step, up and down, and a failed reference} -setup {
    source benches/sweep.tcl
} -body {
    list [sweep::table tests/cases/sweep tt ibias_ua {9 10} 10] [sweep::table tests/cases/sweep tt ibias_ua {10 9} 9] \
        [sweep::table tests/cases/sweep tt ibias_ua {9 10} 9.5]
} -result {0 0 2} -match glob -output {*shift_pct
*9.00        27      -1.500       28          -1     yes     -3.710
*10.00        30      +2.295       29          +1      no     +0.000
*10.00        30      +2.295       29          +1      no     +3.853
*9.00        27      -1.500       28          -1     yes     +0.000
reference ibias_ua = 9.5 failed: 0 folders*}

# deck edits of the skewed search
test skew-edits {an include swapped, the skew measure added, and a deck without either fails} -setup {
    source benches/calibrated.tcl
    file mkdir build/tests
    spill build/tests/skew_deck.sp "title\n.include benches/top.spice\n.control\nset xtrtol=7\ntran 1n 1u\n.endc\n.end\n"
    spill build/tests/skew_bare.sp "title\n.control\ntran 1n 1u\n.endc\n.end\n"
} -body {
    replace_include build/tests/skew_deck.sp benches/top.spice build/top_skew.spice
    add_skew_measure build/tests/skew_deck.sp
    set text [slurp build/tests/skew_deck.sp]
    list [string match "*\n.include build/top_skew.spice\n*" $text] \
        [string match "*set xtrtol=7\nsave v(xdut.clk_cal) v(xdut.clk_late)\n*fig skew_ns*\n.endc\n*" $text] \
        [catch {replace_include build/tests/skew_bare.sp benches/top.spice x.spice}] \
        [catch {add_skew_measure build/tests/skew_bare.sp}]
} -result {1 1 1 1}

# drain loop gain by a broken loop
test loop-known {two-pole loop broken between a driver and a loaded input} -setup {
    source benches/reg.tcl
} -body {
    set figures [reg::loop_figures [case loop_known]]
    list [near [dict get $figures pm_deg] 51.900 0.02] [near [dict get $figures unity_mhz] 0.78615 0.0005] \
        [near [dict get $figures gain_500k_db] 5.0515 0.005]
} -result {1 1 1}

test loop-positive {a loop with positive feedback fails} -body {
    case loop_positive
} -returnCodes error -match glob -result {ngspice: Error: the loop gain is not positive*}

test loop-break {the plus cascode's gate becomes a port, on xgm2 alone} -setup {
    source benches/reg.tcl
} -body {
    set lines [reg::lines [slurp tests/cases/reg_cells.spice]]
    set text [reg::break_loop $lines $lines]
    list [regexp -line {^\.subckt rb_gm_loop .* vss gatep loop_gate$} $text] \
        [regexp -line {^xm3p outp loop_gate drainp vss sg13_hv_nmos w=1u l=1u$} $text] \
        [regexp -line {^xgm .* vss loop_drive loop_gate rb_gm_loop$} $text] \
        [regexp -line {^xgm2 .* vss loop_drive loop_gate rb_ota_loop$} $text] \
        [regexp -line {^xgm1 .* vss rb_ota$} $text]
} -result {1 1 1 1 1}

test loop-break-cells {the project's own cells take the break} -setup {
    source benches/reg.tcl
} -body {
    set cells [reg::lines "[slurp spice/rb_gm.spice]\n[slurp spice/rb_ota.spice]"]
    regexp -line {^xm3p \S+ loop_gate } [reg::break_loop $cells [reg::lines [slurp spice/rb_biquad.spice]]]
} -result 1

test loop-break-missing {cells without the cascode fail} -setup {
    source benches/reg.tcl
} -body {
    set lines [reg::lines [string map {xm3p xm3q} [slurp tests/cases/reg_cells.spice]]]
    reg::break_loop $lines $lines
} -returnCodes error -result {expected one xm3p in rb_gm, found 0}

test loop-break-node {a cascode gate on another net fails} -setup {
    source benches/reg.tcl
} -body {
    set lines [reg::lines [string map {"outp gatep drainp" "outp gaten drainp"} [slurp tests/cases/reg_cells.spice]]]
    reg::break_loop $lines $lines
} -returnCodes error -result {xm3p has gaten at pin 1, not gatep}

test loop-cells-differ {a cell given twice with two bodies fails} -setup {
    source benches/reg.tcl
} -body {
    set other ".subckt rb_gm inp inn outp outn vtune ib en vdda vss\nxm3p outp gatep drainp vss sg13_hv_nmos w=2u l=1u\n.ends"
    reg::subckt [reg::lines "[slurp tests/cases/reg_cells.spice]\n$other"] rb_gm
} -returnCodes error -result {subcircuit rb_gm is defined 2 times, and the copies differ}

test loop-figures-garbled {a garbled loop figure fails} -setup {
    source benches/reg.tcl
} -body {
    reg::loop_figures [ngspice::figures "fig pm_deg = 74.9x\nfig gain_500k_db = 29.0\nfig unity_mhz = 14.1"]
} -returnCodes error -result {figure pm_deg is not a number: 74.9x}

test loop-figures-missing {a missing loop figure fails} -setup {
    source benches/reg.tcl
} -body {
    reg::loop_figures [ngspice::figures "fig pm_deg = 74.9\nfig gain_500k_db = 29.0"]
} -returnCodes error -result {figure unity_mhz missing}

test loop-figures-wrapped {a margin past 180 deg fails} -setup {
    source benches/reg.tcl
} -body {
    reg::loop_figures {pm_deg 231.9 gain_500k_db 5.05 unity_mhz 0.786}
} -returnCodes error -result {phase margin of 231.9 deg is outside -180 to 180}

test step-margin {16.30% overshoot is a damping of 0.5, and 51.83 deg} -setup {
    source benches/reg.tcl
} -body {
    near [reg::margin_from_overshoot 16.3034] 51.827 0.01
} -result 1

test step-no-overshoot {a step without overshoot gives no margin} -setup {
    source benches/reg.tcl
} -body {
    reg::margin_from_overshoot 0.0
} -returnCodes error -result {overshoot of 0.0 % has no second-order damping}

# noise by device group
test noise-integrate {a 1/f density and a flat one over one decade} -setup {
    source benches/noise_groups.tcl
} -body {
    set f {1e3 2e3 5e3 1e4}
    list [near [noise_groups::integrate $f {1e-12 5e-13 2e-13 1e-13}] [expr {1e-9 * log(10)}] 1e-15] \
        [near [noise_groups::integrate $f {1e-12 1e-12 1e-12 1e-12}] 9e-9 1e-18]
} -result {1 1}

test noise-devices {a device's own sources are not counted again} -setup {
    source benches/noise_groups.tcl
} -body {
    noise_groups::devices {frequency onoise_spectrum onoise_rsp onoise_rsp_thermal
        onoise_n.xfilter.xgm2.xgm.xm1p.nsg13_hv_nmos onoise_n.xfilter.xgm2.xgm.xm1p.nsg13_hv_nmos_idid
        onoise_n.xfilter.xr1n.nr1 {onoise_n.xfilter.xr1n.nr1_body thermal noise}}
} -result {onoise_rsp onoise_n.xfilter.xgm2.xgm.xm1p.nsg13_hv_nmos onoise_n.xfilter.xr1n.nr1}

test noise-leaf {instance, transconductor and group of a device} -setup {
    source benches/noise_groups.tcl
} -body {
    lmap device {onoise_n.xfilter.xgm2.xgm.xsinkp1.nsg13_hv_nmos onoise_n.xfilter.xgm3.xloadn_4.nsg13_hv_pmos
            onoise_n.xfilter.xr2p.nr1 onoise_rsp} {
        lassign [noise_groups::leaf $device] instance owner
        list $instance $owner [noise_groups::group $instance]
    }
} -result {{xsinkp1 xgm2 {loop A sinks}} {xloadn_4 xgm3 {PMOS loads}} {xr2p filter {rppd dividers}} {rsp top {source and vcm resistors}}}

# an ascii raw file of two points, written here, and the same cut inside its second point
proc noise_raw_case {path kept} {
    set lines {
        "Title: noise case" "Date: today" "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz"
        "Flags: real" "No. Variables: 3" "No. Points: 2" "Variables:"
        "\t0\tfrequency\tfrequency grid=3" "\t1\tonoise_spectrum\tvoltage^2-density"
        "\t2\tonoise_rsp\tvoltage^2-density" "Values:"
    }
    set values {
        " 0\t1.000000000000000e+03" "\t2.0e-12" "\t2.0e-12" ""
        " 1\t1.000000000000000e+04" "\t2.0e-12" "\t2.0e-12" ""
    }
    file mkdir build/tests
    set fd [open $path w]
    puts $fd [subst [join [concat $lines [lrange $values 0 [expr {$kept - 1}]]] \n]]
    close $fd
    return $path
}

test noise-raw {an ascii raw file reads back, and one cut short fails} -setup {
    source benches/noise_groups.tcl
} -body {
    list [noise_groups::read_raw [noise_raw_case build/tests/noise_flat.raw 8]] \
        [catch {noise_groups::read_raw [noise_raw_case build/tests/noise_short.raw 5]} message] $message
} -result {{frequency {1.000000000000000e+03 1.000000000000000e+04} onoise_spectrum {2.0e-12 2.0e-12} onoise_rsp {2.0e-12 2.0e-12}} 1 {build/tests/noise_short.raw holds 6 words for 2 points of 3 vectors}}

# decisions of a search: residues at W, window, node movement, precharge, references, strobe
test decisions-known {each figure at its known value, the worst not in the first decision} -body {
    set figures [case decisions_known]
    set residues {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend residues [expr {round([dict get $figures residue_d${k}_mv])}]
    }
    list $residues [near [dict get $figures window_err_pct] 0.4 0.02] \
        [near [dict get $figures open_ns] 151.5 0.1] [near [dict get $figures node_move_mv] -1.5 0.01] \
        [near [dict get $figures precharge_err_mv] -0.2 0.005] \
        [near [dict get $figures ref_dev_release_mv] -2 0.01] [near [dict get $figures ref_dev_w_mv] 1 0.01] \
        [near [dict get $figures strobe_margin_ns] 10 0.1] [near [dict get $figures strobe_delay_ns] 41 0.1] \
        [near [dict get $figures node_cm_min_v] 1.55 0.001] [near [dict get $figures node_cm_max_v] 1.72 0.001]
} -result {{30 -100 -40 -15 25 12 -16 8} 1 1 1 1 1 1 1 1 1 1}

test decisions-order {the worst cases found in the other order} -body {
    set figures [case decisions_order]
    list [near [dict get $figures window_err_pct] 0.6 0.02] [near [dict get $figures open_ns] 152.5 0.1] \
        [near [dict get $figures node_move_mv] -1.5 0.01] [near [dict get $figures precharge_err_mv] 0.3 0.005] \
        [near [dict get $figures ref_dev_release_mv] 1.5 0.01] [near [dict get $figures ref_dev_w_mv] -2 0.01] \
        [near [dict get $figures strobe_margin_ns] 10 0.1] [near [dict get $figures strobe_delay_ns] 41 0.1] \
        [near [dict get $figures node_cm_min_v] 1.55 0.001] [near [dict get $figures node_cm_max_v] 1.72 0.001]
} -result {1 1 1 1 1 1 1 1 1 1}

test decisions-early-strobe {a strobe before its resolution fails} -body {
    case decisions_early
} -returnCodes error -match glob -result {*before its resolution*}

test decisions-missing {a decision that never resolves fails} -body {
    case decisions_missing
} -returnCodes error -match glob -result {*dc_tres*out of interval*}

test decisions-no-window {a window that never opens fails} -body {
    case decisions_nowindow
} -returnCodes error -match glob -result {*dc_topen*out of interval*}

test decisions-no-change {a search in which cmp never changes fails} -body {
    case decisions_nochange
} -returnCodes error -match glob -result {*cmp never changed*}

test decisions-no-release {a window with no precharge release before it fails} -body {
    case decisions_norelease
} -returnCodes error -match glob -result {*dc_trel*out of interval*}

# largest deviation from the final value, for vcm during the search
test deviation-known {largest deviation inside the window, above or below} -body {
    set figures [case deviation_known]
    list [near [dict get $figures up_mv] 8 0.05] [near [dict get $figures dn_mv] 9 0.05]
} -result {1 1}

test deviation-empty {a window with no sample fails} -body {
    case deviation_empty
} -returnCodes error -match glob -result {*holds no sample*}

# relative shift of vtune between the tuning on and off, for the dac bench
test shift-known {a fall and a rise of 5% from 200 mV} -body {
    set figures [case shift_known]
    list [near [dict get $figures dn_pct] -5 0.01] [near [dict get $figures up_pct] 5 0.01]
} -result {1 1}

# ngspice writes the missing figure's error ahead of the script's own, so both are looked for
proc shift_failure {name} {
    set text [exec ngspice -b tests/cases/$name.sp 2>@1]
    list [catch {ngspice::check_log $text}] [regexp -line {^Error: the .*} $text message] $message
}

test shift-empty {a window with no sample fails} -body {
    shift_failure shift_empty
} -result {1 1 {Error: the compared window holds no sample}}

test shift-zero {a reference at 0 V fails} -body {
    shift_failure shift_zero
} -result {1 1 {Error: the reference value is not positive}}

# phases of rb_timer over a search
test timer-known {window errors, longest phases, shortest az and strobe margin} -body {
    set figures [case timer_known]
    list [near [dict get $figures window1_err_pct] 0.10 0.002] [near [dict get $figures window8_err_pct] 0.12 0.002] \
        [near [dict get $figures window_err_pct] -0.30 0.002] [near [dict get $figures open_ns] 230 0.05] \
        [near [dict get $figures w_ev_ns] 6 0.05] [near [dict get $figures ev_strobe_ns] 25 0.05] \
        [near [dict get $figures strobe_az_ns] 1.5 0.05] [near [dict get $figures az_ns] 244.25 0.05] \
        [near [dict get $figures strobe_margin_ns] 13.2 0.05]
} -result {1 1 1 1 1 1 1 1 1}

# the failed measure's own error comes first, so the script's is looked for as well
test timer-missing {a period without its window fails} -body {
    set text [exec ngspice -b tests/cases/timer_missing.sp 2>@1]
    list [catch {ngspice::check_log $text}] [regexp -line {^Error: a phase of period 6 .*$} $text message] $message
} -result {1 1 {Error: a phase of period 6 is missing or out of order}}

test timer-still {a decision that never changes leaves no margin, and fails} -body {
    case timer_still
} -returnCodes error -result {ngspice: Error: no decision changed, so the strobe margin is unknown}

# the search and the measurement deck must draw the same mismatch
proc drain_errors {values} {
    set figures [dict create]
    foreach name {1p 1n 2p 2n 3p 3n 4p 4n} value $values {
        dict set figures drain_error_${name}_mv $value
    }
    return $figures
}

test same-draw-equal {equal differences give their largest change, whatever the common part} -setup {
    source benches/calibrated.tcl
} -body {
    format %.2f [same_draw [drain_errors {1.0 -2.0 0.5 0.3 -0.7 1.1 0.0 2.2}] \
        [drain_errors {1.45 -1.6 0.9 0.7 -0.3 1.5 0.4 2.6}]]
} -result 0.05

test same-draw-differ {one loop off by 0.6 mV, in either deck, fails; 0.2 mV passes} -setup {
    source benches/calibrated.tcl
} -body {
    list [catch {same_draw [drain_errors {1 1 1 1 1 1 1 1}] [drain_errors {1 1 1 1 1 1.6 1 1}]} message] \
        [catch {same_draw [drain_errors {1 1 1 1 1 1.6 1 1}] [drain_errors {1 1 1 1 1 1 1 1}]}] \
        [catch {same_draw [drain_errors {1 1 1 1 1 1.2 1 1}] [drain_errors {1 1 1 1 1 1 1 1}]}]
} -result {1 1 0}

test same-draw-missing {a missing drain error fails} -setup {
    source benches/calibrated.tcl
} -body {
    same_draw [drain_errors {1 1 1 1 1 1 1 1}] [dict remove [drain_errors {1 1 1 1 1 1 1 1}] drain_error_4n_mv]
} -returnCodes error -result {figure drain_error_4n_mv missing}

# the break in a flat, extracted rb_ota
test ota-flat-break {the cascode's gate moves to loop_gate and the drive comes out} -setup {
    source benches/reg.tcl
} -body {
    reg::break_any {
        ".subckt rb_ota inp outp vss"
        "X0 outp xgm_gatep xgm_drainp vss sg13_hv_nmos w=4u l=1u"
        "X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u"
        "C0 xgm_gatep vss 1.2f"
        ".ends"
    }
} -result {{.subckt rb_ota_loop inp outp vss xgm_gatep loop_gate
X0 outp loop_gate xgm_drainp vss sg13_hv_nmos w=4u l=1u
X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u
C0 xgm_gatep vss 1.2f
.ends rb_ota_loop}}

test ota-flat-missing {no cascode on xgm_gatep fails} -setup {
    source benches/reg.tcl
} -body {
    reg::break_any {".subckt rb_ota inp outp vss" "X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u" ".ends"}
} -returnCodes error -result {no device with gate xgm_gatep and a diffusion on outp in rb_ota}

test flat-break-source {a cascode extracted with outp as its source is found too} -setup {
    source benches/reg.tcl
} -body {
    lindex [split [lindex [reg::break_flat {
        ".subckt rb_ota inp outp vss"
        "X0 xgm_drainp xgm_gatep outp vss sg13_hv_nmos w=4u l=1u"
        "X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u"
        ".ends"
    }] 0] \n] 1
} -result {X0 xgm_drainp loop_gate outp vss sg13_hv_nmos w=4u l=1u}

# the break in a flat rb_rep, with its hold nodes brought out
test rep-flat-break {the replica's cascode breaks and the hold nodes become ports} -setup {
    source benches/reg.tcl
} -body {
    reg::break_flat {
        ".subckt rb_rep intp vdda vss"
        "X0 outp xgm_gatep xgm_drainp vss sg13_hv_nmos w=4u l=1u"
        "X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u"
        "X2 vdda holdp outp vdda sg13_hv_pmos w=8u l=4u"
        "X3 vdda holdn outn vdda sg13_hv_pmos w=8u l=4u"
        ".ends"
    } rb_rep {holdp holdn}
} -result {{.subckt rb_rep_loop intp vdda vss xgm_gatep loop_gate holdp holdn
X0 outp loop_gate xgm_drainp vss sg13_hv_nmos w=4u l=1u
X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u
X2 vdda holdp outp vdda sg13_hv_pmos w=8u l=4u
X3 vdda holdn outn vdda sg13_hv_pmos w=8u l=4u
.ends rb_rep_loop}}

test rep-flat-missing-net {a hold node that is not in the cell fails} -setup {
    source benches/reg.tcl
} -body {
    reg::break_flat {
        ".subckt rb_rep intp vdda vss"
        "X0 outp xgm_gatep xgm_drainp vss sg13_hv_nmos w=4u l=1u"
        "X1 xgm_gatep xgm_mirrorp vdda vdda sg13_hv_pmos w=1u l=9u"
        ".ends"
    } rb_rep {holdp}
} -returnCodes error -result {rb_rep has no net holdp}

# the planted offset in a flat, extracted rb_rep
test offset-flat {the loop A input that reads the plus drain takes the offset} -setup {
    source benches/offset_residue.tcl
} -body {
    offset::planted_flat {
        "X3 xgm_foldp1 xgm_drainp xgm_tailp xgm_tailp sg13_hv_pmos w=128u l=2u"
        "X4 xgm_drainp xgm_gatep outp vss sg13_hv_nmos w=4u l=1u"
        "C0 xgm_drainp vss 1f"
    }
} -result {{X3 xgm_foldp1 xgm_drainp_offset xgm_tailp xgm_tailp sg13_hv_pmos w=128u l=2u} {X4 xgm_drainp xgm_gatep outp vss sg13_hv_nmos w=4u l=1u} {C0 xgm_drainp vss 1f} {voffset xgm_drainp_offset xgm_drainp 5m}}

test offset-flat-missing {a flat rb_rep without that input fails} -setup {
    source benches/offset_residue.tcl
} -body {
    offset::planted_flat {"X4 xgm_drainp xgm_gatep outp vss sg13_hv_nmos w=4u l=1u"}
} -returnCodes error -result {no device with gate xgm_drainp in rb_rep}

# decks probe xgm.drainp in a schematic rb_ota and xgm_drainp in an extracted, flat one
test flat-ota {an rb_ota without an rb_gm instance is flat, whatever follows it} -body {
    list [ngspice::flat_ota tests/cases/ota_flat.spice] [ngspice::flat_ota tests/cases/ota_hier.spice] \
        [ngspice::flat_ota tests/cases/cells_none.spice]
} -result {1 0 0}

test mismatch-run {a header with the kit's mismatch libraries marks a sample} -setup {
    source benches/calibrated.tcl
    set saved [expr {[info exists ::env(SIGNOFF_HEADER)] ? $::env(SIGNOFF_HEADER) : ""}]
} -body {
    set ::env(SIGNOFF_HEADER) tests/cases/header_mismatch.spice
    set sample [mismatch_run]
    set ::env(SIGNOFF_HEADER) tests/cases/header_plain.spice
    list $sample [mismatch_run]
} -cleanup {
    set ::env(SIGNOFF_HEADER) $saved
} -result {1 0}

# the model's parameters from block runs
source benches/lib/model_fit.tcl

test fit-spread {eight points from 50 to 300 mV in equal ratios} -body {
    set points [fit::spread 0.05 0.3 8]
    list [llength $points] [near [lindex $points 0] 0.05 1e-12] [near [lindex $points end] 0.3 1e-12] \
        [near [expr {[lindex $points 1]/[lindex $points 0]}] [expr {6**(1.0/7)}] 1e-9]
} -result {8 1 1 1}

test fit-gm-at {linear between rows, exact at a row} -body {
    set table {{0.1 10e-6 0} {0.2 19e-6 0} {0.3 27e-6 0}}
    list [near [fit::gm_at $table 0.15] 14.5e-6 1e-12] [near [fit::gm_at $table 0.3] 27e-6 1e-12] \
        [near [fit::gm_at $table 0.25] 23e-6 1e-12]
} -result {1 1 1}

test fit-gm-outside {a vtune outside the table fails} -body {
    fit::gm_at {{0.1 10e-6 0} {0.2 19e-6 0}} 0.21
} -returnCodes error -result {vtune 0.21 lies outside the gm table}

test fit-gm-below {a vtune below the table fails} -body {
    fit::gm_at {{0.1 10e-6 0} {0.2 19e-6 0}} 0.09
} -returnCodes error -result {vtune 0.09 lies outside the gm table}

test fit-cubic {the cubic gives back its third harmonic} -body {
    set amplitude 0.3
    set a3 [fit::cubic_from_hd3 -56 $amplitude]
    set x [expr {$a3*$amplitude**2/4}]
    set hd3 [expr {20*log10($x/(1 - 3*$x))}]
    list [near $hd3 -56 1e-9] [near $a3 0.0701 0.0005]
} -result {1 1}

test fit-cubic-positive {a harmonic above the fundamental fails} -body {
    fit::cubic_from_hd3 3 0.3
} -returnCodes error -match glob -result {no cubic*}

test fit-replica {a known line, residue falling with gm as the transistors print it} -body {
    set points {}
    foreach gm {6e-6 9e-6 12e-6 15e-6} {
        lappend points [list $gm [expr {-0.3*($gm*0.49e-6 - 5e-12)/6e-12}]]
    }
    set result [fit::replica $points 0.3 5e-12]
    list [near [dict get $result c_int] 6e-12 1e-18] [near [dict get $result t_win] 0.49e-6 1e-12] \
        [dict get $result sign] [near [dict get $result balance_gm] [expr {5e-12/0.49e-6}] 1e-12]
} -result {1 1 -1 1}

test fit-replica-rising {the same line rising with gm keeps its sign} -body {
    set points {}
    foreach gm {6e-6 9e-6 12e-6} {
        lappend points [list $gm [expr {0.3*($gm*0.49e-6 - 5e-12)/6e-12}]]
    }
    set result [fit::replica $points 0.3 5e-12]
    list [dict get $result sign] [near [dict get $result t_win] 0.49e-6 1e-12]
} -result {1 1}

test fit-replica-short {two points fail} -body {
    fit::replica {{1e-6 0.1} {2e-6 -0.1}} 0.3 5e-12
} -returnCodes error -match glob -result {replica fit needs three points*}

test fit-replica-no-crossing {a residue that never crosses zero fails} -body {
    fit::replica {{1e-6 0.1} {2e-6 0.2} {3e-6 0.3}} 0.3 5e-12
} -returnCodes error -result {replica residue does not cross zero for positive gm}

test fit-inplace {a 12 ns lag and a ratio of 0.99} -body {
    set w [expr {2*acos(-1)*5e5}]
    set gm 11e-6
    set tau 12e-9
    set denominator [expr {1 + ($w*$tau)**2}]
    set re [expr {0.99*$gm/$denominator}]
    set im [expr {-0.99*$gm*$w*$tau/$denominator}]
    set result [fit::inplace $re $im [expr {-$re}] [expr {-$im}] 5e5 $gm]
    list [near [dict get $result tau] 12e-9 1e-15] [near [dict get $result ratio] 0.99 1e-9]
} -result {1 1}

test fit-inplace-lead {a leading transconductance fails} -body {
    fit::inplace 11e-6 0.4e-6 -11e-6 -0.4e-6 5e5 11e-6
} -returnCodes error -match glob -result {in-place transconductance leads*}

test fit-crossing {the sign change between codes, in both directions} -body {
    list [near [fit::crossing {8 24 40} {0.1 0.02 -0.06}] 28 1e-9] \
        [near [fit::crossing {8 24 40} {-0.1 -0.02 0.06}] 28 1e-9] [fit::crossing {8 24 40} {0.3 0.2 0.1}]
} -result {1 1 40}

test fit-near-codes {four codes around a balance, inside the DAC} -body {
    list [fit::near_codes 33.6] [fit::near_codes 1.2] [fit::near_codes 62]
} -result {{28 32 36 40} {0 4 8 12} {51 55 59 63}}

# the four figures of make job, from its two run folders
test job-results {code and f0 from the search, the settling time from enable} -setup {
    source benches/job.tcl
} -body {
    job::results tests/cases/job
} -result {code 34 f0_khz 501.18 f0_err_pct 0.24 t_settle_us 10.99}

test job-results-missing {a bench that printed no figure fails} -setup {
    source benches/job.tcl
} -body {
    job::results tests/cases/job_missing
} -returnCodes error -result {tests/cases/job_missing/enable/spec/enable/tt/command.log: no figure t_settle_us}

# capacitance by kind
test kinds-number {scale suffixes, and a word that is no number fails} -setup {
    source benches/node_kinds.tcl
} -body {
    list [kinds::number 0.76p] [kinds::number 7.9e-16] [kinds::number 2meg] [kinds::number 5] \
        [catch {kinds::number c=1f}]
} -result {7.6e-13 7.9e-16 2000000.0 5.0 1}

test kinds-cap-step {the cap corners' step read from the kit, and a missing corner fails} -setup {
    source benches/node_kinds.tcl
} -body {
    set text [slurp tests/cases/kinds_cap.lib]
    list [format %.3f [kinds::cap_step $text wcs]] [format %.3f [kinds::cap_step $text bcs]] \
        [catch {kinds::cap_step $text wcs_mismatch}]
} -result {0.100 -0.100 1}

test kinds-header {corners, temperature and supply replaced in a header} -setup {
    source benches/node_kinds.tcl
} -body {
    set text [kinds::header [slurp tests/cases/kinds_header.spice] ss wcs bcs -40 3.6]
    lsearch -all -inline -regexp [split $text \n] {mos_|cap_|res_|^\.temp|vdd=}
} -result {{.lib /pdk/models/cornerMOSlv.lib mos_ss} {.lib /pdk/models/cornerMOShv.lib mos_ss} {.lib /pdk/models/cornerRES.lib res_bcs} {.lib /pdk/models/cornerCAP.lib cap_wcs} {.temp -40} {.param vdd=3.6}}

test kinds-header-missing {a header without a cap library fails} -setup {
    source benches/node_kinds.tcl
} -body {
    set text [regsub -line {^.*cornerCAP.*$} [slurp tests/cases/kinds_header.spice] {}]
    kinds::header $text ss wcs bcs -40 3.6
} -returnCodes error -match glob -result {header has no line for*cornerCAP*}

test kinds-scale {plain capacitors scaled, devices left alone} -setup {
    source benches/node_kinds.tcl
} -body {
    lrange [split [kinds::scale_capacitors [slurp tests/cases/kinds_cells.spice] 1.1] \n] 1 4
} -result {{X0 a b vss vss sg13_hv_nmos w=0.5u l=0.5u} {Cw0 a b 8.69e-16} {cp a vss 8.36e-13 $ fixed part} {xc1 a vss cap_cmim w=5u l=5u}}

test kinds-scale-none {a netlist without a plain capacitor fails} -setup {
    source benches/node_kinds.tcl
} -body {
    kinds::scale_capacitors "X0 a b vss vss sg13_hv_nmos w=0.5u l=0.5u" 1.1
} -returnCodes error -result {no plain capacitor in the netlist}

# runs of nodes made of known parts: cmim moved by the cap corners, the scaled plain part, a
# divider leg on the filter nodes, and a MOS part that the ss run moves by -4%
proc kinds_runs {{step 0.1}} {
    set parts {c1 {1.4 0.3 0.1 0.2} c2 {3.0 1.2 0.1 0.1} cint {4.0 0.8 0 0.6}}
    set runs [dict create]
    foreach {name cmim fixed mos} [list tt 1 1 1 cap_wcs [expr {1 + $step}] 1 1 \
            cap_bcs [expr {1 - $step}] 1 1 fixed 1 1.1 1 ss 1 1 0.96] {
        set run [dict create leg 0.1 lag -0.05]
        dict for {node values} $parts {
            lassign $values c f leg m
            dict set run $node [expr {$cmim*$c + $fixed*$f + $leg + $mos*$m}]
        }
        dict set runs $name $run
    }
    return $runs
}

test kinds-analyse {shares and movements of known nodes} -setup {
    source benches/node_kinds.tcl
} -body {
    set figures [kinds::analyse [kinds_runs] {ss} 0.1 -0.1 1.1]
    lmap name {c1_cmim_pct c1_fixed_pct c1_mos_pct c2_cmim_pct cint_cmim_pct cint_mos_ss_pct
            c1_cap_wcs_pct sqrt_cap_wcs_pct f0_cap_wcs_pct f0_ss_pct} {
        format %.2f [dict get $figures $name]
    }
} -result {70.00 20.00 10.00 68.18 74.07 -4.00 7.00 6.91 0.47 -0.20}

test kinds-analyse-sign {cap corners read the wrong way round fail} -setup {
    source benches/node_kinds.tcl
} -body {
    kinds::analyse [kinds_runs -0.1] {ss} 0.1 -0.1 1.1
} -returnCodes error -match glob -result {shares of c1 out of range*}

test kinds-analyse-missing {a missing run fails} -setup {
    source benches/node_kinds.tcl
} -body {
    kinds::analyse [dict remove [kinds_runs] fixed] {ss} 0.1 -0.1 1.1
} -returnCodes error -match glob -result {*fixed*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
