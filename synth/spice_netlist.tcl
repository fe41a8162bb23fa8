package require json

# The kit subcircuits take their pins in their own order, which write_spice does not know, so
# the netlist is written here from the JSON netlist and the .subckt lines of the kit.

proc kit_pin_orders {spice_file} {
    set orders [dict create]
    set handle [open $spice_file r]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell pins]} {
            dict set orders $cell [regexp -all -inline {\S+} $pins]
        }
    }
    close $handle
    return $orders
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {![regexp {^[A-Za-z]} $name]} {
        set name n$name
    }
    return $name
}

proc write_cell_spice {json_file kit_spice spice_file top ports header} {
    set handle [open $json_file r]
    set design [json::json2dict [read $handle]]
    close $handle
    set module [dict get $design modules $top]
    set orders [kit_pin_orders $kit_spice]

    # net names
    # Port bits take the port name with the index appended (code_in0), other bits a visible
    # name if one exists.
    set names [dict create]
    set taken [dict create]
    dict for {port data} [dict get $module ports] {
        set bits [dict get $data bits]
        set index 0
        foreach bit $bits {
            set name [expr {[llength $bits] > 1 ? "$port$index" : $port}]
            if {[dict exists $names $bit]} {
                error "port bits $name and [dict get $names $bit] share one net"
            }
            dict set names $bit $name
            dict set taken $name 1
            incr index
        }
    }
    foreach hidden {0 1} {
        dict for {net data} [dict get $module netnames] {
            if {[dict get $data hide_name] != $hidden} continue
            set bits [dict get $data bits]
            set index 0
            foreach bit $bits {
                if {![dict exists $names $bit] && [string is integer -strict $bit]} {
                    if {$hidden} {
                        set name n$bit
                    } elseif {[llength $bits] > 1} {
                        set name [spice_name ${net}_$index]
                    } else {
                        set name [spice_name $net]
                    }
                    while {[dict exists $taken $name]} {
                        append name _
                    }
                    dict set names $bit $name
                    dict set taken $name 1
                }
                incr index
            }
        }
    }
    foreach port $ports {
        if {![dict exists $taken $port]} {
            error "port $port missing from the netlist"
        }
    }

    # instances
    set lines [list $header ".subckt $top [join $ports] vddc vss"]
    set count 0
    set driven [dict create]
    dict for {cell data} [dict get $module cells] {
        set type [dict get $data type]
        if {![dict exists $orders $type]} {
            error "cell $cell of type $type is not a kit subcircuit"
        }
        set connections [dict get $data connections]
        set directions [dict get $data port_directions]
        incr count
        set nets [list]
        foreach pin [dict get $orders $type] {
            if {$pin eq "VDD"} {
                lappend nets vddc
            } elseif {$pin eq "VSS"} {
                lappend nets vss
            } elseif {[dict exists $connections $pin]} {
                set bit [lindex [dict get $connections $pin] 0]
                if {![dict exists $names $bit]} {
                    error "cell $cell pin $pin is tied to $bit"
                }
                lappend nets [dict get $names $bit]
                if {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                    dict set driven [dict get $names $bit] 1
                }
            } elseif {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                lappend nets open_${count}_$pin
            } else {
                error "cell $cell pin $pin is not connected"
            }
        }
        set instance [expr {[string index $cell 0] eq "\$" ? "x$count" : "x[spice_name $cell]"}]
        lappend lines "$instance [join $nets] $type"
    }
    # Estimated routing of each driven net, about 10 um of metal 1 and 2 at 0.1 fF/um, as the
    # kit's wire-load capacitor. Without a linear capacitance on the nets, the PSP charges of
    # the cells alone stopped the whole-circuit transients with "timestep too small".
    lappend lines "* estimated wire loads"
    foreach net [lsort [dict keys $driven]] {
        lappend lines "xw_$net $net vss cparasitic c=1f"
    }
    lappend lines ".ends"

    set handle [open $spice_file w]
    puts $handle [join $lines \n]
    close $handle
    puts "write_cell_spice: $count instances written to $spice_file"
}
