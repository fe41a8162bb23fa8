relative shift between two windows with known answers
* 200 mV, then 190 mV from 3 us: -5%
vdn dn 0 pwl(0 0.2 3u 0.2 3.01u 0.19)
* 200 mV, then 210 mV from 3 us: +5%
vup up 0 pwl(0 0.2 3u 0.2 3.01u 0.21)
.control
tran 5n 6u 0 5n
let sh_ref_from = 2u
let sh_ref_to = 2.9u
let sh_from = 5u
let sh_to = 6u
let vx = v(dn)
source benches/meas/shift.ngs
echo "fig dn_pct = $&shift_pct"
let vx = v(up)
source benches/meas/shift.ngs
echo "fig up_pct = $&shift_pct"
.endc
.end
