power-down current of both rails with the clock running
* the logic as kit cells at transistor level, since their leakage on vddc is most of the row
.include benches/top.spice
.include build/synth/rb_cal.spice
.include benches/supplies.spice
.include benches/fixture.spice
* rshunt gives every node a path to ground; at 1e10 its 0.2 nA a node summed to about 0.66 uA on
* vdda, three tenths of the limit, so it is set where it stays under a nanoampere in all
.options method=gear reltol=1e-3 rshunt=1e14

* reset released, en held low
vrst rst_n 0 pwl(0 0 0.51u 0 0.512u {vddc})
ven en 0 0
vsp sp 0 1.70
vsn sn 0 1.60

.control
save i(vdda) i(vddc)
tran 5n 7u 0 20n
meas tran ia avg i(vdda) from=5u to=7u
meas tran ic avg i(vddc) from=5u to=7u
let ipd_ua = -(ia + ic)*1e6
let ipd_a_ua = -ia*1e6
let ipd_c_ua = -ic*1e6
echo "fig ipd_ua = $&ipd_ua"
echo "fig ipd_vdda_ua = $&ipd_a_ua"
echo "fig ipd_vddc_ua = $&ipd_c_ua"
.endc
.end
