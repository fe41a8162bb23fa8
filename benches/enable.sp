enable to code latched and output settled, 100 mV differential step at the en edge
.include benches/top.spice
.include benches/cosim/rb_cal.spice
.include benches/supplies.spice
.include benches/fixture.spice
.options method=gear reltol=1e-3 rshunt=1e13
.csparam vhalf={vddc/2}

* logic pins, 10 ns after the clock edges
vrst rst_n 0 pwl(0 0 0.51u 0 0.512u {vddc})
ven en 0 pwl(0 0 0.51u 0 0.512u {vddc})

* step at the en edge, 10 ns edges
vsp sp 0 pwl(0 1.65 0.51u 1.65 0.52u 1.70)
vsn sn 0 pwl(0 1.65 0.51u 1.65 0.52u 1.60)

.control
* any xspice device forces trtol to 1 in the whole circuit
set xtrtol=7
save v(outp) v(outn) v(ready) v(vcm)
tran 5n 15u 0 20n
let half = vhalf
let t_ref = 0.51u
let t_fin = 14u
let vo = v(outp) - v(outn)
source benches/meas/settle.ngs
source benches/meas/latch.ngs
let t_out_us = t_settle_us
if t_ready_us > t_settle_us
  let t_settle_us = t_ready_us
end
echo "fig t_settle_us = $&t_settle_us"
echo "fig t_ready_us = $&t_ready_us"
echo "fig t_out_us = $&t_out_us"
let v_final_mv = v_final*1e3
echo "fig v_final_mv = $&v_final_mv"

* vcm from the first decision window to the latch
let vx = v(vcm)
let dv_from = t_ref + 3u
let dv_to = t_ref + t_ready_us*1u
let dv_fin = t_fin
source benches/meas/deviation.ngs
let vcm_dev_mv = dev_max*1e3
echo "fig vcm_dev_mv = $&vcm_dev_mv"
.endc
.end
