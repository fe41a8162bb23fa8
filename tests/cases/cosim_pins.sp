d_cosim view of rb_cal: pin code 37 under ovr, pd_n from en and rst_n
.include benches/cosim/rb_cal.spice
.options method=gear reltol=1e-4
.csparam vhalf={vddc/2}

vddc vddc 0 {vddc}
xcal clk rst_n en recal ovr ci0 ci1 ci2 ci3 ci4 ci5 cmp strobe code0 code1 code2 code3 code4 code5
+ ready pd_n cal_on clk_cal vddc 0 rb_cal

* code_in 37 (100101) reads 41 with the bits reversed
vci0 ci0 0 {vddc}
vci1 ci1 0 0
vci2 ci2 0 {vddc}
vci3 ci3 0 0
vci4 ci4 0 0
vci5 ci5 0 {vddc}
vovr ovr 0 {vddc}
vrecal recal 0 0
vcmp cmp 0 0
vstrobe strobe 0 0
vclk clk 0 0
vrst rst_n 0 pwl(0 0 100n 0 102n {vddc})
ven en 0 pwl(0 0 300n 0 302n {vddc})

.control
set xtrtol=7
tran 1n 500n
let half = vhalf
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level$bit find v(code$bit) at=200n
  let code = code + weight*(level$bit gt half)
  let weight = 2*weight
end
meas tran pd_before find v(pd_n) at=200n
meas tran pd_after find v(pd_n) at=450n
let pd_n_before = pd_before gt half
let pd_n_after = pd_after gt half
echo "fig code = $&code"
echo "fig pd_n_before = $&pd_n_before"
echo "fig pd_n_after = $&pd_n_after"
.endc
.end
