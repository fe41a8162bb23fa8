# rows of the kit's generated devices, each in its own guard ring, wired on metal3 to one metal4
# track per net in a channel above each row, with metal5 trunks at the left edge

set vias {}
set channels {}
set trunks {}
set base 0.0
set slot -1.5
set netmap {}
set netprefix ""

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {type x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    lappend ::vias [list $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# a net as the block names it: a mapped port, or an inner net with the prefix
proc net {name} {
    if {[dict exists $::netmap $name]} {
        return [dict get $::netmap $name]
    }
    if {$name in {- vss vdda}} {
        return $name
    }
    return $::netprefix$name
}

proc row {ring} {
    set ::ring $ring
    set ::x 0.0
    set ::top $::base
    set ::terminals {}
}

proc gap {dx} {
    set ::x [expr {$::x + $dx}]
}

# generated cell with its fixed box at the row cursor
proc place {device name args} {
    set name $::netprefix$name
    box values $::x $::base $::x $::base
    magic::gencell sg13g2::$device $name {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set fixed [list $::x $::base [expr {$::x + $x2 - $x1}] [expr {$::base + $y2 - $y1}]]
    set ::origin [list [expr {$::x - $x1}] [expr {$::base - $y1}]]
    set ::x [lindex $fixed 2]
    set ::top [expr {max($::top, [lindex $fixed 3])}]
    set ::last $fixed
}

proc terminal {name x y {kind metal2}} {
    lappend ::terminals [list [net $name] $x $y $kind]
}

# one device of nf fingers: diffusion nets from left to right, then gate nets; the guard ring
# goes to ring, or else to the row's net, or else to the rail of the device's kind
# the generator's metal2 pads of narrow or short fingers are under the minimum area, so widen
# them; widen the diffusion pads only in their middle, clear of the gate pads
proc mos {device name w l diffusions gates {ring ""}} {
    set nf [llength $gates]
    place sg13_hv_$device $name w $w l $l nf $nf guard 1
    lassign $::origin ox oy
    set pitch [expr {$l + 0.38}]
    set k 0
    foreach name $diffusions {
        set x [expr {$ox + ($k - $nf / 2.0) * $pitch}]
        if {$w < 1} {
            terminal $name $x $oy
            rect metal2 [expr {$x - 0.24}] [expr {$oy - $w / 2.0 + 0.13}] [expr {$x + 0.24}] \
                [expr {$oy + $w / 2.0 - 0.13}]
        } else {
            terminal $name $x [expr {$oy + $w / 2.0 - 0.2}]
        }
        incr k
    }
    set k 0
    foreach name $gates {
        set x [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}]
        set y [expr {$oy + $w / 2.0 + 0.22}]
        terminal $name $x $y
        if {$l < 0.72} {
            set reach [expr {$l < 0.5 ? 0.7 : 0.4}]
            foreach side {1 -1} {
                rect metal2 [expr {$x - $l / 2.0 + 0.11}] [expr {$side * ($y - $oy) + $oy}] \
                    [expr {$x + $l / 2.0 - 0.11}] [expr {$side * ($y - $oy + $reach) + $oy}]
            }
        }
        incr k
    }
    if {$ring eq ""} {
        set ring $::ring
    }
    if {$ring eq ""} {
        set ring [expr {$device eq "pmos" ? "vdda" : "vss"}]
    }
    tie $ring
    gap 1
}

# the guard ring of the last placed cell, at its top left corner
proc tie {name} {
    lassign $::last x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.13}] [expr {$y2 - 0.2}] [expr {$x1 + 0.13}] [expr {$y2 + 0.2}]
    rect metal2 [expr {$x1 - 0.15}] [expr {$y2 - 0.25}] [expr {$x1 + 0.15}] [expr {$y2 + 0.25}]
    via via1 $x1 $y2
    terminal $name $x1 $y2
}

# zero resistor in six series segments, jumpers alternating at the two ends
proc resistor {name net1 net2} {
    place rppd $name w 0.5 l 25 nx 6 bar 0
    lassign $::origin ox oy
    foreach {a b side} {0 1 -1 1 2 1 2 3 -1 3 4 1 4 5 -1} {
        set y [expr {$oy + $side * 12.74}]
        rect metal2 [expr {$ox + ($a - 2.5) * 0.98}] [expr {$y - 0.185}] \
            [expr {$ox + ($b - 2.5) * 0.98}] [expr {$y + 0.185}]
    }
    foreach name [list $net1 $net2] side {-1 1} {
        set x [expr {$ox + $side * 2.5 * 0.98}]
        rect metal2 [expr {$x - 0.18}] [expr {$oy + 12.6}] [expr {$x + 0.18}] [expr {$oy + 13.2}]
        terminal $name $x [expr {$oy + 12.74}]
    }
    tie vss
}

