vtune from rb_bias's idac at code 34, tuning on against off
vdda vdda 0 {vdd}
vddc vddc 0 {vddc}
ven en 0 {vdd}

* bias from the bench's own supply, the tuning turned off at 1.5 us
vbench vbench 0 3.3
ibias vbench ibias dc 10u
vcal cal 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias

* code 34, near the typical balance
xdac idac 0 en 0 0 0 en en 0 en en en 0 vtune en vdda 0 rb_dac

* ten amplifier gates and routing
xcload vtune 0 cparasitic c=150f

* ota bias diodes, five 2 uA units each
xmib1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u
xmib2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u
xmib3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=2u
xmib4 ib4 ib4 0 0 sg13_hv_nmos w=10u l=2u
xmib5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u
xmib6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vtune)
tran 1n 3u 0 10n
let sh_ref_from = 1u
let sh_ref_to = 1.5u
let sh_from = 2.5u
let sh_to = 3u
let vx = v(vtune)
source $ROOT/benches/meas/shift.ngs
let vtune34_cal_mv = 1000 * sh_ref
echo "vtune34_cal_mv = $&vtune34_cal_mv"
echo "tuning_shift_pct = $&shift_pct"
.endc
.end
