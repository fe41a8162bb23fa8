namespace eval merge {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable summed {w ad as pd ps}
}

proc merge::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value suffix]} {
        error "unreadable number $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    if {![dict exists $scales $suffix]} {
        error "unreadable number $text"
    }
    expr {$value * [dict get $scales $suffix]}
}

proc merge::is_mos {model} {
    regexp -nocase {^sg13_(hv|lv)_(nmos|pmos)$} $model
}

# reads Magic's flat netlist into {name ports elements}, with each element as
# {kind nodes model params line}
proc merge::parse {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {![regexp {^\* (\S+), extracted by Magic$} [lindex $lines 0] -> title]} {
        error "first line is not Magic's: [lindex $lines 0]"
    }

    set name ""
    set ports {}
    set elements {}
    set state before
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {![llength $words] || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt" && $state eq "before" && [llength $words] > 2} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends" && $state eq "inside"} {
            set state after
            continue
        }
        if {$state ne "inside" || [string first [string index $first 0] xcr] < 0} {
            error "line $number is not understood: $line"
        }
        if {[dict exists $seen $first]} {
            error "line $number repeats the name [lindex $words 0]"
        }
        dict set seen $first 1
        if {[catch {element $words} element]} {
            error "line $number: $element: $line"
        }
        lappend elements [list {*}$element $line]
    }
    if {$state ne "after"} {
        error "no complete .subckt"
    }
    if {$name ne $title} {
        error "the first line names $title and the .subckt $name"
    }
    if {![llength $elements]} {
        error "$name holds no element"
    }
    list $name $ports $elements
}

# {kind nodes model params} of one element line; kind is mos, other or wire
proc merge::element {words} {
    set letter [string tolower [string index [lindex $words 0] 0]]
    if {$letter in {c r}} {
        if {[llength $words] != 4} {
            error "a capacitor or resistor needs two nodes and a value"
        }
        number [lindex $words 3]
        return [list wire [lrange $words 1 2] "" {}]
    }
    set split [lsearch -regexp $words {=}]
    if {$split < 0} {
        set split [llength $words]
    }
    if {$split < 3 || [lsearch -not -regexp [lrange $words $split end] {^[^=]+=[^=]+$}] >= 0} {
        error "unreadable device"
    }
    set model [lindex $words $split-1]
    set nodes [lrange $words 1 $split-2]
    set params [dict create]
    foreach pair [lrange $words $split end] {
        lassign [split $pair =] key value
        dict set params [string tolower $key] $value
    }
    if {![is_mos $model]} {
        return [list other $nodes $model $params]
    }
    if {[llength $nodes] != 4} {
        error "a MOS needs four nodes"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "a MOS needs $key"
        }
    }
    dict for {key value} $params {
        if {$key ne "pre_layout"} {
            number $value
        }
    }
    list mos $nodes $model $params
}

# what must agree for two fingers to be one device; the kit's model takes w, ad, as, pd
# and ps as totals over ng fingers, so the width of one finger is w/ng
proc merge::group_key {nodes model params line} {
    variable summed
    lassign $nodes drain gate source bulk

    # The kit's model computes all four junction sizes of a device whose as is 0, which a sum
    # can't reproduce, so such a finger stays on its own.
    if {[dict exists $params as] && [number [dict get $params as]] <= 0} {
        return [list alone $line]
    }
    set fingers [expr {[dict exists $params ng] ? [number [dict get $params ng]] : 1}]
    set others {}
    foreach key [lsort [dict keys $params]] {
        if {$key ni $summed && $key ne "ng"} {
            lappend others $key [number_or_text [dict get $params $key]]
        }
    }
    set present [lmap key $summed {dict exists $params $key}]
    list [string tolower $model] $gate $bulk [lsort [list $drain $source]] \
        [format %.6g [expr {[number [dict get $params w]] / $fingers}]] $others $present
}

proc merge::number_or_text {text} {
    if {[catch {number $text} value]} {
        return $text
    }
    format %.6g $value
}

proc merge::format_value {key value} {
    set unit [expr {$key in {ad as} ? "p" : "u"}]
    set scale [expr {$key in {ad as} ? 1e12 : 1e6}]
    return [format %.7g [expr {$value * $scale}]]$unit
}

