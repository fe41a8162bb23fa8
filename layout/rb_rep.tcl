source [file join [file dirname [info script]] rb_gm.tcl]

file mkdir build/layout
load rb_rep
units microns

rb_gm {inp gp inn gn vtune vtr en end}

# loads interleaved with dummies beside the output trunks, sampling and output switches; the
# hold trunks rise between the output trunks and the loads
row ""
lassign $::outputs outp_x outn_x
set holdp_x [expr {$outn_x + 1.2}]
set holdn_x [expr {$outn_x + 2.4}]
gap [expr {$holdn_x + 1}]
mos pmos loads 2 4 {vdda vdda outp vdda outn vdda outn vdda outp vdda vdda} \
    {vdda holdp holdp holdn holdn holdn holdn holdp holdp vdda}
mos pmos sap 0.5 0.45 {holdp outp} {azb}
mos pmos san 0.5 0.45 {outn holdn} {azb}
mos pmos offhold 0.5 0.5 {holdp vdda holdn} {en en}
gap 1
mos nmos offout 0.5 0.5 {outp vss outn} {enb enb}
mos nmos mop1 2 0.45 {outp intp} {win}
mos nmos mon1 2 0.45 {intn outn} {win}
gap 1
mos pmos mop2 4 0.45 {outp intp} {winb}
mos pmos mon2 4 0.45 {intn outn} {winb}
channel {holdp - - outp - - outn - - holdn -}

# input switches, enable inverter, vtune switch and the delay to the core's enable
row ""
gap [expr {$holdn_x + 1}]
mos nmos inputs 1 0.45 {vrefp gp vcm gn vrefn} {win winb winb win}
gap 1
mos pmos inputsp 2 0.45 {vrefp gp vcm gn vrefn} {winb win win winb}
gap 1
mos nmos mne 0.5 0.45 {enb vss} {en}
mos nmos msv 2 0.45 {vtr vtune} {en}
mos nmos msg 0.5 0.5 {vtr vss} {enb}
mos nmos mdn1 0.5 6 {end1 vss} {en}
mos nmos mdn2 0.5 6 {end vss} {end1}
gap 1
mos pmos mpe 1 0.45 {enb vdda} {en}
mos pmos mdp1 0.5 3 {end1 vdda} {en}
mos pmos mdp2 0.5 3 {end vdda} {end1}
channel

# hold capacitors to vdda
row ""
gap [expr {$holdn_x + 1}]
capacitor chp holdp vdda 26
gap 3
capacitor chn holdn vdda 26
channel

set ports {vrefp vrefn vcm intp intn vtune ib win winb az azb en vdda vss}
trunks $ports {} [list holdp $holdp_x holdn $holdn_x]
ports $ports
finish rb_rep
quit -noprompt
