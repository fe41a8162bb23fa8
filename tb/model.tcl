namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable integer_options {code draws seed}
    variable real_options {hd3_vpp tau_vtune}
}

proc model::sources {} {
    variable root
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    list [file join $root rtl rb_biquad_model.sv] [file join $root tb rb_model_params.sv] \
        [file join $root tb tb_rb_model.sv] [file join $root rtl rb_cal.sv] \
        [file join $cells sg13g2_udp.v] [file join $cells sg13g2_stdcell.v]
}

# compiled once per build folder, again when a source is newer than the image
# The kit models print one "sorry" line per ifnone timing path, which Icarus ignores, so only
# the exit status and error lines decide.
proc model::compile {build} {
    file mkdir $build
    set image [file join $build tb_rb_model.vvp]
    set sources [sources]
    if {[file exists $image]} {
        set fresh 1
        foreach source $sources {
            if {[file mtime $source] > [file mtime $image]} {
                set fresh 0
            }
        }
        if {$fresh} {
            return $image
        }
    }
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image -s tb_rb_model {*}$sources 2>@1} log]} {
        error "model: compile failed\n$log"
    }
    foreach line [split $log \n] {
        if {[string match -nocase "*error*" $line]} {
            file delete $image
            error "model: compile reported errors\n$log"
        }
    }
    return $image
}

proc model::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# options are plusargs, +name=value
proc model::check_options {options} {
    variable integer_options
    variable real_options
    foreach option $options {
        if {![regexp {^\+(\w+)=(.+)$} $option -> name value]} {
            error "model: option $option is not +name=value"
        }
        if {$name in $integer_options} {
            if {![string is integer -strict $value]} {
                error "model: option $option needs a whole number"
            }
        } elseif {$name in $real_options} {
            if {![is_number $value]} {
                error "model: option $option needs a number"
            }
        } else {
            error "model: unknown option $option"
        }
    }
}

proc model::option_given {options name} {
    expr {[lsearch -glob $options "+$name=*"] >= 0}
}

proc model::required {options} {
    set names {model_vtune_mv model_gm_us model_go_us model_f0_khz model_f0_err_pct model_q}
    if {![option_given $options code]} {
        lappend names model_code model_ready_us
    }
    if {[option_given $options hd3_vpp]} {
        lappend names model_hd3_dbc model_gain_db
    }
    if {[option_given $options draws]} {
        lappend names model_draw_code_min model_draw_code_max model_draw_f0_err_pct_mean \
            model_draw_f0_err_pct_sigma model_draw_f0_err_pct_min model_draw_f0_err_pct_max
    }
    return $names
}

# the bench's output, with its log kept in the build folder
proc model::simulate {build params args} {
    check_options $args
    set image [compile $build]
    set params [file normalize $params]
    set status [catch {exec vvp -n $image +params=$params {*}$args 2>@1} output]
    set fd [open [file join $build model.log] w]
    puts $fd $output
    close $fd
    if {$status} {
        error "model: simulation failed\n$output"
    }
    check_output $output
    return $output
}

proc model::check_output {output} {
    set lines [split $output \n]
    foreach line $lines {
        if {[regexp {^(FATAL|ERROR|VVP ERROR)} $line]} {
            error "model: simulation failed\n$output"
        }
    }
    if {[lsearch -exact $lines "ALL DONE"] < 0} {
        error "model: the bench did not reach its end\n$output"
    }
}

proc model::figures {output required} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![string match "model_*" $line]} {
            continue
        }
        if {![regexp {^(model_\w+) = (\S+)$} $line -> name value]} {
            error "model: unreadable figure line: $line"
        }
        if {![is_number $value]} {
            error "model: figure $name is not a number: $value"
        }
        if {[dict exists $figures $name]} {
            error "model: figure $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "model: figure $name missing"
        }
    }
    return $figures
}

proc model::draws {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^draw \d+ code \d+ f0_khz \S+$} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc model::run {build params args} {
    figures [simulate $build $params {*}$args] [required $args]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1} {
        puts stderr "usage: tclsh tb/model.tcl PARAMS ?+code=N? ?+hd3_vpp=X? ?+draws=N +seed=S? ?+tau_vtune=T?"
        exit 2
    }
    set options [lrange $::argv 1 end]
    if {[catch {
        set output [model::simulate [file join $model::root build model] [lindex $::argv 0] {*}$options]
        set figures [model::figures $output [model::required $options]]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach line [model::draws $output] {
        puts $line
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}
