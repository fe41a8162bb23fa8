start-up with both rails ramping in 10 us, en high, reset released 1 us after the ramp
.include benches/top.spice
.include benches/cosim/rb_cal.spice
.include benches/fixture.spice
.options method=gear reltol=1e-3 rshunt=1e13
.csparam vhalf={vddc/2}

* rails
vdda vdda 0 pwl(0 0 10u {vdd})
vddc vddc 0 pwl(0 0 10u {vddc})

* en follows the core rail, reset released at 11 us
ven en 0 pwl(0 0 10u {vddc})
vrst rst_n 0 pwl(0 0 11u 0 11.002u {vddc})

* input held at 100 mV differential
vsp sp 0 1.70
vsn sn 0 1.60

.control
* any xspice device forces trtol to 1 in the whole circuit
set xtrtol=7
save v(outp) v(outn) v(ready)
tran 5n 26u 0 20n
let half = vhalf
let t_ref = 11u
let t_fin = 25u
let vo = v(outp) - v(outn)
source benches/meas/settle.ngs
source benches/meas/latch.ngs
let t_out_us = t_settle_us
if t_ready_us > t_settle_us
  let t_settle_us = t_ready_us
end
let v_final_mv = v_final*1e3
echo "fig t_settle_us = $&t_settle_us"
echo "fig t_ready_us = $&t_ready_us"
echo "fig t_out_us = $&t_out_us"
echo "fig v_final_mv = $&v_final_mv"
.endc
.end
