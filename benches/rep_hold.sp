one rb_rep in its window with the sampling switches on, for the hold voltages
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
vaz az 0 {vdd}
vazb azb 0 0
xrep vrefp vrefn vcm intp intn vtune ib win winb az azb en vdda 0 loop_drive loop_gate holdp holdn
+ rb_rep_loop
vloop loop_drive loop_gate 0

* integration node
xcip intp 0 cap_cmim w=66.8u l=66.8u
xcin intn 0 cap_cmim w=66.8u l=66.8u

.control
set num_threads=1
op
let holdp_v = v(holdp)
let holdn_v = v(holdn)
let outp_v = v(intp)
echo "fig holdp_v = $&holdp_v"
echo "fig holdn_v = $&holdn_v"
echo "fig outp_v = $&outp_v"
.endc
.end
