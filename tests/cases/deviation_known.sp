largest deviation from the final value with known answers
* window 4 to 10 us, final value 1.65 V from 11 us; a -12 mV dip at 3 us lies outside the window
vup up 0 pwl(0 1.65 2.9u 1.65 3u 1.638 3.1u 1.65 4.9u 1.65 5u 1.658 5.1u 1.65 8.9u 1.65 9u 1.644 9.1u 1.65)
* the same bumps with the larger one below and last
vdn dn 0 pwl(0 1.65 4.9u 1.65 5u 1.656 5.1u 1.65 8.9u 1.65 9u 1.641 9.1u 1.65)
.control
tran 5n 12u 0 5n
let dv_from = 4u
let dv_to = 10u
let dv_fin = 11u
let vx = v(up)
source benches/meas/deviation.ngs
let up_mv = dev_max*1e3
echo "fig up_mv = $&up_mv"
let vx = v(dn)
source benches/meas/deviation.ngs
let dn_mv = dev_max*1e3
echo "fig dn_mv = $&dn_mv"
.endc
.end
