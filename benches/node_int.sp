capacitance of each side of the integration node in the window
.options method=gear reltol=1e-4
.csparam fmeas=500k
.include benches/supplies.spice
vbench vbench 0 3.3
ibias vbench ibias dc {ibias_ua*1u}
ven en 0 {vdd}
xbias ibias en en ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
vdac idac 0 0
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u

* everything on the node in the window: the replica's outputs switched on with its loads held,
* the precharge released, and the comparator's input pair with its tail off
vvt vtune 0 {vt}
vwin win 0 {vdd}
xrep vrefp vrefn vcm intp intn vtune ib5 win 0 0 en en vdda 0 rb_rep
xsc intp intn vrefp vrefn 0 en en vdda 0 rb_scres
xcmp intp intn en 0 up up_b strobeb en vdda 0 rb_cmp

* each side held in the middle of its swing in the window
vip intp 0 dc {vdd*(0.5 + 0.0909/4)} ac 1
vin intn 0 dc {vdd*(0.5 - 0.0909/4)} ac 0
.control
set num_threads=1
ac lin 1 $&fmeas $&fmeas
let cint_p = imag(-i(vip))/(2*pi*fmeas)
alter vip acmag = 0
alter vin acmag = 1
ac lin 1 $&fmeas $&fmeas
let cint_n = imag(-i(vin))/(2*pi*fmeas)
echo "fig cint_p = $&ac1.cint_p"
echo "fig cint_n = $&cint_n"
.endc
.end
