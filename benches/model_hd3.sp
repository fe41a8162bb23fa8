third harmonic of one rb_ota's output current, 0.3 V peak differential at 50 kHz
.options method=gear reltol=1e-4
.include benches/supplies.spice
vbench vbench 0 3.3
ibias vbench ibias dc {ibias_ua*1u}
ven en 0 {vdd}
vcal cal 0 0
xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u
xmd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u
xmd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u
xmd5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=2u
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u
vdac idac 0 0

vvt vtune 0 {vt}
vinp inp vcm sin(0 0.15 50k)
vinn inn vcm sin(0 -0.15 50k)
xota inp inn outp outn vtune cms vcm ib1 en vdda 0 rb_ota
xrp outp cms 0 rppd w=0.5u l=3250u b=0
xrn outn cms 0 rppd w=0.5u l=3250u b=0
xfp outp cms cap_cmim w=10u l=10u
xfn outn cms cap_cmim w=10u l=10u
vsp outp hp 0
vsn outn hn 0
chp hp 0 1u
chn hn 0 1u

.control
set num_threads=1
save i(vsp) i(vsn)
tran 5n 23u 3u 5n
let idiff = i(vsp) - i(vsn)
linearize idiff
let last = length(time) - 2
let x = idiff[0,last]
source benches/meas/hd3.ngs
echo "fig ota_hd3_dbc = $&hd3_dbc"
.endc
.end
