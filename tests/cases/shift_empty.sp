relative shift with a compared window past the end of the run
vdn dn 0 pwl(0 0.2 3u 0.2 3.01u 0.19)
.control
tran 5n 6u 0 5n
let sh_ref_from = 2u
let sh_ref_to = 2.9u
let sh_from = 7u
let sh_to = 8u
let vx = v(dn)
source benches/meas/shift.ngs
echo "fig dn_pct = $&shift_pct"
.endc
.end