# one device in place of a group of fingers, named after the first
proc merge::merged_line {fingers} {
    variable summed
    lassign [lindex $fingers 0] kind nodes model params
    lassign $nodes drain
    set totals [dict create]
    set count 0
    foreach finger $fingers {
        lassign $finger kind other_nodes other_model other_params
        set swapped [expr {[lindex $other_nodes 0] ne $drain}]
        foreach key $summed {
            if {![dict exists $other_params $key]} {
                continue
            }
            set target $key
            if {$swapped} {
                set target [string map {ad as as ad pd ps ps pd} $key]
            }
            if {![dict exists $totals $target]} {
                dict set totals $target 0.0
            }
            dict set totals $target [expr {[dict get $totals $target] + [number [dict get $other_params $key]]}]
        }
        incr count [expr {[dict exists $other_params ng] ? int([number [dict get $other_params ng]]) : 1}]
    }
    set words [list [lindex [regexp -all -inline {\S+} [lindex $fingers 0 end]] 0] {*}$nodes $model]
    dict set params ng $count
    dict for {key value} $params {
        if {[dict exists $totals $key]} {
            set value [format_value $key [dict get $totals $key]]
        }
        lappend words $key=$value
    }
    join $words
}

# the reduced netlist and its counts
proc merge::reduce {text} {
    lassign [parse $text] name ports elements

    # nets that keep a DC path without a given dummy
    set held [dict create]
    foreach port $ports {
        dict set held $port 1
    }
    foreach element $elements {
        lassign $element kind nodes
        if {$kind eq "mos" && [llength [lsort -unique $nodes]] == 1} {
            continue
        }
        if {$kind eq "wire" && [string match -nocase c* [lindex $element end]]} {
            continue
        }
        foreach node $nodes {
            dict set held $node 1
        }
    }

    set groups [dict create]
    set order {}
    set counts [dict create mos 0 devices 0 dummies 0 capacitors 0 resistors 0 others 0]
    foreach element $elements {
        lassign $element kind nodes model params line
        switch -- $kind {
            wire {
                dict incr counts [expr {[string match -nocase c* $line] ? "capacitors" : "resistors"}]
                lappend order [list line $line]
            }
            other {
                dict incr counts others
                lappend order [list line $line]
            }
            mos {
                dict incr counts mos
                # a dummy on a net with nothing else to hold it is kept, so the net's
                # capacitors do not float
                if {[llength [lsort -unique $nodes]] == 1 && [dict exists $held [lindex $nodes 0]]} {
                    dict incr counts dummies
                    continue
                }
                set key [group_key $nodes $model $params $line]
                if {![dict exists $groups $key]} {
                    lappend order [list group $key]
                }
                dict lappend groups $key [list $kind $nodes $model $params $line]
            }
        }
    }

    set body {}
    foreach entry $order {
        lassign $entry what value
        if {$what eq "line"} {
            lappend body $value
            continue
        }
        set fingers [dict get $groups $value]
        dict incr counts devices
        if {[llength $fingers] == 1} {
            lappend body [lindex $fingers 0 end]
        } else {
            lappend body [merged_line $fingers]
        }
    }
    set out [list "* $name, generated by layout/merge_fingers.tcl from Magic's netlist with parallel MOS fingers merged"]
    lappend out ".subckt $name [join $ports]" {*}$body ".ends $name"
    list [join $out \n]\n $counts
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN OUT"
        return 2
    }
    lassign $arguments in out
    if {[catch {
        set fd [open $in]
        set text [read $fd]
        close $fd
        lassign [reduce $text] netlist counts
    } message]} {
        file delete $out
        puts stderr "merge_fingers: $in: $message"
        return 1
    }
    set fd [open $out w]
    puts -nonewline $fd $netlist
    close $fd
    dict with counts {
        puts "$mos MOS fingers into $devices devices, $dummies shorted dummies dropped"
        puts "$capacitors capacitors, $resistors resistors and $others other devices as they are"
    }
    puts "wrote $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [merge::main $argv]
}
