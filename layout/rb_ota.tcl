file mkdir build/layout
load rb_ota
units microns

set ports {inp inn outp outn vtune cms vcm ib en vdda vss}
set channels {}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {type x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    lappend ::vias [list $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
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
    box values $::x $::base $::x $::base
    magic::gencell sg13g2::$device $name {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set fixed [list $::x $::base [expr {$::x + $x2 - $x1}] [expr {$::base + $y2 - $y1}]]
    set ::origin [list [expr {$::x - $x1}] [expr {$::base - $y1}]]
    set ::x [lindex $fixed 2]
    set ::top [expr {max($::top, [lindex $fixed 3])}]
    set ::last $fixed
}

proc terminal {net x y {kind metal2}} {
    lappend ::terminals [list $net $x $y $kind]
}

# one device of nf fingers: diffusion nets from left to right, then gate nets
# the generator's metal2 pads of narrow or short fingers are under the minimum area, so widen
# them; widen the diffusion pads only in their middle, clear of the gate pads
proc mos {device name w l diffusions gates} {
    set nf [llength $gates]
    place sg13_hv_$device $name w $w l $l nf $nf guard 1
    lassign $::origin ox oy
    set pitch [expr {$l + 0.38}]
    set k 0
    foreach net $diffusions {
        set x [expr {$ox + ($k - $nf / 2.0) * $pitch}]
        if {$w < 1} {
            terminal $net $x $oy
            rect metal2 [expr {$x - 0.24}] [expr {$oy - $w / 2.0 + 0.13}] [expr {$x + 0.24}] \
                [expr {$oy + $w / 2.0 - 0.13}]
        } else {
            terminal $net $x [expr {$oy + $w / 2.0 - 0.2}]
        }
        incr k
    }
    set k 0
    foreach net $gates {
        set x [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}]
        set y [expr {$oy + $w / 2.0 + 0.22}]
        terminal $net $x $y
        if {$l < 0.72} {
            foreach side {1 -1} {
                rect metal2 [expr {$x - $l / 2.0 + 0.11}] [expr {$side * ($y - $oy) + $oy}] \
                    [expr {$x + $l / 2.0 - 0.11}] [expr {$side * ($y - $oy + 0.4) + $oy}]
            }
        }
        incr k
    }
    tie $::ring
    gap 1
}

# the guard ring of the last placed cell, at its top left corner
proc tie {net} {
    lassign $::last x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.13}] [expr {$y2 - 0.2}] [expr {$x1 + 0.13}] [expr {$y2 + 0.2}]
    rect metal2 [expr {$x1 - 0.15}] [expr {$y2 - 0.25}] [expr {$x1 + 0.15}] [expr {$y2 + 0.25}]
    via via1 $x1 $y2
    terminal $net $x1 $y2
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
    foreach net [list $net1 $net2] side {-1 1} {
        set x [expr {$ox + $side * 2.5 * 0.98}]
        rect metal2 [expr {$x - 0.18}] [expr {$oy + 12.6}] [expr {$x + 0.18}] [expr {$oy + 13.2}]
        terminal $net $x [expr {$oy + 12.74}]
    }
    tie vss
}

# mim capacitor: bottom plate to vss on metal5, top plate up through topmetal1 and topvia1
proc capacitor {name net} {
    place cap_cmim $name w 10 l 10
    lassign $::origin ox oy
    rect metal5 [expr {$ox - 3.15}] [expr {$oy + 5.3}] [expr {$ox - 2.85}] [expr {$oy + 6.2}]
    terminal vss [expr {$ox - 3.0}] [expr {$oy + 6.2}] metal5
    rect metal6 [expr {$ox + 1.2}] [expr {$oy + 4.8}] [expr {$ox + 2.84}] [expr {$oy + 7.4}]
    rect metal5 [expr {$ox + 1.71}] [expr {$oy + 6.2}] [expr {$ox + 2.33}] [expr {$oy + 6.82}]
    via via5 [expr {$ox + 2.02}] [expr {$oy + 6.51}] 0.62
    terminal $net [expr {$ox + 2.02}] [expr {$oy + 6.51}] metal5
    set ::top [expr {max($::top, $oy + 7.4)}]
}

# one metal4 track per net above the row, reached on metal3 (metal5 from the capacitors)
proc channel {} {
    set nets {}
    foreach t $::terminals {
        if {[lindex $t 0] ni $nets} {
            lappend nets [lindex $t 0]
        }
    }
    set y [expr {$::top + 1.5}]
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.6}]
    }
    set spans {}
    foreach t $::terminals {
        lassign $t net x y0 kind
        set yt [dict get $tracks $net]
        if {$kind eq "metal5"} {
            rect metal5 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$yt + 0.15}]
            via via4 $x $yt
        } else {
            rect metal3 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            via via2 $x $y0
            via via3 $x $yt
        }
        dict lappend spans $net $x
    }
    lappend ::channels [list $tracks $spans]
    set ::base [expr {$y + 2.5}]
}

set vias {}
set base 0.0

# sinks
row vss
mos nmos sinkp 24.1 30 {foldp1 vss foldp2} {ib ib}
mos nmos sinkn 24.1 30 {foldn1 vss foldn2} {ib ib}
channel

