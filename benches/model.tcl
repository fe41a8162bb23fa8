# parameters of the real-number model from block runs at the corner; the cal bench adds the
# model's own search and filter against the transistors'
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib model_fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tb model.tcl]

namespace eval blocks {
    # codes of the four replica windows
    variable replica_codes {8 24 40 56}
    variable gm_points 8
}

proc blocks::deck {dir name params} {
    set deck [ngspice::compose $dir $name benches/$name.sp $params]
    lassign [ngspice::run_ladder $dir $deck analog] attempt figures
    return $figures
}

proc blocks::code_bits {prefix code} {
    set params [dict create]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set params $prefix$bit [expr {($code >> $bit) & 1}]
    }
    return $params
}

# residues at four codes, one window each, as points {gm residue}
proc blocks::replica_points {dir codes taps table} {
    set params [dict create]
    foreach code $codes letter {a b c d} {
        set params [dict merge $params [code_bits $letter $code]]
    }
    set replica [deck $dir model_rep $params]
    ngspice::require $replica rep_open_2_ns
    set ::blocks::t_open [expr {1e-9*[dict get $replica rep_open_2_ns]}]
    set points {}
    foreach code $codes k {2 3 4 5} {
        ngspice::require $replica rep_residue_${k}_mv
        lappend points [list [fit::gm_at $table [lindex $taps $code]] [expr {1e-3*[dict get $replica rep_residue_${k}_mv]}]]
    }
    return $points
}

# every block run at this corner; returns the model's parameters as a dict
proc blocks::characterise {dir} {
    variable replica_codes
    variable gm_points

    # dac taps and the reference step
    set dac [deck $dir model_dac {}]
    set taps {}
    for {set code 0} {$code < 64} {incr code} {
        ngspice::require $dac tap_$code
        lappend taps [dict get $dac tap_$code]
    }
    ngspice::require $dac dv_ref

    # transconductance table over the taps' range
    set vtunes [fit::spread [expr {0.95*[lindex $taps 0]}] [expr {1.05*[lindex $taps end]}] $gm_points]
    set params [dict create]
    foreach v $vtunes index [fit::indices $gm_points] {
        dict set params vt$index $v
    }
    set ota [deck $dir model_ota $params]
    set table {}
    foreach index [fit::indices $gm_points] {
        ngspice::require $ota [list gm_vt_$index gm_gm_$index gm_go_$index]
        lappend table [list [dict get $ota gm_vt_$index] [expr {abs([dict get $ota gm_gm_$index])}] [dict get $ota gm_go_$index]]
    }

    # replica residues: four codes across the DAC find the balance roughly, since residues far
    # from it leave the node's linear range, then four codes around it give the fit
    set first [replica_points $dir $replica_codes $taps $table]
    set near [fit::near_codes [fit::crossing $replica_codes [lmap point $first {lindex $point 1}]]]
    set points [replica_points $dir $near $taps $table]

    # nodes and one ota's third harmonic at the tap nearest the replica's balance, since the
    # filter's lag and losses change with vtune
    set balance [fit::crossing $near [lmap point $points {lindex $point 1}]]
    set middle [lindex $taps [expr {min(max(round($balance), 0), 63)}]]
    set node [deck $dir model_node [dict create vt $middle]]
    ngspice::require $node {node_g1 node_c1 node_g2 node_c2 node_y21_re node_y21_im node_y12_re node_y12_im fmeas csc}
    set hd3 [deck $dir model_hd3 [dict create vt $middle]]
    ngspice::require $hd3 ota_hd3_dbc

    set gm_middle [fit::gm_at $table $middle]
    set result [dict create \
        taps $taps gm $table \
        c1e [dict get $node node_c1] c2e [dict get $node node_c2] \
        g1_other [expr {[dict get $node node_g1] - $gm_middle}] g2 [dict get $node node_g2] \
        a3 [fit::cubic_from_hd3 [dict get $hd3 ota_hd3_dbc] 0.3] \
        csc [dict get $node csc] dv_ref [dict get $dac dv_ref]]
    set replica_fit [fit::replica $points [dict get $dac dv_ref] [dict get $node csc]]
    dict set result c_int [dict get $replica_fit c_int]
    dict set result t_win [dict get $replica_fit t_win]
    dict set result t_open $::blocks::t_open
    dict set result replica_fit_mv [dict get $replica_fit worst_mv]
    dict set result ota_hd3_dbc [dict get $hd3 ota_hd3_dbc]
    set inplace [fit::inplace [dict get $node node_y21_re] [dict get $node node_y21_im] \
        [dict get $node node_y12_re] [dict get $node node_y12_im] [dict get $node fmeas] $gm_middle]
    dict set result gm_ratio [dict get $inplace ratio]
    dict set result tau_gm [dict get $inplace tau]
    return $result
}

