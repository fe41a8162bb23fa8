rb_timer over a search with rb_cmp, window against half a period, phases and current
.options method=gear reltol=1e-4 rshunt=1e15 klu
.param tper={1u/fclk_mhz}
.csparam tm_period={1u/fclk_mhz}
.csparam tm_half_a={vdd/2}
.csparam tm_half_c={vddc/2}
.param dv=5m

* rb_timer, rb_cmp and the bench's shifters on supplies of their own
vdda vdda 0 {vdd}
vddk vddk 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vddc}

* search start R0 at 0.5 us with en, first edge R1 one period later, ten edges, en low after R10
vclk clks 0 pulse(0 {vddc} {0.5u + tper} 2n 2n {duty*tper - 2n} {tper})
rclk clks clkc 100
xcclk clkc 0 cparasitic c=20f $ clock input routing
ven ens 0 pwl(0 0 {0.5u + 10n} 0 {0.5u + 12n} {vddc} {0.5u + 10*tper + 10n} {vddc} {0.5u + 10*tper + 12n} 0)
xlsk clkc clk clk_b vddc vddb 0 rb_ls_up
xlse ens en en_b vddc vddb 0 rb_ls_up

* bias as from rb_bias's mirror
iib vddb ib 10u

xtim clk en strobeb ib win winb ev az azb vdda 0 rb_timer

* switch gates of the replica and the switched-capacitor block, and their wiring
xcwin win 0 cparasitic c=60f
xcwinb winb 0 cparasitic c=60f
xcaz az 0 cparasitic c=60f
xcazb azb 0 cparasitic c=60f

* comparator inputs dv apart through 10 kohm, the sign turned in each period after R2, so that
* every decision moves the output
vcmi cmi 0 {vdd/2}
vdp dp cmi pulse({dv/2} {-dv/2} {0.5u + 2*tper + 100n} 1n 1n {tper - 1n} {2*tper})
vdn dn cmi pulse({-dv/2} {dv/2} {0.5u + 2*tper + 100n} 1n 1n {tper - 1n} {2*tper})
xrip dp inp 0 rppd w=1u l=39u b=0
xrin dn inn 0 rppd w=1u l=39u b=0
xcmp inp inn ev out outb strobeb en vddk 0 rb_cmp

* rb_cal's side: the two shifters and its input pins
xlsd outb cmp vddc 0 rb_ls_dn
xlss strobeb strobe vddc 0 rb_ls_dn
xccmp cmp 0 cparasitic c=10f
xcstb strobe 0 cparasitic c=10f

.control
set num_threads=1
save v(clk) v(win) v(ev) v(az) v(strobeb) v(cmp) v(strobe) i(vdda) i(vddk)
let tm_from = 0.5u + 0.5*tm_period
let tm_stop = 0.5u + 10*tm_period + 300n
tran 1n $&tm_stop 0 2n
let tm_clk = v(clk)
let tm_win = v(win)
let tm_ev = v(ev)
let tm_az = v(az)
let tm_stbb = v(strobeb)
let tm_dec = v(cmp)
let tm_stb = v(strobe)
source benches/meas/timer.ngs

* supply while calibrating, R1 to R10
let tm_r1 = 0.5u + tm_period
let tm_r10 = 0.5u + 10*tm_period
meas tran tm_ia avg i(vdda) from=$&tm_r1 to=$&tm_r10
meas tran tm_ik avg i(vddk) from=$&tm_r1 to=$&tm_r10
let idd_ua = -tm_ia*1e6
let idd_cmp_ua = -tm_ik*1e6
echo "fig idd_ua = $&idd_ua"
echo "fig idd_cmp_ua = $&idd_cmp_ua"

* supply once en has fallen after R10
let tm_off = tm_r10 + 150n
meas tran tm_io avg i(vdda) from=$&tm_off to=$&tm_stop
let idd_off_na = -tm_io*1e9
echo "fig idd_off_na = $&idd_off_na"
.endc
.end
