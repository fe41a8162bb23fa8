# measurements at the code that the whole circuit's own search reaches:
# the search runs first, then an analog-only deck at that code through the pin code
source [file join [file dirname [info script]] lib ngspice.tcl]

proc code_params {code} {
    set params [dict create code $code]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set params c$bit [expr {($code >> $bit) & 1}]
    }
    return $params
}

# the search runs rb_cal in Icarus through d_cosim; the view "cells" runs its kit cells as
# transistors instead, to show that both reach the same code
proc search {dir {view cosim}} {
    set deck [ngspice::compose $dir search benches/search.sp {}]
    if {$view eq "cells"} {
        set fd [open $deck]
        set text [read $fd]
        close $fd
        set cosim ".include benches/cosim/rb_cal.spice\n"
        if {[string first $cosim $text] < 0} {
            error "the search deck does not include the d_cosim view of rb_cal"
        }
        set fd [open $deck w]
        puts -nonewline $fd [string map [list $cosim ".include build/synth/rb_cal.spice\n"] $text]
        close $fd
    }
    lassign [ngspice::run_ladder $dir $deck] attempt figures
    ngspice::require $figures {code ready}
    dict set figures search_attempt $attempt
    if {[dict get $figures ready] != 1} {
        error "the search did not latch a code"
    }
    set code [expr {int([dict get $figures code])}]
    if {$code != [dict get $figures code] || $code < 0 || $code > 63} {
        error "searched code out of range: [dict get $figures code]"
    }
    return $figures
}

proc measure {dir bench code} {
    set decks {cal ac cal_cells ac hd3 tone job twotone noise noise}
    if {![dict exists $decks $bench]} {
        error "unknown bench $bench"
    }
    set body benches/[dict get $decks $bench].sp
    set deck [ngspice::compose $dir $bench $body [code_params $code]]
    set kind [expr {$bench eq "noise" ? "noise" : "analog"}]
    lassign [ngspice::run_ladder $dir $deck $kind] attempt figures
    return $figures
}

# the search deck and the measurement deck each draw their own mismatch at the corner's seed;
# the difference between the two drain errors of each filter transconductor, at the same code in
# both, must agree. The common part still settles at the end of the search, and the two sides of
# a drawn rb_ota settle about 0.1 mV apart; different draws differ by about 1 mV.
proc drain_difference {search measure} {
    set worst 0
    foreach gm {1 2 3 4} {
        set names [list drain_error_${gm}p_mv drain_error_${gm}n_mv]
        ngspice::require $search $names
        ngspice::require $measure $names
        lassign $names plus minus
        set found [expr {[dict get $search $plus] - [dict get $search $minus]}]
        set measured [expr {[dict get $measure $plus] - [dict get $measure $minus]}]
        set worst [expr {max($worst, abs($found - $measured))}]
    }
    return $worst
}

proc same_draw {search measure {limit 0.3}} {
    set worst [drain_difference $search $measure]
    if {$worst > $limit} {
        error "the search and the measurement at its code drew different mismatch: drain error differences differ by up to $worst mV"
    }
    return $worst
}

# a mismatch sample reads the kit's mismatch libraries
proc mismatch_run {} {
    set fd [open $::env(SIGNOFF_HEADER)]
    set header [read $fd]
    close $fd
    return [regexp -nocase {_mismatch\M} $header]
}

proc main {bench} {
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set found [search $dir [expr {$bench eq "cal_cells" ? "cells" : "cosim"}]]
    set code [expr {int([dict get $found code])}]
    set figures [measure $dir $bench $code]
    set wanted {cal {f0_khz f0_err_pct q} cal_cells {f0_khz f0_err_pct q} hd3 {hd3_dbc} job {gain_low_db gain_high_db reject_db}
        noise {out_uvrms}}
    ngspice::require $figures [dict get $wanted $bench]
    if {$bench in {cal cal_cells}} {
        if {[mismatch_run]} {
            puts "draw_difference_mv = [same_draw $found $figures]"
        } else {
            puts "draw_difference_mv = [drain_difference $found $figures]"
        }
    }
    puts "code = $code"
    puts "search_attempt = [dict get $found search_attempt]"
    if {$bench in {cal cal_cells}} {
        set search_figures {t_ready_us strobe_margin_ns strobe_delay_ns node_cm_min_v node_cm_max_v}
        for {set decision 1} {$decision <= 8} {incr decision} {
            lappend search_figures residue_d${decision}_mv
        }
        ngspice::require $found $search_figures
        foreach name $search_figures {
            puts "search_$name = [dict get $found $name]"
        }
    }
    foreach name [dict get $wanted $bench] {
        puts "$name = [dict get $figures $name]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
