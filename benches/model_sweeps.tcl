# records of the real-number model that are too long for transistors: f0 over temperature with
# the code searched at 27 C, HD3 against amplitude, and the search over mismatch draws
source [file join [file dirname [file dirname [file normalize [info script]]]] tb model.tcl]

namespace eval sweeps {}

proc sweeps::params_at {run temp} {
    set found {}
    foreach path [glob -nocomplain -types d [file join $run spec model_blocks tt_temp_*]] {
        set value [string range [file tail $path] [string length tt_temp_] end]
        if {[string is double -strict $value] && abs($value - $temp) < 1e-9} {
            lappend found [file join $path model.params]
        }
    }
    if {[llength $found] != 1 || ![file isfile [lindex $found 0]]} {
        error "no single parameter file at $temp C in $run"
    }
    return [lindex $found 0]
}

proc sweeps::write_csv {path header rows} {
    set fd [open $path w]
    puts $fd "# written by benches/model_sweeps.tcl, from the model"
    puts $fd [join $header ,]
    foreach row $rows {
        puts $fd [join $row ,]
    }
    close $fd
}

# f0 at every temperature with the code that the model's search finds at 27 C
proc sweeps::temperature {run} {
    set build [file join $run model]
    set reference [model::run $build [params_at $run 27]]
    set code [dict get $reference model_code]
    puts "model code searched at 27 C: $code"
    puts [format "%6s %10s %12s" temp_c f0_khz f0_err_pct]
    set rows {}
    set outside 0
    set temps {}
    for {set temp -40} {$temp <= 85} {incr temp 5} {
        lappend temps $temp
    }
    foreach temp [lsort -integer [concat $temps 27]] {
        set figures [model::run $build [params_at $run $temp] +code=$code]
        set f0 [dict get $figures model_f0_khz]
        set error_pct [dict get $figures model_f0_err_pct]
        set mark [expr {abs($error_pct) > 6 ? "outside 6%" : ""}]
        if {$mark ne ""} {
            incr outside
        }
        puts [format "%6d %10.2f %+12.3f %s" $temp $f0 $error_pct $mark]
        lappend rows [list $temp $code $f0 $error_pct]
    }
    write_csv [file join $run f0_temperature.csv] {temp_c code f0_khz f0_err_pct} $rows
    puts "temperatures outside 6% with the 27 C code: $outside"
}

# third harmonic at the searched code from 0.1 to 1.2 Vpp differential
proc sweeps::harmonic {params out} {
    set build [file join [file dirname $out] model]
    set searched [model::run $build $params]
    set code [dict get $searched model_code]
    puts "model code: $code"
    puts [format "%8s %10s" vpp hd3_dbc]
    set rows {}
    foreach vpp {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} {
        set figures [model::run $build $params +code=$code +hd3_vpp=$vpp]
        puts [format "%8.2f %10.2f" $vpp [dict get $figures model_hd3_dbc]]
        lappend rows [list $vpp $code [dict get $figures model_hd3_dbc]]
    }
    write_csv $out {vpp code hd3_dbc} $rows
}

# searches with the comparator offset and the replica's residue error drawn
proc sweeps::mismatch {params draws seed out} {
    set build [file join [file dirname $out] model]
    set output [model::simulate $build $params +draws=$draws +seed=$seed]
    set figures [model::figures $output [model::required [list +draws=$draws]]]
    set rows {}
    foreach line [model::draws $output] {
        lassign $line -> draw -> code -> f0
        lappend rows [list $draw $code $f0]
    }
    if {[llength $rows] != $draws} {
        error "[llength $rows] draws printed of $draws"
    }
    write_csv $out {draw code f0_khz} $rows
    dict for {name value} $figures {
        if {[string match model_draw_* $name]} {
            puts "$name = $value"
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set usage "usage: tclsh benches/model_sweeps.tcl temp RUN | hd3 PARAMS CSV | draws PARAMS N SEED CSV"
    if {[catch {
        switch -- [lindex $argv 0] {
            temp {sweeps::temperature [lindex $argv 1]}
            hd3 {sweeps::harmonic [lindex $argv 1] [lindex $argv 2]}
            draws {sweeps::mismatch {*}[lrange $argv 1 4]}
            default {error $usage}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
