# rb_gm as rb_ota and rb_rep both draw it, in the lower left of the cell; its instances and inner
# nets take the prefix gm_, and ports maps its ports to the block's nets where the names differ
source [file join [file dirname [info script]] draw.tcl]

proc rb_gm {{ports {}}} {
    set ::netmap {}
    foreach name {inp inn outp outn vtune ib en vdda vss} {
        dict set ::netmap $name [expr {[dict exists $ports $name] ? [dict get $ports $name] : $name}]
    }
    set ::netprefix gm_

    # sinks
    row vss
    mos nmos sinkp 24.1 30 {foldp1 vss foldp2} {ib ib}
    mos nmos sinkn 24.1 30 {foldn1 vss foldn2} {ib ib}
    channel

    # loop a input pairs in wells of their own, finger pairs abab baba; zero resistors, capacitors
    row tailp
    mos pmos inp 16 2 {tailp tailp foldp1 tailp foldp2 tailp foldp1 tailp foldp2 tailp foldp2 tailp \
        foldp1 tailp foldp2 tailp foldp1 tailp tailp} \
        {tailp drainp drainp vtune vtune drainp drainp vtune vtune vtune vtune drainp drainp vtune \
         vtune drainp drainp tailp}
    gap 3
    set ::ring tailn
    mos pmos inn 16 2 {tailn tailn foldn1 tailn foldn2 tailn foldn1 tailn foldn2 tailn foldn2 tailn \
        foldn1 tailn foldn2 tailn foldn1 tailn tailn} \
        {tailn drainn drainn vtune vtune drainn drainn vtune vtune vtune vtune drainn drainn vtune \
         vtune drainn drainn tailn}
    gap 3
    resistor rzp gatep zerop
    gap 2
    resistor rzn gaten zeron
    gap 3
    capacitor ccp zerop vss
    gap 3
    capacitor ccn zeron vss
    channel

    # bias, tails, mirrors, pmos switches
    row vdda
    mos pmos bp 4 2 {pbias vdda cascode} {pbias pbias}
    mos pmos tail 3.75 2 {tailp vdda tailn} {pbias pbias}
    mos pmos mirp 1 9 {gatep vdda mirrorp} {mirrorp mirrorp}
    mos pmos mirn 1 9 {gaten vdda mirrorn} {mirrorn mirrorn}
    mos pmos offmp 0.5 0.5 {mirrorp vdda gatep} {en en}
    mos pmos offmn 0.5 0.5 {mirrorn vdda gaten} {en en}
    mos pmos offpb 0.5 0.5 {pbias vdda} {en}
    mos pmos invp 1 0.5 {en_b vdda} {en}
    channel

    # cascodes at the left edge with the output trunks between them, so that neither output
    # passes the other side's cascode; triode pair with dummies, fold cascodes, bias, nmos
    # switches
    row vss
    mos nmos m3p 2 1 {drainp outp drainp} {gatep gatep}
    set ::outputs [list $::x [expr {$::x + 1.2}]]
    gap 2.2
    mos nmos m3n 2 1 {drainn outn drainn} {gaten gaten}
    mos nmos m1 0.7 5 {vss vss drainp vss drainn vss drainn vss drainp vss vss} \
        {vss inp inp inn inn inn inn inp inp vss}
    mos nmos casp1 4 1 {gatep foldp1} {cascode}
    mos nmos casp2 4 1 {mirrorp foldp2} {cascode}
    mos nmos casn1 4 1 {gaten foldn1} {cascode}
    mos nmos casn2 4 1 {mirrorn foldn2} {cascode}
    mos nmos bias 2 2 {ib vss ib vss ib vss pbias} {ib ib ib ib ib ib}
    mos nmos bc0 1 4 {cascode vss} {cascode}
    mos nmos invn 0.5 0.5 {en_b vss} {en}
    mos nmos offbias 0.5 0.5 {ib vss cascode} {en_b en_b}
    mos nmos offfp 0.5 0.5 {foldp1 vss foldp2} {en_b en_b}
    mos nmos offfn 0.5 0.5 {foldn1 vss foldn2} {en_b en_b}
    mos nmos offtail 0.5 0.5 {tailp vss tailn} {en_b en_b}
    channel {{outp outn} - - drainp - gatep vss drainn - gaten ib inp - inn pbias foldp1 cascode}

    trunks {inp inn outp outn vtune ib en vdda vss} {inp inn} \
        [list outp [lindex $::outputs 0] outn [lindex $::outputs 1]]

    # every port's trunk reaches the top edge, where the block carries it on, so that nothing
    # of the block's wiring enters this part
    set edge [expr {$::base - 2.5}]
    foreach name {inp inn outp outn vtune ib en vdda vss} {
        lassign [dict get $::trunks [net $name]] x y
        rect metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$edge + 0.45}]
        dict set ::trunks [net $name] [list $x $edge]
    }
    set ::netmap {}
    set ::netprefix ""
}
