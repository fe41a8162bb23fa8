output noise of the biquad at a fixed vtune, by device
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

* signal source, 1 kohm per side
vsp sp 0 dc {vdd/2} ac 1
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xfilter inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda 0 rb_biquad
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set sqrnoise
noise v(outp,outn) vsp dec 20 1k 5meg 1
setplot noise2
let total_uvrms = sqrt(onoise_total)*1e6
echo "fig total_uvrms = $&total_uvrms"
setplot noise1
set filetype=ascii
write noise_groups.raw all
.endc
.end
