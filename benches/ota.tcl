# drain loop of one rb_ota, schematic or extracted, broken at the plus side's cascode gate and
# loaded as biquad node 2
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] reg.tcl]

namespace eval ota {}

# an extracted rb_ota is flat: its cascode is the one device with drain outp and gate xgm_gatep
proc ota::break_flat {ports body} {
    set hits 0
    set others 0
    set out [list]
    foreach line $body {
        set words [split $line]
        if {[string tolower [string index $line 0]] in {x m}
                && [string equal -nocase [lindex $words 1] outp]
                && [string equal -nocase [lindex $words 2] xgm_gatep]} {
            lset words 2 loop_gate
            incr hits
        } elseif {[lsearch -exact -nocase [lrange $words 1 end] xgm_gatep] >= 0} {
            incr others
        }
        lappend out [join $words]
    }
    if {$hits != 1} {
        error "expected one device with drain outp and gate xgm_gatep in rb_ota, found $hits"
    }
    if {!$others} {
        error "nothing in rb_ota drives xgm_gatep besides the cascode"
    }
    return [list [reg::format_subckt rb_ota_loop [concat $ports xgm_gatep loop_gate] $out]]
}

# rb_ota_loop with two more ports, loop_drive and loop_gate, from the schematic or the extraction
proc ota::broken {cells} {
    lassign [reg::subckt $cells rb_ota] ports body
    if {[llength [lsearch -all -nocase -regexp $body {\srb_gm(\s|$)}]]} {
        return "[join [reg::break_ota $cells] \n\n]\n"
    }
    return "[join [break_flat $ports $body] \n\n]\n"
}

proc ota::main {} {
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set cells [reg::lines [reg::slurp $::env(SIGNOFF_NETLIST)]]
    set fd [open [file join $dir ota_loop.spice] w]
    puts -nonewline $fd [broken $cells]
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
