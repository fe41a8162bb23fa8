search of the whole circuit from an enable edge
.include benches/top.spice
.include benches/cosim/rb_cal.spice
.include benches/supplies.spice
.include benches/fixture.spice
.options method=gear reltol=1e-3 rshunt=1e13
.csparam vhalf={vddc/2}
.csparam vahalf={vdd/2}
.csparam clk_period={1u/fclk_mhz}
.csparam clk_duty={duty}

* logic pins, 10 ns after the clock edges
vrst rst_n 0 pwl(0 0 0.51u 0 0.512u {vddc})
ven en 0 pwl(0 0 0.51u 0 0.512u {vddc})

* input at rest
vsp sp 0 1.65
vsn sn 0 1.65

.control
* any xspice device forces trtol to 1 in the whole circuit
set xtrtol=7
save v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(xdut.xcore.intp) v(xdut.xcore.intn) v(xdut.xcore.xcmp.doneb) v(xdut.strobe) v(xdut.xcore.vtune)
save v(xdut.cmp) v(xdut.xcore.win) v(xdut.xcore.az) v(xdut.xcore.vrefp) v(xdut.xcore.vrefn)
save v(xdut.xcore.xfilt.xgm1.xgm.drainp) v(xdut.xcore.xfilt.xgm1.xgm.drainn) v(xdut.xcore.xfilt.xgm2.xgm.drainp)
save v(xdut.xcore.xfilt.xgm2.xgm.drainn) v(xdut.xcore.xfilt.xgm3.xgm.drainp) v(xdut.xcore.xfilt.xgm3.xgm.drainn)
save v(xdut.xcore.xfilt.xgm4.xgm.drainp) v(xdut.xcore.xfilt.xgm4.xgm.drainn)
tran 5n 11.6u 0 20n
let last = length(time) - 1
let half = vhalf
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight*(v(code$bit)[last] gt half)
  let weight = 2*weight
end
* stops the run when ready never rose
let t_ref = 0.51u
source benches/meas/latch.ngs
let ready_end = v(ready)[last] gt half

* code and residue against time for the datasheet's plot, in the run folder
let code_now = 0*time
let weight = 1
foreach bit 0 1 2 3 4 5
  let code_now = code_now + weight*(v(code$bit) gt half)
  let weight = 2*weight
end
let residue_mv = (v(xdut.xcore.intp) - v(xdut.xcore.intn))*1e3
wrdata search_trace.txt code_now residue_mv
echo "fig code = $&code"
echo "fig ready = $&ready_end"
echo "fig t_ready_us = $&t_ready_us"

* drain errors of the filter's eight loops against the measurement deck at the same code, which
* shows that both drew the same mismatch. They are read 50 ns before the latch edge R10, with
* the final code applied since the last strobe and before the replica powers down.
let t_drain = 0.5u + 11*clk_period - 50n
foreach gm 1 2 3 4
  let derr_p = v(xdut.xcore.xfilt.xgm{$gm}.xgm.drainp) - v(xdut.xcore.vtune)
  let derr_n = v(xdut.xcore.xfilt.xgm{$gm}.xgm.drainn) - v(xdut.xcore.vtune)
  meas tran derr_p_at find derr_p at=$&t_drain
  meas tran derr_n_at find derr_n at=$&t_drain
  let derr_p_mv = derr_p_at*1e3
  let derr_n_mv = derr_n_at*1e3
  echo "fig drain_error_{$gm}p_mv = $&derr_p_mv"
  echo "fig drain_error_{$gm}n_mv = $&derr_n_mv"
end

* the eight decisions in the periods from R2, the third rising edge after the start edge R0 and
* one period after the timer's measurement; the references settled just before R1
let win = v(xdut.xcore.win)
let res = v(xdut.xcore.intp) - v(xdut.xcore.intn)
let cm = (v(xdut.xcore.intp) + v(xdut.xcore.intn))/2
let doneb = v(xdut.xcore.xcmp.doneb)
let cmp = v(xdut.cmp)
let strobe = v(xdut.strobe)
let az = v(xdut.xcore.az)
let errp = v(xdut.xcore.intp) - v(xdut.xcore.vrefp)
let errn = v(xdut.xcore.intn) - v(xdut.xcore.vrefn)
let dref = v(xdut.xcore.vrefp) - v(xdut.xcore.vrefn)
let dc_first = 0.5u + 3*clk_period
let dc_period = clk_period
let dc_half_a = vahalf
let dc_half_c = vhalf
let dc_guard = 5n
let t_settled = 0.5u + 2*clk_period - 10n
meas tran dc_dref find dref at=$&t_settled
source benches/meas/decisions.ngs
.endc
.end
