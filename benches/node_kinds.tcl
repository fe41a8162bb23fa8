# capacitance of the two filter nodes and of the integration node, split by what moves it
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval kinds {
    # name, MOS corner, cap corner, res corner, temperature, vdda; each variant replaces those of
    # the header, so the bench runs at tt. The last four are the sign-off corners.
    variable variants {
        tt      tt typ typ 27 3.3
        cap_wcs tt wcs typ 27 3.3
        cap_bcs tt bcs typ 27 3.3
        ss      ss typ typ 27 3.3
        ff      ff typ typ 27 3.3
        tt_m40  tt typ typ -40 3.3
        tt_85   tt typ typ 85 3.3
        ss_m40  ss typ typ -40 3.3
        ss_85   ss typ typ 85 3.3
        ff_m40  ff typ typ -40 3.3
        ff_85   ff typ typ 85 3.3
        res_wcs tt typ wcs 27 3.3
        res_bcs tt typ bcs 27 3.3
        vdd_3v0 tt typ typ 27 3.0
        vdd_3v6 tt typ typ 27 3.6
        ss_cold ss wcs wcs -40 3.0
        ss_hot  ss wcs bcs 85 3.0
        ff_cold ff bcs wcs -40 3.6
        ff_hot  ff bcs bcs 85 3.6
    }
    variable vtune 0.15
    # every plain capacitor, the bench's load among them, is scaled by this in one more run
    variable fixed_scale 1.1
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc kinds::slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc kinds::spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# a SPICE number with its scale suffix
proc kinds::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $suffixes {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa*$scale}]
        }
    }
    error "unknown scale in $text"
}

# the fraction by which a cap corner moves cap_cmim's area and cparasitic, read from the kit
proc kinds::cap_step {text corner} {
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.lib\\s+cap_$corner\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^\.param\s+cap_cpara\s*=\s*(\S+)} $line -> value]} {
            return [expr {$value - 1}]
        }
    }
    error "no cap_cpara for cap_$corner"
}

# the corner's header with other corners, temperature and supply
proc kinds::header {text mos cap res temp vdd} {
    foreach {pattern replacement} [list \
            {(cornerMOS[lh]v\.lib\s+)mos_\w+} "\\1mos_$mos" \
            {(cornerCAP\.lib\s+)cap_\w+} "\\1cap_$cap" \
            {(cornerRES\.lib\s+)res_\w+} "\\1res_$res" \
            {(?n)^\.temp\s+\S+} ".temp $temp" \
            {(?n)^(\.param\s+vdd\s*=\s*)\S+} "\\1$vdd"] {
        if {[regsub -all -nocase $pattern $text $replacement text] == 0} {
            error "header has no line for $pattern"
        }
    }
    return $text
}

# every plain capacitor of a netlist scaled
proc kinds::scale_capacitors {text scale} {
    set out {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(c\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head value tail]} {
            set line "$head[format %.6g [expr {$scale*[number $value]}]]$tail"
            incr count
        }
        lappend out $line
    }
    if {$count == 0} {
        error "no plain capacitor in the netlist"
    }
    return [join $out \n]
}

