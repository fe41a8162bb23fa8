third harmonic with a known answer
* y = x + 0.01 x^3 for a 1 V peak tone: hd3 = 20 log10(0.0025/1.0075) = -52.106 dBc
* a second output with a tenth of the cubic term: -72.0 dBc
v1 a 0 sin(0 1 50k)
b1 b 0 v = v(a) + 0.01*v(a)*v(a)*v(a)
b2 c 0 v = v(a) + 0.001*v(a)*v(a)*v(a)
r1 b 0 1k
r2 c 0 1k
.control
tran 5n 23u 3u 5n
linearize v(b) v(c)
let last = length(time) - 2
let x = v(b)[0,last]
source benches/meas/hd3.ngs
echo "fig hd3_big = $&hd3_dbc"
let x = v(c)[0,last]
source benches/meas/hd3.ngs
echo "fig hd3_small = $&hd3_dbc"
.endc
.end
