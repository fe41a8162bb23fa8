loop a drain error and load current mismatch of one rb_ota
.include spice/rb_gm.spice
.include spice/rb_ota.spice
.options method=gear reltol=1e-4
.param vt=0.14

vsupply vdda 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 dc {vt} ac 1
ibias vdda ib 10u
vcms cms 0 {vdd/2}
vcm vcm 0 {vdd/2}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
xota inp inn outp outn vtune cms vcm ib en vdda 0 rb_ota

.control
set num_threads=1

* balanced inputs
op
let errp_mv = 1000 * (v(xota.xgm.drainp) - v(vtune))
let errn_mv = 1000 * (v(xota.xgm.drainn) - v(vtune))
let out0 = i(voutp) - i(voutn)
let idd_ua = -1e6 * i(vsupply)
let vhigh = 0.5 * v(vdda) + 0.15
let vlow = 0.5 * v(vdda) - 0.15
let vmid = 0.5 * v(vdda)

* signal current from inputs moved 0.15 v each way
alter vinp dc = $&vhigh
alter vinn dc = $&vlow
op
let outup = i(voutp) - i(voutn)
alter vinp dc = $&op1.vlow
alter vinn dc = $&op1.vhigh
op
let outdown = i(voutp) - i(voutn)
let isig = abs(op2.outup - outdown) / 4

* inputs at vss turn the triode pair off, so the output sources carry the loads alone
alter vinp dc = 0
alter vinn dc = 0
op
let iloadp = i(voutp)
let iloadn = i(voutn)
let load_mismatch_pct = 100 * (iloadp - iloadn) / op3.isig
let out_offset_pct = 100 * op1.out0 / op3.isig
let gm_us = 1e6 * op3.isig / 0.15
let iload_ua = 1e6 * (iloadp + iloadn) / 2
let errp_mv = op1.errp_mv
let errn_mv = op1.errn_mv

* capacitance into vtune with the drain loops closed
alter vinp dc = $&op1.vmid
alter vinn dc = $&op1.vmid
ac dec 20 100k 100meg
let cvt = -1e15 * imag(i(vtune)) / (2 * pi * frequency)
meas ac vtune_cap1_ff find cvt at=1meg
meas ac vtune_cap10_ff find cvt at=10meg

echo "errp_mv = $&op4.errp_mv"
echo "errn_mv = $&op4.errn_mv"
echo "gm_us = $&op4.gm_us"
echo "iload_ua = $&op4.iload_ua"
echo "load_mismatch_pct = $&op4.load_mismatch_pct"
echo "out_offset_pct = $&op4.out_offset_pct"
echo "idd_ua = $&op1.idd_ua"
.endc
.end
