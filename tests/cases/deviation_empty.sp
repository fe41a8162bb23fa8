largest deviation with a window past the end of the run
vup up 0 pwl(0 1.65 5u 1.66 5.1u 1.65)
.control
tran 5n 12u 0 5n
let dv_from = 13u
let dv_to = 14u
let dv_fin = 11u
let vx = v(up)
source benches/meas/deviation.ngs
let up_mv = dev_max*1e3
echo "fig up_mv = $&up_mv"
.endc
.end
