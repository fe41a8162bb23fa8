output noise at a pin code from .noise
.include spice/rb_core.spice
.include spice/rb_biquad.spice
.include benches/supplies.spice
.include benches/fixture.spice
.include benches/core.spice
.options method=gear reltol=1e-4

vsp sp 0 dc 1.65 ac 1
vsn sn 0 1.65

.control
noise v(outp,outn) vsp dec 20 1k 5meg 1
setplot noise2
let out_uvrms = onoise_total*1e6
echo "fig out_uvrms = $&out_uvrms"
.endc
.end
