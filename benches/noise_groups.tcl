# output noise of the biquad at vtune 0.14 V by device group, from the per-device densities;
# an estimate that no row reads
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval noise_groups {
    # leaf instance names, first match wins
    variable groups {
        {M1 triode pairs} {^xm1[pn]$}
        {loop A input pairs} {^xin[pn][12]$}
        {loop A sinks} {^xsink[pn][12]$}
        {loop A mirror} {^xmir[pn][12]$}
        {loop A zero resistors} {^xrz[pn]$}
        {loop A fold cascodes} {^xcas[pn][12]$}
        {loop A tail} {^xtail[pn]$}
        {M3 cascodes} {^xm3[pn]$}
        {PMOS loads} {^xload[pn]_}
        {CMFB} {^xcm}
        {rppd dividers} {^xr[12][pn]$}
        {bias} {^xb[npc]}
        {switches and inverters} {^x(off|inv)}
        {cmim series resistance} {^x(c[12]|f[12]|cc)[pn]$}
        {source and vcm resistors} {^r(sp|sn|mid)$}
    }
}

# names and points of an ascii raw file with real values
proc noise_groups::read_raw {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set lines [split $text \n]
    set count [lindex [lsearch -inline -glob $lines "No. Variables:*"] end]
    set points [lindex [lsearch -inline -glob $lines "No. Points:*"] end]
    set at [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $at < 0 || $values < 0} {
        error "$path is not an ascii raw file"
    }
    set names [list]
    foreach line [lrange $lines $at+1 $at+$count] {
        lappend names [lindex [split [string trimleft $line \t] \t] 1]
    }
    set words [regexp -all -inline {\S+} [join [lrange $lines $values+1 end] " "]]
    if {[llength $words] != $points * ($count + 1)} {
        error "$path holds [llength $words] words for $points points of $count vectors"
    }
    set columns [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set column [list]
        for {set p 0} {$p < $points} {incr p} {
            lappend column [lindex $words [expr {$p * ($count + 1) + 1 + $i}]]
        }
        dict set columns [lindex $names $i] $column
    }
    return $columns
}

# integral of a density over frequency, a power law between neighbouring points as ngspice does
proc noise_groups::integrate {frequency density} {
    set total 0.0
    foreach f0 [lrange $frequency 0 end-1] f1 [lrange $frequency 1 end] \
            a [lrange $density 0 end-1] b [lrange $density 1 end] {
        if {$a > 0 && $b > 0 && abs($b - $a) > 1e-9 * $a} {
            set slope [expr {log($b / $a) / log($f1 / $f0)}]
            if {abs($slope + 1) < 1e-6} {
                set total [expr {$total + $a * $f0 * log($f1 / $f0)}]
            } else {
                set total [expr {$total + $a * $f0 / ($slope + 1) * (($f1 / $f0) ** ($slope + 1) - 1)}]
            }
        } else {
            set total [expr {$total + 0.5 * ($a + $b) * ($f1 - $f0)}]
        }
    }
    return $total
}

# a device's own vector is onoise_NAME; its sources add _SOURCE to it
proc noise_groups::devices {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set devices [list]
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set parts [split [string range $name 7 end] _]
        set source 0
        for {set i 1} {$i < [llength $parts]} {incr i} {
            if {[dict exists $known onoise_[join [lrange $parts 0 $i-1] _]]} {
                set source 1
                break
            }
        }
        if {!$source} {
            lappend devices $name
        }
    }
    return $devices
}

# onoise_n.xfilter.xgm2.xgm.xm1p.nsg13_hv_nmos is xm1p of xgm2; onoise_rsp is rsp at the top
proc noise_groups::leaf {device} {
    set path [split [string range $device 7 end] .]
    if {[llength $path] < 3} {
        return [list [lindex $path 0] top]
    }
    set path [lrange $path 1 end-1]
    set owner [lsearch -inline -regexp $path {^xgm[0-9]$}]
    return [list [lindex $path end] [expr {$owner eq "" ? "filter" : $owner}]]
}

proc noise_groups::group {instance} {
    variable groups
    foreach {name pattern} $groups {
        if {[regexp $pattern $instance]} {
            return $name
        }
    }
    return other
}

proc noise_groups::add {sums key power} {
    upvar $sums sum
    if {![dict exists $sum $key]} {
        dict set sum $key 0.0
    }
    dict set sum $key [expr {[dict get $sum $key] + $power}]
}

proc noise_groups::table {columns} {
    variable groups
    set frequency [dict get $columns frequency]
    set by_group [dict create]
    set by_owner [dict create]
    foreach {name pattern} $groups {
        dict set by_group $name 0.0
    }
    set negative [list]
    set others [list]
    foreach device [devices [dict keys $columns]] {
        set density [dict get $columns $device]
        if {[tcl::mathfunc::min {*}$density] < 0} {
            lappend negative $device
        }
        set power [integrate $frequency $density]
        lassign [leaf $device] instance owner
        set name [group $instance]
        if {$name eq "other"} {
            lappend others $instance
        }
        add by_group $name $power
        add by_owner $owner $power
    }
    return [list $by_group $by_owner $negative $others \
        [integrate $frequency [dict get $columns onoise_spectrum]]]
}

proc noise_groups::show {title powers total} {
    puts [format "%-40s %9s %7s" $title "uV rms" share]
    dict for {name power} $powers {
        puts [format "%-40s %9.1f %6.1f%%" $name [expr {sqrt(max($power, 0)) * 1e6}] [expr {100 * $power / $total}]]
    }
}

proc noise_groups::main {} {
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set figures [ngspice::run $dir [ngspice::compose $dir noise_groups benches/noise_groups.sp {}]]
    ngspice::require $figures total_uvrms
    lassign [table [read_raw [file join $dir noise_groups.raw]]] by_group by_owner negative others total
    set sum [tcl::mathop::+ {*}[dict values $by_group]]
    if {abs($sum / $total - 1) > 0.01} {
        error "the groups add to [expr {sqrt($sum) * 1e6}] uV rms against [expr {sqrt($total) * 1e6}]"
    }
    if {[dict get $by_group {rppd dividers}] <= 0} {
        error "the rppd dividers make no noise"
    }
    show group $by_group $total
    puts ""
    show transconductor $by_owner $total
    puts ""
    puts [format "%-40s %9.1f" "sum of the groups" [expr {sqrt($sum) * 1e6}]]
    puts [format "%-40s %9.1f" "ngspice onoise_total" [dict get $figures total_uvrms]]
    if {[llength $others]} {
        puts "in no group: [lsort -unique $others]"
    }
    if {[llength $negative]} {
        puts "negative density somewhere in the band: [join $negative {, }]"
    }
    puts "out_uvrms = [expr {sqrt($total) * 1e6}]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {noise_groups::main} message]} {
        puts stderr $message
        exit 1
    }
}
