# measurements at the code that the whole circuit's own search reaches:
# the search runs first, then analog-only decks at that code through the pin code
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] model.tcl]

proc code_params {code} {
    set params [dict create code $code]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set params c$bit [expr {($code >> $bit) & 1}]
    }
    return $params
}

# swap one include line of a composed deck
proc replace_include {deck old new} {
    set fd [open $deck]
    set text [read $fd]
    close $fd
    set line ".include $old\n"
    if {[string first $line $text] < 0} {
        error "$deck does not include $old"
    }
    set fd [open $deck w]
    puts -nonewline $fd [string map [list $line ".include $new\n"] $text]
    close $fd
}

# copies of the bench's top and of rb_top in the run folder, with the gated clock from rb_cal to
# the analog core through an rppd and cmim delay of about 5 ns at the level shifter's threshold
proc skewed_top {dir} {
    set fd [open spice/rb_top.spice]
    set text [read $fd]
    close $fd
    set core "+ cmp strobe vdda vddc vss rb_core\n"
    if {[string first " pd_n cal_on clk_cal\n$core" $text] < 0} {
        error "spice/rb_top.spice: the core's instance has changed"
    }
    set text [string map [list " pd_n cal_on clk_cal\n$core" " pd_n cal_on clk_late\n$core"] $text]
    set delay "xskew_r clk_cal clk_late vss rppd w=0.5u l=36u b=0\nxskew_c clk_late vss cap_cmim w=16u l=16u\n"
    set text [string map [list ".ends rb_top" "${delay}.ends rb_top"] $text]
    set fd [open [file join $dir rb_top_skew.spice] w]
    puts -nonewline $fd $text
    close $fd

    set fd [open benches/top.spice]
    set text [read $fd]
    close $fd
    set fd [open [file join $dir top_skew.spice] w]
    puts -nonewline $fd [string map [list ".include spice/rb_top.spice\n" ".include [file join $dir rb_top_skew.spice]\n"] $text]
    close $fd
}

# the delay of the late clock at the level shifter's threshold, from the third rising edge on
proc add_skew_measure {deck} {
    set fd [open $deck]
    set text [read $fd]
    close $fd
    foreach anchor {"set xtrtol=7\n" ".endc\n"} {
        if {[string first $anchor $text] < 0} {
            error "$deck has no line [string trim $anchor]"
        }
    }
    set save "set xtrtol=7\nsave v(xdut.clk_cal) v(xdut.clk_late)\n"
    set measure [join {
        "let skew_from = 0.5u + 2.5*clk_period"
        "meas tran skew_early when v(xdut.clk_cal)=vhalf rise=1 from=$&skew_from"
        "meas tran skew_late when v(xdut.clk_late)=vhalf rise=1 from=$&skew_from"
        "let skew_ns = (skew_late - skew_early)*1e9"
        "echo \"fig skew_ns = $&skew_ns\""
        ".endc\n"} \n]
    set text [string map [list "set xtrtol=7\n" $save ".endc\n" $measure] $text]
    set fd [open $deck w]
    puts -nonewline $fd $text
    close $fd
}

# the search runs rb_cal in Icarus through d_cosim; the view "cells" runs its kit cells as
# transistors instead, to show that both reach the same code, and the view "skew" delays the
# timer's clock against rb_cal's
proc search {dir {view cosim}} {
    set deck [ngspice::compose $dir search benches/search.sp {}]
    if {$view eq "cells"} {
        replace_include $deck benches/cosim/rb_cal.spice build/synth/rb_cal.spice
    } elseif {$view eq "skew"} {
        skewed_top $dir
        replace_include $deck benches/top.spice [file join $dir top_skew.spice]
        add_skew_measure $deck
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

# an analog-only deck at a pin code: the corner frequency (ac), the 0.6 Vpp tone (tone), the two
# tones (twotone) or .noise (noise)
proc measure {dir deck code} {
    if {$deck ni {ac tone twotone noise}} {
        error "unknown measurement deck $deck"
    }
    set composed [ngspice::compose $dir $deck benches/$deck.sp [code_params $code]]
    set kind [expr {$deck eq "noise" ? "noise" : "analog"}]
    lassign [ngspice::run_ladder $dir $composed $kind] attempt figures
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

namespace eval calibrated {
    variable wanted {
        ac {f0_khz f0_err_pct q dc_gain_db}
        tone {hd3_dbc}
        twotone {gain_low_db gain_high_db reject_db}
        noise {out_uvrms}
    }
    variable search_figures {t_ready_us window_err_pct open_ns node_move_mv precharge_err_mv
        ref_dev_release_mv ref_dev_w_mv strobe_margin_ns strobe_delay_ns node_cm_min_v node_cm_max_v}
}

proc calibrated::print {figures names {prefix ""}} {
    ngspice::require $figures $names
    foreach name $names {
        puts "$prefix$name = [dict get $figures $name]"
    }
}

# the real-number model from block runs at this corner, its own search and filter, against the
# transistors' search and corner frequency
proc calibrated::model {dir code f0} {
    set parameters [blocks::characterise $dir]
    set params_file [file join $dir model.params]
    blocks::write_params $params_file $parameters
    set modelled [model::run [file join $dir model] $params_file]
    foreach name {model_code model_f0_khz} {
        if {![dict exists $modelled $name]} {
            error "the model printed no $name"
        }
    }
    puts "model_code = [dict get $modelled model_code]"
    puts "model_f0_khz = [dict get $modelled model_f0_khz]"
    puts "model_f0_diff_pct = [expr {100*([dict get $modelled model_f0_khz]/$f0 - 1)}]"
    puts "model_code_diff = [expr {[dict get $modelled model_code] - $code}]"
    blocks::print $parameters model_
}

# cal: one search, then every figure that needs its code; search: the search and the corner
# frequency alone, for the mismatch samples; cal_cells: the same with rb_cal as transistor cells;
# skew: the same with the timer's clock late
proc calibrated::main {bench} {
    variable wanted
    variable search_figures
    set views {cal cosim search cosim cal_cells cells skew skew}
    if {![dict exists $views $bench]} {
        error "unknown bench $bench"
    }
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set found [search $dir [dict get $views $bench]]
    set code [expr {int([dict get $found code])}]
    puts "code = $code"
    puts "search_attempt = [dict get $found search_attempt]"

    set response [measure $dir ac $code]
    ngspice::require $response [dict get $wanted ac]
    if {[mismatch_run]} {
        puts "draw_difference_mv = [same_draw $found $response]"
    } else {
        puts "draw_difference_mv = [drain_difference $found $response]"
    }
    print $response [dict get $wanted ac]
    set names $search_figures
    for {set decision 1} {$decision <= 8} {incr decision} {
        lappend names residue_d${decision}_mv
    }
    print $found $names search_
    if {$bench eq "skew"} {
        print $found skew_ns
    }
    if {$bench ne "cal"} {
        return
    }

    foreach deck {tone twotone noise} {
        print [measure $dir $deck $code] [dict get $wanted $deck]
    }
    model $dir $code [dict get $response f0_khz]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {calibrated::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
