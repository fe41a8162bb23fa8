source [file join [file dirname [info script]] rb_gm.tcl]

file mkdir build/layout
load rb_ota
units microns

rb_gm

# loads interleaved with dummies beside the output trunks, output switches, cmfb, enable inverter
row ""
gap [expr {[lindex $::outputs 1] + 1}]
mos pmos loads 2 2 {vdda vdda outp vdda outn vdda outn vdda outp vdda outp vdda outn vdda vdda} \
    {vdda loadgate loadgate loadgate loadgate loadgate loadgate loadgate loadgate loadgate \
     loadgate loadgate loadgate vdda}
gap 1
mos nmos offout 0.5 0.5 {outp vss outn} {en_b en_b}
mos nmos offct 0.5 0.5 {cmtail vss} {en_b}
mos nmos invn 0.5 0.5 {en_b vss} {en}
mos nmos cmtail 2 2 {cmtail vss cmtail} {ib ib}
mos nmos cmpair 4 2 {vdda cmtail loadgate} {cms vcm}
gap 1
mos pmos invp 1 0.5 {en_b vdda} {en}
mos pmos offlg 0.5 0.5 {vdda loadgate} {en}
mos pmos cmd 2 2 {loadgate vdda} {loadgate}
channel {outp - - outn - - loadgate - - cms}

set ports {inp inn outp outn vtune cms vcm ib en vdda vss}
trunks $ports
ports $ports
finish rb_ota
quit -noprompt
