step of vtune into the regulated drains of the biquad
.include spice/rb_biquad.spice
.options method=gear reltol=1e-4
.param vt=0.14

vsupply vdda 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 pwl(0 {vt} 200n {vt} 201n {vt + step_mv*1e-3})
vmid vmidsrc 0 {vdd/2}
rmid vmidsrc vcm 10k
ibias1 vdda ib1 10u
ibias2 vdda ib2 10u
ibias3 vdda ib3 10u
ibias4 vdda ib4 10u

vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
xfilter inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda 0 rb_biquad
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(xfilter.xgm2.xgm.drainp) v(vtune)
tran 0.1n 700n 0 0.2n
let drain = v(xfilter.xgm2.xgm.drainp)
meas tran st_before avg drain from=150n to=200n
meas tran st_peak max drain from=200n to=450n
meas tran st_trough min drain from=200n to=450n
meas tran st_after avg drain from=500n to=700n

* beyond the final value in the step's direction, for either sign of step_mv
let st_up = (st_peak - st_after)/(st_after - st_before)
let st_down = (st_trough - st_after)/(st_after - st_before)
let overshoot_pct = 50*(st_up + st_down + abs(st_up - st_down))
let step_seen_mv = (st_after - st_before)*1e3
echo "fig overshoot_pct = $&overshoot_pct"
echo "fig step_seen_mv = $&step_seen_mv"
.endc
.end
