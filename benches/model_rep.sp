replica residues at four codes in successive windows, the filter left out
.options method=gear reltol=1e-4 rshunt=1e13
.include benches/supplies.spice
.include benches/fixture.spice
.csparam clk_period={1u/fclk_mhz}
.csparam clk_duty={duty}
.csparam vahalf={vdd/2}
.csparam tstop={0.5u + 6/fclk_mhz*1u}
.param tp={1u/fclk_mhz}
.param t1={0.5u + 2.8*tp}
.param t2={t1 + tp}
.param t3={t2 + tp}

* logic to analog levels
xlsb0 code0 b0 bb0 vddc vdda 0 rb_ls_up
xlsb1 code1 b1 bb1 vddc vdda 0 rb_ls_up
xlsb2 code2 b2 bb2 vddc vdda 0 rb_ls_up
xlsb3 code3 b3 bb3 vddc vdda 0 rb_ls_up
xlsb4 code4 b4 bb4 vddc vdda 0 rb_ls_up
xlsb5 code5 b5 bb5 vddc vdda 0 rb_ls_up
xlsen pd_n en en_b vddc vdda 0 rb_ls_up
xlscal cal_on cal cal_b vddc vdda 0 rb_ls_up
xlsclk clk clkc clkc_b vddc vdda 0 rb_ls_up

* bias, tuning voltage, replica, timer, integration node and comparator, as in rb_core
xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
xdac idac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vtune en vdda 0 rb_dac
xcvt vtune 0 cparasitic c=20f
xrep vrefp vrefn vcm intp intn vtune ib5 win winb az azb cal vdda 0 rb_rep
xtim clkc cal strobeb ib6 win winb ev az azb vdda 0 rb_timer
xsc intp intn vrefp vrefn az azb cal vdda 0 rb_scres
xcmp intp intn ev up up_b strobeb cal vdda 0 rb_cmp
xlsd up_b cmp vddc 0 rb_ls_dn
xlss strobeb strobe vddc 0 rb_ls_dn

* the filter's four ota bias diodes
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u
xmd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u
xmd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u

* the timer measures the period from 1.5 us on a 1 MHz clock; code a holds through the window of
* the period from 2.5 us, then b, c and d, each changed 800 ns into its period, after the
* decision's strobe, where the strobe changes it in a search
vcode0 code0 0 pwl(0 {a0*vddc} {t1} {a0*vddc} {t1+2n} {b0*vddc} {t2} {b0*vddc} {t2+2n} {c0*vddc} {t3} {c0*vddc} {t3+2n} {d0*vddc})
vcode1 code1 0 pwl(0 {a1*vddc} {t1} {a1*vddc} {t1+2n} {b1*vddc} {t2} {b1*vddc} {t2+2n} {c1*vddc} {t3} {c1*vddc} {t3+2n} {d1*vddc})
vcode2 code2 0 pwl(0 {a2*vddc} {t1} {a2*vddc} {t1+2n} {b2*vddc} {t2} {b2*vddc} {t2+2n} {c2*vddc} {t3} {c2*vddc} {t3+2n} {d2*vddc})
vcode3 code3 0 pwl(0 {a3*vddc} {t1} {a3*vddc} {t1+2n} {b3*vddc} {t2} {b3*vddc} {t2+2n} {c3*vddc} {t3} {c3*vddc} {t3+2n} {d3*vddc})
vcode4 code4 0 pwl(0 {a4*vddc} {t1} {a4*vddc} {t1+2n} {b4*vddc} {t2} {b4*vddc} {t2+2n} {c4*vddc} {t3} {c4*vddc} {t3+2n} {d4*vddc})
vcode5 code5 0 pwl(0 {a5*vddc} {t1} {a5*vddc} {t1+2n} {b5*vddc} {t2} {b5*vddc} {t2+2n} {c5*vddc} {t3} {c5*vddc} {t3+2n} {d5*vddc})
vpd pd_n 0 {vddc}

* cal_on rises 10 ns after the first falling clock edge
vcal cal_on 0 pwl(0 0 1.01u 0 1.012u {vddc})

.control
set num_threads=1
save v(intp) v(intn) v(vtune) v(ev) v(win) v(clkc)
tran 5n $&tstop 0 20n
let residue = v(intp) - v(intn)
let half_a = vahalf

* each residue is read where the comparator starts to evaluate, after the window has closed;
* the opening's delay after the rising edge is read in the first window
foreach k 2 3 4 5
  let t_edge = 0.5u + $k*clk_period
  let t_from = t_edge - 20n
  let t_to = t_edge + clk_period - 20n
  meas tran t_rise when v(clkc)=half_a rise=1 from=$&t_from to=$&t_to
  meas tran t_open when v(win)=half_a rise=1 from=$&t_rise to=$&t_to
  meas tran t_eval when v(ev)=half_a rise=1 from=$&t_open to=$&t_to
  meas tran res_at find residue at=$&t_eval
  meas tran vt_at find v(vtune) at=$&t_open
  let res_mv = res_at*1e3
  let open_ns = (t_open - t_rise)*1e9
  echo "fig rep_residue_{$k}_mv = $&res_mv"
  echo "fig rep_vtune_{$k} = $&vt_at"
  echo "fig rep_open_{$k}_ns = $&open_ns"
end
.endc
.end
