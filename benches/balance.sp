static comparator decision at a code applied through the pin code
.include spice/rb_core.spice
.include spice/rb_biquad.spice
.include benches/supplies.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4 rshunt=1e13
.csparam vddc_level={vddc}
.csparam clk_period={1u/fclk_mhz}
.csparam clk_duty={duty}
.csparam vahalf={vdd/2}
.csparam tstop={0.5u + 6.5u/fclk_mhz}

* analog core calibrating on the bench clock
xdut inp inn outp outn vcm ibias code0 code1 code2 code3 code4 code5 pd_n cal_on clk
+ cmp strobe vdda vddc 0 rb_core
vcode0 code0 0 {c0*vddc}
vcode1 code1 0 {c1*vddc}
vcode2 code2 0 {c2*vddc}
vcode3 code3 0 {c3*vddc}
vcode4 code4 0 {c4*vddc}
vcode5 code5 0 {c5*vddc}
vpd pd_n 0 {vddc}

* cal_on rises 10 ns after the first falling clock edge. The comparator latch is held clear until
* then; the timer measures the period from 1.5 us, and the windows follow from 2.5 us, as in the
* search.
vcal cal_on 0 pwl(0 0 1.01u 0 1.012u {vddc})

* input at rest
vsp sp 0 1.65
vsn sn 0 1.65

.control
save v(cmp) v(xdut.intp) v(xdut.intn) v(xdut.win)
tran 5n $&tstop 0 20n
let residue = v(xdut.intp) - v(xdut.intn)

* the last three windows close at W in the periods from 3.5, 4.5 and 5.5 us on a 1 MHz clock;
* decisions read 250 ns after each
let t_p3 = 0.5u + 3*clk_period
let t_p4 = t_p3 + clk_period
let t_p5 = t_p4 + clk_period
let t_q3 = t_p3 + clk_period
let t_q4 = t_p4 + clk_period
let t_q5 = t_p5 + clk_period
let half_a = vahalf
meas tran t_w3 when v(xdut.win)=half_a fall=1 from=$&t_p3 to=$&t_q3
meas tran t_w4 when v(xdut.win)=half_a fall=1 from=$&t_p4 to=$&t_q4
meas tran t_w5 when v(xdut.win)=half_a fall=1 from=$&t_p5 to=$&t_q5
let t_e3 = t_w3 - 1n
let t_e4 = t_w4 - 1n
let t_e5 = t_w5 - 1n
let t_d3 = t_w3 + 250n
let t_d4 = t_w4 + 250n
let t_d5 = t_w5 + 250n
meas tran residue_w3 find residue at=$&t_e3
meas tran residue_w4 find residue at=$&t_e4
meas tran residue_w5 find residue at=$&t_e5
meas tran cmp_w3 find v(cmp) at=$&t_d3
meas tran cmp_w4 find v(cmp) at=$&t_d4
meas tran cmp_w5 find v(cmp) at=$&t_d5
let residue_w3_mv = residue_w3*1e3
let cmp_w3_level = cmp_w3/vddc_level
let residue_w4_mv = residue_w4*1e3
let cmp_w4_level = cmp_w4/vddc_level
let residue_w5_mv = residue_w5*1e3
let cmp_w5_level = cmp_w5/vddc_level
echo "fig residue_w3_mv = $&residue_w3_mv"
echo "fig cmp_w3_level = $&cmp_w3_level"
echo "fig residue_w4_mv = $&residue_w4_mv"
echo "fig cmp_w4_level = $&cmp_w4_level"
echo "fig residue_w5_mv = $&residue_w5_mv"
echo "fig cmp_w5_level = $&cmp_w5_level"
.endc
.end
