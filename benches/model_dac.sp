tap voltages of rb_dac fed by rb_bias, read off the string in one operating point
.options method=gear reltol=1e-4
.include benches/supplies.spice
vbench vbench 0 3.3
ibias vbench ibias dc {ibias_ua*1u}
ven en 0 {vdd}
* calibrating, so the reference taps are on
vcal cal 0 {vdd}

xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
xdac idac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vtune en vdda 0 rb_dac

* the bias diodes, one unit each
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u
xmd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u
xmd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u
xmd5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=2u
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u

* code 0 at the level shifters' output levels
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbb0 bb0 0 {vdd}
vbb1 bb1 0 {vdd}
vbb2 bb2 0 {vdd}
vbb3 bb3 0 {vdd}
vbb4 bb4 0 {vdd}
vbb5 bb5 0 {vdd}

.control
set num_threads=1
op

* no dc current flows through the switch tree, so every code's vtune is its tap on the string;
* the selected code checks that
let vtune_error = abs(v(vtune) - v(xdac.tap0))
if vtune_error gt 1e-4
  echo "Error: vtune at code 0 differs from tap 0 by $&vtune_error V"
end
let k = 0
while k < 63
  let tap = v(xdac.tap$&k)
  echo "fig tap_$&k = $&tap"
  let k = k + 1
end
let tap = v(idac)
echo "fig tap_63 = $&tap"
let dv = v(vrefp) - v(vrefn)
echo "fig dv_ref = $&dv"
.endc
.end
