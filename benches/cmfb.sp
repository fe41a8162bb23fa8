common mode loop gain of both biquad nodes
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

* Every common mode path of a node passes through its divider midpoint and
* through the node's common mode, so shunt current injections at these two
* points (equal halves into both sides for the node) give the loop gain as the
* product of the two measured ratios.
isense1 0 xfilter.cms1 dc 0 ac 1
inode1p 0 xfilter.mid1p dc 0 ac 0
inode1n 0 xfilter.mid1n dc 0 ac 0
isense2 0 xfilter.cms2 dc 0 ac 0
inode2p 0 outp dc 0 ac 0
inode2n 0 outn dc 0 ac 0

.control
set num_threads=1
op
ac dec 50 1k 1g
let back1 = (v(xfilter.mid1p)+v(xfilter.mid1n))/2/v(xfilter.cms1)
alter isense1 acmag=0
alter inode1p acmag=0.5
alter inode1n acmag=0.5
ac dec 50 1k 1g
let fwd1 = v(xfilter.cms1)/((v(xfilter.mid1p)+v(xfilter.mid1n))/2)
let loop1 = -ac1.back1*fwd1
let loop1_db = db(loop1)
let loop1_ph = 180/pi*cph(loop1)
meas ac ph1 find loop1_ph when loop1_db=0
meas ac f1 when loop1_db=0
meas ac g1 find loop1_db at=500k
let pm_deg = 180 + ph1
let gain_500k_db = g1
let unity_mhz = f1/1e6
echo "pm_deg = $&pm_deg"
echo "gain_500k_db = $&gain_500k_db"
echo "unity_mhz = $&unity_mhz"

alter inode1p acmag=0
alter inode1n acmag=0
alter isense2 acmag=1
ac dec 50 1k 1g
let back2 = (v(outp)+v(outn))/2/v(xfilter.cms2)
alter isense2 acmag=0
alter inode2p acmag=0.5
alter inode2n acmag=0.5
ac dec 50 1k 1g
let fwd2 = v(xfilter.cms2)/((v(outp)+v(outn))/2)
let loop2 = -ac3.back2*fwd2
let loop2_db = db(loop2)
let loop2_ph = 180/pi*cph(loop2)
meas ac ph2 find loop2_ph when loop2_db=0
meas ac f2 when loop2_db=0

let pm2_deg = 180 + ph2
let unity2_mhz = f2/1e6
echo "pm2_deg = $&pm2_deg"
echo "unity2_mhz = $&unity2_mhz"
.endc
.end
