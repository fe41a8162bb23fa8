admittances of the two filter nodes at one vtune, from two current injections
.options method=gear reltol=1e-4
.csparam fmeas=500k
.include spice/rb_biquad.spice
.include benches/supplies.spice
vbench vbench 0 3.3
ibias vbench ibias dc {ibias_ua*1u}
ven en 0 {vdd}
vcal cal 0 0
xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
xmd5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=2u
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u
vdac idac 0 0

vvt vtune 0 {vt}
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
xfilter inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda 0 rb_biquad
cloadp outp 0 {cload_pf*1p}
cloadn outn 0 {cload_pf*1p}

* one side of rb_scres alone with the precharge released, at the node's voltage
xsc ncsc ncsn vrefp vrefn 0 en en vdda 0 rb_scres
vcsc ncsc 0 dc {vdd/2} ac 1
vcsn ncsn 0 dc {vdd/2}

* one divider leg as in rb_biquad, its midpoint end held
xleg nleg nlegm 0 rppd w=0.5u l=3250u b=0
vleg nleg 0 dc {vdd/2} ac 1
vlegm nlegm 0 dc {vdd/2}

* node 1 lies inside rb_biquad and is driven through gm1, taken equal to gm2 in place, which
* cancels from the node's admittance; node 2 takes a differential current of 1 A
i2p 0 outp dc 0 ac 0
i2n 0 outn dc 0 ac 0 180

* a third run drives 1 A into node 1 itself, which gives its capacitance without that assumption
i1p 0 xfilter.mid1p dc 0 ac 0
i1n 0 xfilter.mid1n dc 0 ac 0 180
.control
set num_threads=1
ac lin 1 $&fmeas $&fmeas
let csc = imag(-i(vcsc))/(2*pi*fmeas)
let cleg = imag(-i(vleg))/(2*pi*fmeas)
let z11 = v(xfilter.mid1p) - v(xfilter.mid1n)
let z21 = v(outp) - v(outn)
alter vcsc acmag = 0
alter vleg acmag = 0
alter vinp acmag = 0
alter vinn acmag = 0
alter i2p acmag = 0.5
alter i2n acmag = 0.5
ac lin 1 $&fmeas $&fmeas
let z12 = v(xfilter.mid1p) - v(xfilter.mid1n)
let z22 = v(outp) - v(outn)
let det = ac1.z11*z22 - z12*ac1.z21
let y11 = ac1.z21*z22/(det*det)
let y12 = -ac1.z21*z12/(det*det)
let y21 = -ac1.z21/det
let y22 = ac1.z11/det
let w = 2*pi*fmeas
let node_g1 = real(y11)
let node_c1 = imag(y11)/w
let node_g2 = real(y22)
let node_c2 = imag(y22)/w
let node_y21_re = real(y21)
let node_y21_im = imag(y21)
let node_y12_re = real(y12)
let node_y12_im = imag(y12)
echo "fig node_g1 = $&node_g1"
echo "fig node_c1 = $&node_c1"
echo "fig node_g2 = $&node_g2"
echo "fig node_c2 = $&node_c2"
echo "fig node_y21_re = $&node_y21_re"
echo "fig node_y21_im = $&node_y21_im"
echo "fig node_y12_re = $&node_y12_re"
echo "fig node_y12_im = $&node_y12_im"
echo "fig fmeas = $&fmeas"
echo "fig csc = $&ac1.csc"
echo "fig cleg = $&ac1.cleg"
alter i2p acmag = 0
alter i2n acmag = 0
alter i1p acmag = 0.5
alter i1n acmag = 0.5
ac lin 1 $&fmeas $&fmeas
let z11 = v(xfilter.mid1p) - v(xfilter.mid1n)
let z21 = v(outp) - v(outn)
let det = z11*ac2.z22 - ac2.z12*z21
let node_c1_injected = imag(ac2.z22/det)/(2*pi*fmeas)
echo "fig node_c1_injected = $&node_c1_injected"
.endc
.end
