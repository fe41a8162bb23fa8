vdda current while filtering after the search
.include benches/top.spice
.include benches/cosim/rb_cal.spice
.include benches/supplies.spice
.include benches/fixture.spice
.options method=gear reltol=1e-3 rshunt=1e13
.csparam vhalf={vddc/2}

vrst rst_n 0 pwl(0 0 0.51u 0 0.512u {vddc})
ven en 0 pwl(0 0 0.51u 0 0.512u {vddc})
vsp sp 0 1.65
vsn sn 0 1.65

.control
* any xspice device forces trtol to 1 in the whole circuit
set xtrtol=7
save v(ready) i(vdda)
tran 5n 14.5u 0 20n
let half = vhalf
let t_ref = 0.51u
source benches/meas/latch.ngs
meas tran idd avg i(vdda) from=12.5u to=14.5u
let idd_ua = -idd*1e6
echo "fig idd_ua = $&idd_ua"
echo "fig t_ready_us = $&t_ready_us"
.endc
.end
