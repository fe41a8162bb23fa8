precharge of the integration node from the references, and the references through a window
.options method=gear reltol=1e-4
vdda vdda 0 {vdd}
vddc vddc 0 {vddc}
ven en 0 {vdd}

* bias from the bench's own supply
vbench vbench 0 3.3
ibias vbench ibias dc 10u
xbias ibias en en ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u
xmd3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=2u
xmd4 ib4 ib4 0 0 sg13_hv_nmos w=10u l=2u
xmd5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u
vdac idac 0 0

* replica at a mid code, integration node and the comparator's inputs with its tail off
vvt vtunes 0 0.15
rvt vtunes vtune 1k
irep vbench ibrep dc 10u
xrep vrefp vrefn vcm intp intn vtune ibrep win winb az azb en vdda 0 rb_rep
xsc intp intn vrefp vrefn az azb en vdda 0 rb_scres
xcmp intp intn en 0 up up_b strobeb en vdda 0 rb_cmp

* phases of four 1 us periods: precharge from 780 ns to the next period's start, window from
* 150 to 650 ns
.param te=2n
vaz azs 0 pwl(0 {vdd} {te} 0
+ 0.78u 0 {0.78u+te} {vdd} 1u {vdd} {1u+te} 0
+ 1.78u 0 {1.78u+te} {vdd} 2u {vdd} {2u+te} 0
+ 2.78u 0 {2.78u+te} {vdd} 3u {vdd} {3u+te} 0)
vazb azbs 0 pwl(0 0 {te} {vdd}
+ 0.78u {vdd} {0.78u+te} 0 1u 0 {1u+te} {vdd}
+ 1.78u {vdd} {1.78u+te} 0 2u 0 {2u+te} {vdd}
+ 2.78u {vdd} {2.78u+te} 0 3u 0 {3u+te} {vdd})
vwin wins 0 pwl(0 0 0.15u 0 {0.15u+te} {vdd} 0.65u {vdd} {0.65u+te} 0
+ 1.15u 0 {1.15u+te} {vdd} 1.65u {vdd} {1.65u+te} 0
+ 2.15u 0 {2.15u+te} {vdd} 2.65u {vdd} {2.65u+te} 0
+ 3.15u 0 {3.15u+te} {vdd} 3.65u {vdd} {3.65u+te} 0)
vwinb winbs 0 pwl(0 {vdd} 0.15u {vdd} {0.15u+te} 0 0.65u 0 {0.65u+te} {vdd}
+ 1.15u {vdd} {1.15u+te} 0 1.65u 0 {1.65u+te} {vdd}
+ 2.15u {vdd} {2.15u+te} 0 2.65u 0 {2.65u+te} {vdd}
+ 3.15u {vdd} {3.15u+te} 0 3.65u 0 {3.65u+te} {vdd})
raz azs az 100
razb azbs azb 100
rwin wins win 100
rwinb winbs winb 100

.control
set num_threads=1
save v(intp) v(intn) v(vrefp) v(vrefn)
tran 0.5n 3.66u 0 2n
let release = 3u
let opening = 3.15u
let closing = 3.65u

* settled references from the operating point, with nothing switching; an operating point that
* fell back to a transient one would leave them elsewhere than between the phases
let p0 = v(vrefp)[0]
let n0 = v(vrefn)[0]
meas tran rp_idle find v(vrefp) at=2.78u
meas tran rn_idle find v(vrefn) at=2.78u
if abs(rp_idle - p0) gt 10u or abs(rn_idle - n0) gt 10u
  echo "Error: the references between the phases differ from their operating point"
  print no_settled_references
end
meas tran p_rel find v(intp) at=$&release
meas tran n_rel find v(intn) at=$&release
meas tran p_open find v(intp) at=$&opening
meas tran n_open find v(intn) at=$&opening
meas tran rp_rel find v(vrefp) at=$&release
meas tran rn_rel find v(vrefn) at=$&release
meas tran rp_w find v(vrefp) at=$&closing
meas tran rn_w find v(vrefn) at=$&closing
meas tran p_w find v(intp) at=$&closing
meas tran n_w find v(intn) at=$&closing
let pre_err_p_mv = 1e3*(p_rel - p0)
let pre_err_n_mv = 1e3*(n_rel - n0)
let step_p_mv = 1e3*(p_open - p_rel)
let step_n_mv = 1e3*(n_open - n_rel)
let ref_rel_p_mv = 1e3*(rp_rel - p0)
let ref_rel_n_mv = 1e3*(rn_rel - n0)
let ref_w_p_mv = 1e3*(rp_w - p0)
let ref_w_n_mv = 1e3*(rn_w - n0)
let residue_mv = 1e3*(p_w - n_w)

* the step between the references lost over the window, as a share of the step, which the replica
* reads as that much less gm
let dv_err = v(vrefp) - v(vrefn) - (p0 - n0)
meas tran dv_lost integ dv_err from=$&opening to=$&closing
let ref_loss_pct = -100*dv_lost/((closing - opening)*(p0 - n0))
let dv_ref_mv = 1e3*(p0 - n0)
echo "pre_err_p_mv = $&pre_err_p_mv"
echo "pre_err_n_mv = $&pre_err_n_mv"
echo "step_p_mv = $&step_p_mv"
echo "step_n_mv = $&step_n_mv"
echo "ref_rel_p_mv = $&ref_rel_p_mv"
echo "ref_rel_n_mv = $&ref_rel_n_mv"
echo "ref_w_p_mv = $&ref_w_p_mv"
echo "ref_w_n_mv = $&ref_w_n_mv"
echo "residue_mv = $&residue_mv"
echo "ref_loss_pct = $&ref_loss_pct"
echo "dv_ref_mv = $&dv_ref_mv"
.endc
.end
