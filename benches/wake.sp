wake-up with the retained code, en launched 10 ns after a rising clock edge
.include benches/top.spice
.include benches/cosim/rb_cal.spice
.include benches/supplies.spice
.include benches/fixture.spice
.options method=gear reltol=1e-3 rshunt=1e13
.csparam vhalf={vddc/2}

* search, 5 us of power-down, wake
vrst rst_n 0 pwl(0 0 0.51u 0 0.512u {vddc})
ven en 0 pwl(0 0 0.51u 0 0.512u {vddc} 12.51u {vddc} 12.512u 0 17.51u 0 17.512u {vddc})

* input held at 100 mV differential
vsp sp 0 1.70
vsn sn 0 1.60

.control
* any xspice device forces trtol to 1 in the whole circuit
set xtrtol=7
save v(outp) v(outn) v(ready)
tran 5n 23u 0 20n
let half = vhalf
let t_ref = 17.51u
let t_fin = 22u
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
