# drain loop of one rb_ota, schematic or extracted, broken at the plus side's cascode gate and
# loaded as biquad node 2
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] reg.tcl]

namespace eval ota {}

proc ota::main {} {
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set cells [reg::lines [reg::slurp $::env(SIGNOFF_NETLIST)]]
    set fd [open [file join $dir ota_loop.spice] w]
    puts -nonewline $fd "[join [reg::break_any $cells] \n\n]\n"
    close $fd
    set figures [ngspice::run $dir [ngspice::compose $dir ota_loop benches/ota_loop.sp {}]]
    ngspice::require $figures {reg_pm_deg gain_500k_db unity_mhz}
    dict set figures pm_deg [dict get $figures reg_pm_deg]
    reg::loop_figures $figures
    foreach name {reg_pm_deg gain_500k_db unity_mhz} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {ota::main} message]} {
        puts stderr $message
        exit 1
    }
}
