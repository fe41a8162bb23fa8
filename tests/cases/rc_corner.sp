first-order and butterworth corners with known answers
* rc: 1 kohm, 159.155 pF gives 1 MHz
va a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 159.155p
* lc butterworth at 500 kHz: q = 0.7071, r = 1 kohm
vb c 0 dc 0 ac 1
r2 c d 1k
l2 d e 225.079u
c2 e 0 450.158p
.control
ac dec 200 1k 100meg
let h = v(b)
source benches/meas/f3db.ngs
echo "fig rc_f3db = $&f3db"
let h = v(e)
source benches/meas/f3db.ngs
source benches/meas/qfit.ngs
echo "fig bw_f3db = $&f3db"
echo "fig bw_f90 = $&f90"
echo "fig bw_q = $&q_fit"
echo "fig bw_dc_db = $&h_dc_db"
.endc
.end
