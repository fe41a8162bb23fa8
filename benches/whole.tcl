# transients of the whole circuit (the analog and rb_cal as kit cells) or of one block: the deck
# named after the bench runs through the integration settings of ngspice::run_ladder, and its
# figures are printed
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval whole {
    variable wanted {
        enable {t_settle_us t_ready_us t_out_us v_final_mv vcm_dev_mv}
        wake {t_settle_us t_ready_us t_out_us v_final_mv}
        startup {t_settle_us t_ready_us t_out_us v_final_mv}
        supply {idd_ua t_ready_us}
        pdown {ipd_ua ipd_vdda_ua ipd_vddc_ua}
        timer {window1_err_pct window8_err_pct window_err_pct open_ns w_ev_ns ev_strobe_ns
            strobe_az_ns az_ns strobe_margin_ns idd_ua idd_cmp_ua idd_off_na}
    }

    # the timer's window is timed to a few ps, which the whole circuit's 20 ns steps blur
    variable ladder {timer timer}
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
    variable ladder
    set kind whole
    if {[dict exists $ladder $bench]} {
        set kind [dict get $ladder $bench]
    }
    lassign [ngspice::run_ladder $dir $deck $kind] attempt figures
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
