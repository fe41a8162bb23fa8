regulated drain loop of one rb_ota on the load of biquad node 2, broken at one cascode gate
.include ota_loop.spice
.options method=gear reltol=1e-4
.param vt=0.14

vsupply vdda 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 {vt}
vmid vmidsrc 0 {vdd/2}
rmid vmidsrc vcm 10k
ibias vdda ib 10u
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
xota inp inn outp outn vtune cms vcm ib en vdda 0 loop_drive loop_gate rb_ota_loop

* node 2 of rb_biquad: integrating capacitors, divider with its bypass, wire and ADC load
xc2p outp 0 cap_cmim w=50.9u l=50.9u
xc2n outn 0 cap_cmim w=50.9u l=50.9u
xr2p outp cms 0 rppd w=0.5u l=3250u b=0
xr2n outn cms 0 rppd w=0.5u l=3250u b=0
xf2p outp cms cap_cmim w=10u l=10u
xf2n outn cms cap_cmim w=10u l=10u
cloadp outp 0 1p
cloadn outn 0 1p

* probe at the break
vloop loop_drive loop_gate dc 0 ac 1
iloop 0 loop_drive dc 0 ac 0

.control
set num_threads=1
op
source benches/meas/loopgain.ngs
echo "fig reg_pm_deg = $&pm_deg"
echo "fig gain_500k_db = $&gain_500k_db"
echo "fig unity_mhz = $&unity_mhz"
.endc
.end