# a parameter of the corner's header, or the bench default that ngspice::compose puts in
proc blocks::header_param {name default} {
    set fd [open $::env(SIGNOFF_HEADER)]
    set header [read $fd]
    close $fd
    if {[regexp -nocase -line "^\\s*\\.param\\M.*\\m${name}\\s*=\\s*(\[0-9.eE+-\]+)" $header -> value]} {
        return $value
    }
    return $default
}

proc blocks::header_temp {} {
    set fd [open $::env(SIGNOFF_HEADER)]
    set header [read $fd]
    close $fd
    if {![regexp -nocase -line {^\s*\.temp\s+(\S+)} $header -> value]} {
        error "no .temp in the corner's header"
    }
    return $value
}

proc blocks::write_params {path parameters} {
    set f_clk [expr {1e6*[header_param fclk_mhz 1]}]
    set duty [header_param duty 0.5]
    set fd [open $path w]
    puts $fd "# written by benches/model.tcl from block runs at $::env(SIGNOFF_CORNER)"
    puts $fd "corner $::env(SIGNOFF_CORNER)"
    puts $fd "temp [header_temp]"
    puts $fd "f_clk $f_clk"
    puts $fd "duty $duty"
    set code 0
    foreach tap [dict get $parameters taps] {
        puts $fd "tap $code $tap"
        incr code
    }
    foreach row [dict get $parameters gm] {
        puts $fd "gm [join $row { }]"
    }
    foreach name {c1e c2e g1_other g2 gm_ratio tau_gm a3 csc dv_ref c_int} {
        puts $fd "$name [dict get $parameters $name]"
    }
    puts $fd "t_open [dict get $parameters t_open]"
    puts $fd "t_win [dict get $parameters t_win]"
    puts $fd "cmp_offset 0"
    puts $fd "rep_error 0"
    # spreads for the mismatch draws only, the budgets of the comparator and of loop A
    puts $fd "sigma_cmp 1e-3"
    puts $fd "sigma_rep 0.005"
    close $fd
}

proc blocks::print {parameters prefix} {
    puts "${prefix}c1e_pf = [expr {1e12*[dict get $parameters c1e]}]"
    puts "${prefix}c2e_pf = [expr {1e12*[dict get $parameters c2e]}]"
    puts "${prefix}csc_pf = [expr {1e12*[dict get $parameters csc]}]"
    puts "${prefix}c_int_pf = [expr {1e12*[dict get $parameters c_int]}]"
    puts "${prefix}t_win_ns = [expr {1e9*[dict get $parameters t_win]}]"
    puts "${prefix}replica_fit_mv = [dict get $parameters replica_fit_mv]"
    puts "${prefix}ota_hd3_dbc = [dict get $parameters ota_hd3_dbc]"
    puts "${prefix}gm_ratio = [dict get $parameters gm_ratio]"
    puts "${prefix}tau_gm_ns = [expr {1e9*[dict get $parameters tau_gm]}]"
}

# the block runs alone, for the model's sweeps
proc blocks::main {} {
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set parameters [characterise $dir]
    write_params [file join $dir model.params] $parameters
    print $parameters block_
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {blocks::main} message]} {
        puts stderr $message
        exit 1
    }
}
