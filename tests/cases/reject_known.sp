two-tone rejection through a first-order rc with a known answer
* corner 100 kHz, 14 time constants of settling: gain at 50 kHz -0.969 dB, at 2 MHz -26.042 dB, rejection 25.073 dB
vl a1 0 sin(0 0.05 50k)
vh a a1 sin(0 0.05 2meg)
r1 a b 1k
c1 b 0 1.59155n
.control
tran 5n 43u 23u 5n
linearize v(a) v(b)
let last = length(time) - 2
let x = v(a)[0,last]
let y = v(b)[0,last]
let khigh = 40
source benches/meas/reject.ngs
echo "fig gain_low_db = $&gain_low_db"
echo "fig gain_high_db = $&gain_high_db"
echo "fig reject_db = $&reject_db"
* swapped input and output must read as a negative rejection
let x = v(b)[0,last]
let y = v(a)[0,last]
source benches/meas/reject.ngs
echo "fig reject_swapped_db = $&reject_db"
.endc
.end
