biquad ac response with 1 pF per side on the outputs
.include spice/rb_biquad.spice
.options method=gear reltol=1e-4
.param vt=0.14

vsupply vdda 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 {vt}
vmid vmidsrc 0 {vdd/2}
rmid vmidsrc vcm 10k
ibias1 vdda ib1 10u
ibias2 vdda ib2 10u
ibias3 vdda ib3 10u
ibias4 vdda ib4 10u

vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
xfilter inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda 0 rb_biquad
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
op
ac dec 200 1k 10meg
let h = v(outp) - v(outn)
let mag = abs(h)
let phd = 180/pi*cph(h)
let dc_mag = mag[0]
let target = dc_mag/sqrt(2)
meas ac f3 when mag=$&target
meas ac f0 when phd=-90
meas ac m0 find mag when phd=-90
let f3db_khz = f3/1e3
let f0_khz = f0/1e3
let q = m0/dc_mag
let dc_gain_db = 20*log10(dc_mag)
echo "f3db_khz = $&f3db_khz"
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
