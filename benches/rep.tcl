# drain loop of the replica's plus side in its window, on one extracted rb_rep broken at the
# cascode's gate; an operating point with the sampling switches on gives the hold voltages
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] reg.tcl]

namespace eval rep {
    # the held outputs must sit where the sampling left them
    variable drift_mv 20
}

proc rep::main {} {
    variable drift_mv
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set cells [reg::lines [reg::slurp $::env(SIGNOFF_NETLIST)]]
    set fd [open [file join $dir rep_loop.spice] w]
    puts -nonewline $fd "[join [reg::break_flat $cells rb_rep {holdp holdn}] \n\n]\n"
    close $fd

    set sampled [ngspice::run $dir [ngspice::compose $dir rep_hold benches/rep_hold.sp {}]]
    ngspice::require $sampled {holdp_v holdn_v outp_v}
    set held [dict create hold_p [dict get $sampled holdp_v] hold_n [dict get $sampled holdn_v]]
    set figures [ngspice::run $dir [ngspice::compose $dir rep_loop benches/rep_loop.sp $held]]
    ngspice::require $figures {outp_v reg_pm_deg gain_500k_db unity_mhz}

    set drift [expr {1e3 * ([dict get $figures outp_v] - [dict get $sampled outp_v])}]
    if {abs($drift) > $drift_mv} {
        error [format "held output moved %.1f mV from the sampled one" $drift]
    }
    dict set figures pm_deg [dict get $figures reg_pm_deg]
    reg::loop_figures $figures
    puts [format "outp_drift_mv = %.3f" $drift]
    foreach name {reg_pm_deg gain_500k_db unity_mhz} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {rep::main} message]} {
        puts stderr $message
        exit 1
    }
}
