settling into 1% with known answers
* rising exponential from 2 us, tau 1 us: the band is entered at 2 + ln(100) = 6.605 us
bup up 0 v = 0.1*(1 - exp(-max(time - 2u, 0)/1u))
* falling to -0.1 V: same time
bdn dn 0 v = -0.1*(1 - exp(-max(time - 2u, 0)/1u))
* last excursion above the band at 5 us, an earlier one below at 4 us
vhi hi 0 pwl(0 0.1 3.9u 0.1 3.91u 0.095 3.99u 0.095 4u 0.1 4.9u 0.1 4.91u 0.105 4.99u 0.105 5u 0.1)
* the same excursions in the other order
vlo lo 0 pwl(0 0.1 3.9u 0.1 3.91u 0.105 3.99u 0.105 4u 0.1 4.9u 0.1 4.91u 0.095 4.99u 0.095 5u 0.1)
* ready rising at 7.501 us
vready ready 0 pwl(0 0 7.5u 0 7.502u 1.2)
.control
tran 5n 12u 0 5n
let t_ref = 2u
let t_fin = 11u
let half = 0.6
let vo = v(up)
source benches/meas/settle.ngs
echo "fig up_us = $&t_settle_us"
echo "fig up_final = $&v_final"
let vo = v(dn)
source benches/meas/settle.ngs
echo "fig dn_us = $&t_settle_us"
echo "fig dn_final = $&v_final"
let vo = v(hi)
source benches/meas/settle.ngs
echo "fig hi_us = $&t_settle_us"
let vo = v(lo)
source benches/meas/settle.ngs
echo "fig lo_us = $&t_settle_us"
source benches/meas/latch.ngs
echo "fig ready_us = $&t_ready_us"
.endc
.end
