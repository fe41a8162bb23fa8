regulated drain loop gain of gm2 inside the biquad
.include spice/rb_biquad.spice
.options method=gear reltol=1e-4
.param vt=0.14

vsupply vdda 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 {vt}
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

* The loop cannot be cut from outside the cell, so two shunt current injections
* are used instead: the drain-to-gate and gate-to-drain ratios multiply to the
* loop gain and keep every node at its own loading and dc point.
idrain 0 xfilter.xgm2.xgm.drainp dc 0 ac 1
igate 0 xfilter.xgm2.xgm.gatep dc 0 ac 0

.control
set num_threads=1
op
ac dec 50 10k 2g
let amp = v(xfilter.xgm2.xgm.gatep)/v(xfilter.xgm2.xgm.drainp)
alter idrain acmag=0
alter igate acmag=1
ac dec 50 10k 2g
let fwd = v(xfilter.xgm2.xgm.drainp)/v(xfilter.xgm2.xgm.gatep)
let loop = -ac1.amp*fwd
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_unity when loop_db=0
meas ac ph_unity find loop_ph when loop_db=0
meas ac gain_500k find loop_db at=500k
let pm_deg = 180 + ph_unity
let gain_500k_db = gain_500k
let unity_mhz = f_unity/1e6
echo "pm_deg = $&pm_deg"
echo "gain_500k_db = $&gain_500k_db"
echo "unity_mhz = $&unity_mhz"
.endc
.end
