regulated drain loop of gm2 inside the biquad, broken at one cascode gate
.include reg_loop.spice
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
xfilter inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda 0 loop_drive loop_gate rb_biquad_loop
cloadp outp 0 1p
cloadn outn 0 1p

* probe at the break
vloop loop_drive loop_gate dc 0 ac 1
iloop 0 loop_drive dc 0 ac 0

.control
set num_threads=1
op
source benches/meas/loopgain.ngs
echo "fig pm_deg = $&pm_deg"
echo "fig gain_500k_db = $&gain_500k_db"
echo "fig unity_mhz = $&unity_mhz"
.endc
.end