# triode pair with dummies, cascodes, bias, cmfb pair, nmos switches
row vss
mos nmos m1 0.7 5 {vss vss drainp vss drainn vss drainn vss drainp vss vss} \
    {vss inp inp inn inn inn inn inp inp vss}
# magic extracts the right diffusion as the drain, and the drain loop bench finds the
# cascode by its drain outp
mos nmos m3p 4 1 {drainp outp} {gatep}
mos nmos m3n 4 1 {drainn outn} {gaten}
mos nmos casp1 4 1 {gatep foldp1} {cascode}
mos nmos casp2 4 1 {mirrorp foldp2} {cascode}
mos nmos casn1 4 1 {gaten foldn1} {cascode}
mos nmos casn2 4 1 {mirrorn foldn2} {cascode}
mos nmos bias 2 2 {ib vss ib vss ib vss pbias} {ib ib ib ib ib ib}
mos nmos cmtail 2 2 {cmtail vss cmtail} {ib ib}
mos nmos cmpair 4 2 {vdda cmtail loadgate} {cms vcm}
mos nmos bc0 1 4 {cascode vss} {cascode}
mos nmos invn 0.5 0.5 {en_b vss gm_en_b} {en en}
mos nmos offout 0.5 0.5 {outp vss outn} {en_b en_b}
mos nmos offct 0.5 0.5 {cmtail vss} {en_b}
mos nmos offbias 0.5 0.5 {ib vss cascode} {gm_en_b gm_en_b}
mos nmos offfp 0.5 0.5 {foldp1 vss foldp2} {gm_en_b gm_en_b}
mos nmos offfn 0.5 0.5 {foldn1 vss foldn2} {gm_en_b gm_en_b}
mos nmos offtail 0.5 0.5 {tailp vss tailn} {gm_en_b gm_en_b}
channel

# loads interleaved with dummies, mirrors, tails, pmos switches
row vdda
mos pmos loads 2 2 {vdda vdda outp vdda outn vdda outp vdda outn vdda outp vdda outn vdda vdda} \
    {vdda loadgate loadgate loadgate loadgate loadgate loadgate loadgate loadgate loadgate \
     loadgate loadgate loadgate vdda}
mos pmos cmd 2 2 {loadgate vdda} {loadgate}
mos pmos bp 4 2 {pbias vdda cascode} {pbias pbias}
mos pmos tail 3.75 2 {tailp vdda tailn} {pbias pbias}
mos pmos mirp 1 9 {gatep vdda mirrorp} {mirrorp mirrorp}
mos pmos mirn 1 9 {gaten vdda mirrorn} {mirrorn mirrorn}
mos pmos offlg 0.5 0.5 {pbias vdda loadgate} {en en}
mos pmos offmp 0.5 0.5 {mirrorp vdda gatep} {en en}
mos pmos offmn 0.5 0.5 {mirrorn vdda gaten} {en en}
mos pmos invp 1 0.5 {en_b vdda gm_en_b} {en en}
channel

# loop a input pairs in wells of their own, finger pairs abab baba; zero resistors, capacitors
row tailp
mos pmos inp 16 2 {tailp tailp foldp1 tailp foldp2 tailp foldp1 tailp foldp2 tailp foldp2 tailp \
    foldp1 tailp foldp2 tailp foldp1 tailp tailp} \
    {tailp drainp drainp vtune vtune drainp drainp vtune vtune vtune vtune drainp drainp vtune \
     vtune drainp drainp tailp}
gap 3
set ring tailn
mos pmos inn 16 2 {tailn tailn foldn1 tailn foldn2 tailn foldn1 tailn foldn2 tailn foldn2 tailn \
    foldn1 tailn foldn2 tailn foldn1 tailn tailn} \
    {tailn drainn drainn vtune vtune drainn drainn vtune vtune vtune vtune drainn drainn vtune \
     vtune drainn drainn tailn}
gap 3
resistor rzp gatep zerop
gap 2
resistor rzn gaten zeron
gap 3
capacitor ccp zerop
gap 3
capacitor ccn zeron
channel

# trunks for the ports and for every net in more than one channel
set nets {}
foreach channel $channels {
    dict for {net y} [lindex $channel 0] {
        dict lappend nets $net $y
    }
}
set x -1.5
dict for {net ys} $nets {
    set trunk [expr {[llength $ys] > 1 || $net in $ports}]
    if {$trunk} {
        rect metal5 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
        foreach y $ys {
            via via4 $x $y
        }
        if {$net in $ports} {
            box values $x [lindex $ys 0] $x [lindex $ys 0]
            label $net c metal5
            select area label
            port make
        }
    }
    foreach channel $channels {
        lassign $channel tracks spans
        if {![dict exists $tracks $net]} {
            continue
        }
        set y [dict get $tracks $net]
        set xs [lsort -real [dict get $spans $net]]
        set left [expr {$trunk ? $x : [lindex $xs 0]}]
        rect metal4 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] \
            [expr {$y + 0.15}]
    }
    if {$trunk} {
        set x [expr {$x - 0.6}]
    }
}

# vias last, over their metals
foreach v $vias {
    rect {*}$v
}

select top cell
gds write build/layout/rb_ota.gds
quit -noprompt
