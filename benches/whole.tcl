# whole-circuit transients (the analog and rb_cal as kit cells): the deck named after the bench
# runs through the integration settings of ngspice::run_ladder, and its figures are printed
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval whole {
    variable wanted {
        enable {t_settle_us t_ready_us t_out_us v_final_mv vcm_dev_mv}
        wake {t_settle_us t_ready_us t_out_us v_final_mv}
        startup {t_settle_us t_ready_us t_out_us v_final_mv}
        supply {idd_ua t_ready_us}
        pdown {ipd_ua ipd_vdda_ua ipd_vddc_ua}
    }
}

# the supply window runs from 12.5 to 14.5 us and must start after the code has latched
proc whole::check {bench figures} {
    if {$bench eq "supply" && [dict get $figures t_ready_us] > 11.9} {
        error "the code latched at [dict get $figures t_ready_us] us, inside the current window"
    }
}

proc whole::main {bench} {
    variable wanted
    if {![dict exists $wanted $bench]} {
        error "unknown bench $bench"
    }
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set deck [ngspice::compose $dir $bench benches/$bench.sp {}]
    lassign [ngspice::run_ladder $dir $deck] attempt figures
    ngspice::require $figures [dict get $wanted $bench]
    check $bench $figures
    foreach name [dict get $wanted $bench] {
        puts "$name = [dict get $figures $name]"
    }
    puts "integration_attempt = $attempt"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {whole::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
