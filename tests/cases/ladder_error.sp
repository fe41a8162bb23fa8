a deck that ends in an ngspice error: the ladder must fail at once, not try the next setting
vready ready 0 0
r1 ready 0 1k
.options method=gear
.control
tran 5n 2u 0 5n
let t_ref = 0.5u
let half = 0.6
source benches/meas/latch.ngs
.endc
.end
