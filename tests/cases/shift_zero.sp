relative shift from a reference at 0 V
vdn dn 0 pwl(0 0 3u 0 3.01u 0.19)
.control
tran 5n 6u 0 5n
let sh_ref_from = 2u
let sh_ref_to = 2.9u
let sh_from = 5u
let sh_to = 6u
let vx = v(dn)
source benches/meas/shift.ngs
echo "fig dn_pct = $&shift_pct"
.endc
.end
