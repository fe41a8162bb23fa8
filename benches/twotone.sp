rejection of a 2 MHz tone against a 50 kHz tone at a pin code
.include spice/rb_core.spice
.include spice/rb_biquad.spice
.include benches/supplies.spice
.include benches/fixture.spice
.include benches/core.spice
.options method=gear reltol=1e-4

* 0.2 Vpp differential each
vsp spl 0 sin(1.65 0.05 50k)
vsp2 sp spl sin(0 0.05 2meg)
vsn snl 0 sin(1.65 -0.05 50k)
vsn2 sn snl sin(0 -0.05 2meg)

.control
save v(sp) v(sn) v(outp) v(outn)
tran 5n 23u 3u 5n
linearize v(sp) v(sn) v(outp) v(outn)
let last = length(time) - 2
let x = v(sp)[0,last] - v(sn)[0,last]
let y = v(outp)[0,last] - v(outn)[0,last]
let khigh = 40
source benches/meas/reject.ngs
echo "fig gain_low_db = $&gain_low_db"
echo "fig gain_high_db = $&gain_high_db"
echo "fig reject_db = $&reject_db"
.endc
.end