# square mim capacitor of side w: bottom plate on metal5, top plate up through topmetal1 and
# topvia1, both reached on metal5 above the plate
proc capacitor {name top bottom {w 10}} {
    place cap_cmim $name w $w l $w
    lassign $::origin ox oy
    set edge [expr {$oy + $w / 2.0 + 0.6}]
    rect metal5 [expr {$ox - 3.15}] [expr {$edge - 0.3}] [expr {$ox - 2.85}] [expr {$edge + 0.6}]
    terminal $bottom [expr {$ox - 3.0}] [expr {$edge + 0.6}] metal5
    rect metal6 [expr {$ox + 1.2}] [expr {$edge - 0.8}] [expr {$ox + 2.84}] [expr {$edge + 1.8}]
    rect metal5 [expr {$ox + 1.71}] [expr {$edge + 0.6}] [expr {$ox + 2.33}] [expr {$edge + 1.22}]
    via via5 [expr {$ox + 2.02}] [expr {$edge + 0.91}] 0.62
    terminal $top [expr {$ox + 2.02}] [expr {$edge + 0.91}] metal5
    set ::top [expr {max($::top, $edge + 1.8)}]
}

# one metal4 track per net above the row, reached on metal3 (metal5 from the capacitors); the
# entries of order take the lowest tracks in that order, where "-" leaves a track empty and a
# list of nets that do not overlap shares one, and the rest follow in the order of their
# terminals
proc channel {{order {}}} {
    set entries [lmap entry $order {lmap name $entry {net $name}}]
    set nets [concat {*}$entries]
    set used [lmap t $::terminals {lindex $t 0}]
    foreach name $nets {
        if {$name ne "-" && $name ni $used} {
            error "net $name is ordered in a channel that has no terminal of it"
        }
    }
    foreach name $used {
        if {$name ni $nets} {
            lappend nets $name
            lappend entries [list $name]
        }
    }
    set y [expr {$::top + 1.5}]
    set tracks {}
    foreach entry $entries {
        foreach name $entry {
            if {$name ne "-"} {
                dict set tracks $name $y
            }
        }
        set y [expr {$y + 0.6}]
    }
    set spans {}
    foreach t $::terminals {
        lassign $t name x y0 kind
        set yt [dict get $tracks $name]
        if {$kind eq "metal5"} {
            rect metal5 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$yt + 0.15}]
            via via4 $x $yt
        } else {
            rect metal3 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            via via2 $x $y0
            via via3 $x $yt
        }
        dict lappend spans $name $x
    }
    lappend ::channels [list $tracks $spans]
    set ::base [expr {$y + 2.5}]
}

# trunks of the channels drawn since the last call, for the ports and every net in more than
# one channel, and the tracks that run to them; a net that has a trunk from an earlier call
# carries it on at the same place. New trunks take the place that places gives them, or else
# places leftwards, those of order first, where "-" leaves a place empty
proc trunks {ports {order {}} {places {}}} {
    set ports [lmap name $ports {net $name}]
    set levels {}
    foreach channel $::channels {
        dict for {name y} [lindex $channel 0] {
            dict lappend levels $name $y
        }
    }
    set nets [lmap name $order {net $name}]
    foreach name [dict keys $levels] {
        if {$name ni $nets} {
            lappend nets $name
        }
    }
    foreach name $nets {
        if {$name eq "-"} {
            set ::slot [expr {$::slot - 0.6}]
            continue
        }
        if {![dict exists $levels $name]} {
            continue
        }
        set ys [dict get $levels $name]
        set old [dict exists $::trunks $name]
        if {!$old && [dict exists $places $name]} {
            dict set ::trunks $name [list [dict get $places $name] [tcl::mathfunc::min {*}$ys]]
        } elseif {!$old && ([llength $ys] > 1 || $name in $ports)} {
            dict set ::trunks $name [list $::slot [tcl::mathfunc::min {*}$ys]]
            set ::slot [expr {$::slot - 0.6}]
        }
        set trunk [dict exists $::trunks $name]
        if {$trunk} {
            lassign [dict get $::trunks $name] x low
            set bottom [expr {$old ? $low : [tcl::mathfunc::min {*}$ys]}]
            rect metal5 [expr {$x - 0.15}] [expr {$bottom - 0.15}] \
                [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
            foreach y $ys {
                via via4 $x $y
            }
            dict set ::trunks $name [list $x [tcl::mathfunc::max {*}$ys]]
        }
        foreach channel $::channels {
            lassign $channel tracks spans
            if {![dict exists $tracks $name]} {
                continue
            }
            set y [dict get $tracks $name]
            set xs [dict get $spans $name]
            if {$trunk} {
                lappend xs $x
            }
            rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
        }
    }
    set ::channels {}
}

# a port label on each port's trunk; a port that nothing inside uses gets a stub of trunk of
# its own, level with the port before it
proc ports {names} {
    set y [expr {$::base - 2.5}]
    foreach name $names {
        if {![dict exists $::trunks $name]} {
            rect metal5 [expr {$::slot - 0.15}] [expr {$y - 0.15}] [expr {$::slot + 0.15}] \
                [expr {$y + 0.45}]
            dict set ::trunks $name [list $::slot $y]
            set ::slot [expr {$::slot - 0.6}]
        }
        lassign [dict get $::trunks $name] x y
        set y [expr {$y + 0.3}]
        box values $x $y $x $y
        label $name c metal5
        select area label
        port make
    }
}

# vias last, over their metals
proc finish {cell} {
    foreach v $::vias {
        rect {*}$v
    }
    select top cell
    gds write build/layout/$cell.gds
}
