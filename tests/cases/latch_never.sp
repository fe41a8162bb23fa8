ready that never rises: the latch measurement must stop the run with an error
vready ready 0 0
r1 ready 0 1k
.control
tran 5n 2u 0 5n
let t_ref = 0.5u
let half = 0.6
source benches/meas/latch.ngs
echo "fig ready_us = $&t_ready_us"
.endc
.end
