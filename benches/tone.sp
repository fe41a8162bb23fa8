third harmonic of a 0.6 Vpp differential 50 kHz tone at a pin code
.include spice/rb_core.spice
.include spice/rb_biquad.spice
.include benches/supplies.spice
.include benches/fixture.spice
.include benches/core.spice
.options method=gear reltol=1e-4

vsp sp 0 sin(1.65 0.15 50k)
vsn sn 0 sin(1.65 -0.15 50k)

.control
save v(outp) v(outn)
tran 5n 23u 3u 5n
linearize v(outp) v(outn)
let last = length(time) - 2
let x = v(outp)[0,last] - v(outn)[0,last]
source benches/meas/hd3.ngs
echo "fig hd3_dbc = $&hd3_dbc"
.endc
.end
