namespace eval fit {}

proc fit::indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# count points from low to high in equal ratios
proc fit::spread {low high count} {
    if {$count < 2 || $low <= 0 || $high <= $low} {
        error "no spread of $count points from $low to $high"
    }
    set result {}
    foreach index [indices $count] {
        lappend result [expr {$low*pow($high/$low, double($index)/($count - 1))}]
    }
    return $result
}

# gm at vtune from rows {vtune gm go}, piecewise linear as in the model
proc fit::gm_at {table vtune} {
    set previous {}
    foreach row $table {
        lassign $row v gm
        if {$previous ne "" && $vtune <= $v} {
            lassign $previous v0 gm0
            if {$v <= $v0} {
                error "gm table is not in increasing vtune at $v"
            }
            return [expr {$gm0 + ($gm - $gm0)*($vtune - $v0)/($v - $v0)}]
        }
        if {$previous eq "" && $vtune < $v} {
            break
        }
        set previous $row
        if {$vtune == $v} {
            return $gm
        }
    }
    error "vtune $vtune lies outside the gm table"
}

# relative cubic a3 of i = gm (v - a3 v^3) from its third harmonic at peak amplitude A,
# taken as compressive
proc fit::cubic_from_hd3 {hd3_dbc amplitude} {
    if {$amplitude <= 0 || $hd3_dbc >= 0} {
        error "no cubic from hd3 $hd3_dbc dBc at $amplitude V"
    }
    set ratio [expr {pow(10.0, $hd3_dbc/20.0)}]
    return [expr {4*$ratio/((1 + 3*$ratio)*$amplitude*$amplitude)}]
}

# residue = dv_ref (gm t_win - csc)/c_int fitted by least squares to points {gm residue}; the
# sign of the measured residue is taken so that it rises with gm
proc fit::replica {points dv_ref csc} {
    set count [llength $points]
    if {$count < 3} {
        error "replica fit needs three points, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set denominator [expr {$count*$sxx - $sx*$sx}]
    if {$denominator <= 0} {
        error "replica points do not spread in gm"
    }
    set slope [expr {($count*$sxy - $sx*$sy)/$denominator}]
    set intercept [expr {($sy - $slope*$sx)/$count}]
    set sign [expr {$slope < 0 ? -1 : 1}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs($y - $slope*$x - $intercept))}]
    }
    set slope [expr {$sign*$slope}]
    set intercept [expr {$sign*$intercept}]
    if {$intercept >= 0} {
        error "replica residue does not cross zero for positive gm"
    }
    set c_int [expr {-$dv_ref*$csc/$intercept}]
    return [dict create c_int $c_int t_win [expr {$slope*$c_int/$dv_ref}] sign $sign \
        balance_gm [expr {-$intercept/$slope}] worst_mv [expr {1e3*$worst}]]
}

# in-place gm of the filter's transconductors from Y21 and Y12 at frequency f: a first-order lag
# tau and a ratio to the block-alone gm, so that their gm is ratio gm / (1 + s tau)
proc fit::inplace {y21_re y21_im y12_re y12_im frequency gm} {
    set w [expr {2*acos(-1)*$frequency}]
    set taus {}
    set magnitudes {}
    foreach {re im} [list $y21_re $y21_im [expr {-$y12_re}] [expr {-$y12_im}]] {
        if {$re == 0} {
            error "in-place transconductance has no real part"
        }
        # y21 and -y12 are gm (1 - j w tau) / (1 + (w tau)^2)
        lappend taus [expr {-$im/($w*$re)}]
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set tau [expr {([lindex $taus 0] + [lindex $taus 1])/2}]
    if {$tau < 0} {
        error "in-place transconductance leads by [expr {-$tau}] s"
    }
    set magnitude [expr {([lindex $magnitudes 0] + [lindex $magnitudes 1])/2}]
    return [dict create tau $tau ratio [expr {$magnitude*sqrt(1 + ($w*$tau)**2)/$gm}]]
}

# code where residues at increasing codes change sign, interpolated; the end code when they do not
proc fit::crossing {codes residues} {
    if {[llength $codes] != [llength $residues] || [llength $codes] < 2} {
        error "crossing needs matching codes and residues"
    }
    foreach c0 [lrange $codes 0 end-1] c1 [lrange $codes 1 end] \
            r0 [lrange $residues 0 end-1] r1 [lrange $residues 1 end] {
        if {$r0 == 0} {
            return $c0
        }
        if {($r0 < 0) != ($r1 < 0) || $r1 == 0} {
            return [expr {$c0 + ($c1 - $c0)*$r0/($r0 - $r1)}]
        }
    }
    set first [lindex $residues 0]
    set last [lindex $residues end]
    return [expr {abs($first) < abs($last) ? [lindex $codes 0] : [lindex $codes end]}]
}

# four codes around a balance, six codes apart at most, inside the DAC
proc fit::near_codes {balance} {
    set centre [expr {min(max(round($balance), 6), 57)}]
    return [list [expr {$centre - 6}] [expr {$centre - 2}] [expr {$centre + 2}] [expr {$centre + 6}]]
}
