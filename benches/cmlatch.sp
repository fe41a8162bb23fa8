common mode recovery from node 1 low and node 2 high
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

* latched state held through the operating point, released at time zero
.ic v(xfilter.mid1p)=0.02 v(xfilter.mid1n)=0.02 v(xfilter.cms1)=0.02
.ic v(outp)={vdd-0.02} v(outn)={vdd-0.02} v(xfilter.cms2)={vdd-0.02}

.control
set num_threads=1
tran 5n 10u
let err1 = abs((v(xfilter.mid1p)+v(xfilter.mid1n))/2 - v(vcm))
let err2 = abs((v(outp)+v(outn))/2 - v(vcm))
meas tran t1 when err1=0.05 fall=last
meas tran t2 when err2=0.05 fall=last
let t_recover_us = max(t1, t2)/1e-6
let start1 = err1[0]
let start2 = err2[0]
echo "t_recover_us = $&t_recover_us"
echo "start1_v = $&start1"
echo "start2_v = $&start2"
.endc
.end
