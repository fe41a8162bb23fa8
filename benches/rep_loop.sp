regulated drain loop of one rb_rep in its window, broken at the plus cascode's gate, loads held
.include rep_loop.spice
.options method=gear reltol=1e-4
.param vt=0.15

vsupply vdda 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 {vt}
vmid vmidsrc 0 {vdd/2}
rmid vmidsrc vcm 10k
vrp vrpsrc 0 {vdd/2 + 0.15}
rrp vrpsrc vrefp 1k
vrn vrnsrc 0 {vdd/2 - 0.15}
rrn vrnsrc vrefn 1k
ibias vdda ib 10u
vwin win 0 {vdd}
vwinb winb 0 0
vaz az 0 0
vazb azb 0 {vdd}
xrep vrefp vrefn vcm intp intn vtune ib win winb az azb en vdda 0 loop_drive loop_gate holdp holdn
+ rb_rep_loop

* hold capacitors at the voltages that the sampling switches left on them
vholdp holdp 0 {hold_p}
vholdn holdn 0 {hold_n}

* integration node
xcip intp 0 cap_cmim w=66.8u l=66.8u
xcin intn 0 cap_cmim w=66.8u l=66.8u

* probe at the break
vloop loop_drive loop_gate dc 0 ac 1
iloop 0 loop_drive dc 0 ac 0

.control
set num_threads=1
op
let outp_v = v(intp)
echo "fig outp_v = $&outp_v"
source benches/meas/loopgain.ngs
echo "fig reg_pm_deg = $&pm_deg"
echo "fig gain_500k_db = $&gain_500k_db"
echo "fig unity_mhz = $&unity_mhz"
.endc
.end
