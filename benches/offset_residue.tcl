# residue that the replica's auto-zero leaves of a deliberate 5 mV offset in its plus-side loop A,
# at a pin code near balance; the offset is a source in a bench copy of the cells
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] reg.tcl]
source [file join [file dirname [info script]] calibrated.tcl]

namespace eval offset {
    variable offset_mv 5
}

# rb_gm with a source in series with the gate of loop A's plus-side input that reads the drain
proc offset::planted_gm {cells} {
    variable offset_mv
    lassign [reg::subckt $cells rb_gm] ports body
    set hits 0
    set out [list]
    foreach line $body {
        set words [split $line]
        if {[string equal -nocase [lindex $words 0] xinp1]} {
            if {![string equal -nocase [lindex $words 2] drainp]} {
                error "xinp1 has [lindex $words 2] at its gate, not drainp"
            }
            lset words 2 drainp_offset
            incr hits
        }
        lappend out [join $words]
    }
    if {$hits != 1} {
        error "expected one xinp1 in rb_gm, found $hits"
    }
    lappend out "voffset drainp_offset drainp ${offset_mv}m"
    return [reg::format_subckt rb_gm_offset $ports $out]
}

# an extracted rb_rep is flat: the fingers of its plus-side loop A input that reads the drain are
# the devices with gate xgm_drainp
proc offset::planted_flat {body} {
    variable offset_mv
    set hits 0
    set out [list]
    foreach line $body {
        set words [split $line]
        if {[string tolower [string index $line 0]] in {x m}
                && [string equal -nocase [lindex $words 2] xgm_drainp]} {
            lset words 2 xgm_drainp_offset
            incr hits
        }
        lappend out [join $words]
    }
    if {!$hits} {
        error "no device with gate xgm_drainp in rb_rep"
    }
    lappend out "voffset xgm_drainp_offset xgm_drainp ${offset_mv}m"
    return $out
}

# copies of rb_gm, rb_rep and rb_core in which only the replica carries the offset
proc offset::planted_cells {cells core} {
    lassign [reg::subckt $cells rb_rep] ports body
    if {[llength [lsearch -all -nocase -regexp $body {\srb_gm(\s|$)}]]} {
        set text [list [planted_gm $cells]]
        set body [reg::retarget $body rb_gm rb_gm_offset {}]
    } else {
        set text [list]
        set body [planted_flat $body]
    }
    lappend text [reg::format_subckt rb_rep_offset $ports $body]
    lassign [reg::subckt $core rb_core] ports body
    lappend text [reg::format_subckt rb_core_offset $ports [reg::retarget $body rb_rep rb_rep_offset {}]]
    return "[join $text \n\n]\n"
}

proc offset::residue {dir name body code} {
    set deck [ngspice::compose $dir $name $body [code_params $code]]
    lassign [ngspice::run_ladder $dir $deck analog] attempt figures
    ngspice::require $figures {residue_w5_mv}
    return [dict get $figures residue_w5_mv]
}

proc offset::main {} {
    set dir $::env(SIGNOFF_DIR)
    set root $::ngspice::root
    ngspice::spiceinit $dir
    if {![info exists ::env(SIGNOFF_CODE)]} {
        error "give the pin code, as signoff sim ... --at code=N"
    }
    set code [expr {int($::env(SIGNOFF_CODE))}]
    set cells [reg::lines [reg::slurp $::env(SIGNOFF_NETLIST)]]
    set core [reg::lines [reg::slurp [file join $root spice/rb_core.spice]]]

    set fd [open [file join $dir offset_cells.spice] w]
    puts -nonewline $fd [planted_cells $cells $core]
    close $fd
    set text [reg::slurp [file join $root benches/balance.sp]]
    set planted [string map [list "+ cmp strobe vdda vddc 0 rb_core\n" \
        "+ cmp strobe vdda vddc 0 rb_core_offset\n.include [file join $dir offset_cells.spice]\n"] $text]
    if {$planted eq $text} {
        error "the balance deck has no rb_core instance to replace"
    }
    set fd [open [file join $dir balance_offset.sp] w]
    puts -nonewline $fd $planted
    close $fd

    set clean [residue $dir clean benches/balance.sp $code]
    set above [residue $dir above benches/balance.sp [expr {$code + 1}]]
    set shifted [residue $dir shifted [file join $dir balance_offset.sp] $code]
    set per_code [expr {$clean - $above}]
    if {$per_code <= 0} {
        error "the residue does not fall with the code: $clean mV at $code, $above mV above"
    }
    puts "residue_mv = $clean"
    puts "residue_above_mv = $above"
    puts "residue_offset_mv = $shifted"
    puts "offset_left_codes = [expr {($shifted - $clean) / $per_code}]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {offset::main} message]} {
        puts stderr $message
        exit 1
    }
}