# one deck under a header and a netlist
proc kinds::run {dir name deck header netlist params} {
    set saved [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    try {
        set path [ngspice::compose $dir $name $deck $params]
        lassign [ngspice::run_ladder $dir $path analog] attempt figures
    } finally {
        lassign $saved ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    }
    return $figures
}

# both decks at the vtune that gives the filter the in-place transconductance gm_target (gm2,
# from node 1 into node 2), as the search would, or at the bench's vtune without one
proc kinds::measure {dir name header netlist params {gm_target ""}} {
    variable vtune
    set vt $vtune
    for {set pass 1} {1} {incr pass} {
        set nodes [run $dir node_${name}_$pass benches/model_node.sp $header $netlist \
            [dict merge [dict create vt $vt] $params]]
        ngspice::require $nodes {node_c1_injected node_c2 node_y21_re node_y21_im fmeas cleg}
        set gm [expr {abs([dict get $nodes node_y21_re])}]
        if {$gm_target eq "" || abs($gm/$gm_target - 1) < 1e-3} {
            break
        }
        if {$pass == 4} {
            error "gm in $name still [format %.3g $gm] against [format %.3g $gm_target] at vtune $vt"
        }
        # gm follows vtune linearly
        set vt [expr {$vt*$gm_target/$gm}]
    }
    set ints [run $dir int_$name benches/node_int.sp $header $netlist [dict merge [dict create vt $vt] $params]]
    ngspice::require $ints {cint_p cint_n}
    set result [dict create c1 [dict get $nodes node_c1_injected] c2 [dict get $nodes node_c2] \
        cint [expr {([dict get $ints cint_p] + [dict get $ints cint_n])/2}] leg [dict get $nodes cleg]]
    dict for {key value} $result {
        if {$value <= 0} {
            error "$key is not positive in $name: $value"
        }
    }
    # gm4 across node 1 lags as gm2 does, which reads as a negative capacitance on node 1
    dict set result lag [expr {[dict get $nodes node_y21_im]/(2*acos(-1)*[dict get $nodes fmeas])}]
    dict set result gm $gm
    dict set result vtune $vt
    return $result
}

# shares by kind and movements per variant. leg is what each filter node holds of its divider,
# which no corner moves and the scaling does not reach. The MOS part is what is left, and its
# movement is given for the variants in typical, those with typical caps, resistors and supply.
proc kinds::analyse {runs typical step_wcs step_bcs fixed_scale} {
    set tt [dict get $runs tt]
    set figures [dict create]
    foreach node {c1 c2 cint} {
        set base [dict get $tt $node]
        set wcs [expr {[dict get $runs cap_wcs $node]/$base - 1}]
        set bcs [expr {[dict get $runs cap_bcs $node]/$base - 1}]
        set cmim [expr {($wcs - $bcs)/($step_wcs - $step_bcs)}]
        set fixed [expr {([dict get $runs fixed $node]/$base - 1)/($fixed_scale - 1)}]
        if {$node ne "cint"} {
            set fixed [expr {$fixed + [dict get $tt leg]/$base}]
        }
        set mos [expr {1 - $cmim - $fixed}]
        if {$cmim <= 0 || $cmim >= 1 || $mos <= 0 || $fixed < 0} {
            error "shares of $node out of range: cmim $cmim, mos $mos, fixed $fixed"
        }
        dict set figures ${node}_pf [expr {1e12*$base}]
        dict set figures ${node}_cmim_pct [expr {100*$cmim}]
        dict set figures ${node}_mos_pct [expr {100*$mos}]
        dict set figures ${node}_fixed_pct [expr {100*$fixed}]
        dict for {name run} $runs {
            if {$name in {tt fixed}} {
                continue
            }
            set move [expr {[dict get $run $node]/$base - 1}]
            dict set figures ${node}_${name}_pct [expr {100*$move}]
            if {$name in $typical} {
                dict set figures ${node}_mos_${name}_pct [expr {100*$move/$mos}]
            }
        }
    }
    dict set figures c1_lag_pct [expr {100*[dict get $tt lag]/[dict get $tt c1]}]

    set root [expr {sqrt([dict get $tt c1]*[dict get $tt c2])}]
    dict for {name run} $runs {
        if {$name in {tt fixed}} {
            continue
        }
        set move [expr {sqrt([dict get $run c1]*[dict get $run c2])/$root - 1}]
        set cint [expr {[dict get $run cint]/[dict get $tt cint] - 1}]
        dict set figures sqrt_${name}_pct [expr {100*$move}]
        # f0 after the search goes as C_int over sqrt(C1e C2e)
        dict set figures f0_${name}_pct [expr {100*((1 + $cint)/(1 + $move) - 1)}]
    }
    return $figures
}

proc kinds::main {} {
    variable variants
    variable fixed_scale
    set dir $::env(SIGNOFF_DIR)
    ngspice::spiceinit $dir
    set header [slurp $::env(SIGNOFF_HEADER)]
    if {![regexp -nocase {(\S+)cornerMOShv\.lib} $header -> models]} {
        error "header has no hv MOS library"
    }
    set caps [slurp ${models}cornerCAP.lib]
    set step_wcs [cap_step $caps wcs]
    set step_bcs [cap_step $caps bcs]

    set runs [dict create]
    set typical {}
    set gm_target ""
    foreach {name mos cap res temp vdd} $variants {
        if {$cap eq "typ" && $res eq "typ" && $vdd == 3.3} {
            lappend typical $name
        }
        set path [file join $dir header_$name.spice]
        spit $path [header $header $mos $cap $res $temp $vdd]
        dict set runs $name [measure $dir $name $path $::env(SIGNOFF_NETLIST) {} $gm_target]
        if {$gm_target eq ""} {
            set gm_target [dict get $runs $name gm]
        }
    }
    set netlist [file join $dir cells_fixed.spice]
    spit $netlist [scale_capacitors [slurp $::env(SIGNOFF_NETLIST)] $fixed_scale]
    dict set runs fixed [measure $dir fixed [file join $dir header_tt.spice] $netlist \
        [dict create cload_pf $fixed_scale] $gm_target]

    dict for {name value} [analyse $runs $typical $step_wcs $step_bcs $fixed_scale] {
        puts "$name = [format %.4g $value]"
    }
    dict for {name run} $runs {
        puts "vtune_${name}_mv = [format %.4g [expr {1e3*[dict get $run vtune]}]]"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch kinds::main message]} {
        puts stderr $message
        exit 1
    }
}
