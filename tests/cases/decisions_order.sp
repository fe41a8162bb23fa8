eight decisions, the worst cases in the other order
* the shortest margin (6 ns) and the longest delay (46 ns) both in decision 1, the common mode
* highest at decision 1 and lowest at decision 8
vdoneb doneb 0 pwl(0n 3.3 4040n 3.3 4041n 0 4300n 0 4301n 3.3 5015n 3.3 5016n 0 5300n 0 
+ 5301n 3.3 6015n 3.3 6016n 0 6300n 0 6301n 3.3 7015n 3.3 7016n 0 7300n 0 7301n 3.3 8015n 3.3 
+ 8016n 0 8300n 0 8301n 3.3 9015n 3.3 9016n 0 9300n 0 9301n 3.3 10015n 3.3 10016n 0 10300n 0 
+ 10301n 3.3 11015n 3.3 11016n 0 11300n 0 11301n 3.3)
vstrobe strobe 0 pwl(0n 0 4046n 0 4047n 1.2 4400n 1.2 4401n 0 5025n 0 5026n 1.2 5400n 1.2 
+ 5401n 0 6025n 0 6026n 1.2 6400n 1.2 6401n 0 7025n 0 7026n 1.2 7400n 1.2 7401n 0 8025n 0 
+ 8026n 1.2 8400n 1.2 8401n 0 9025n 0 9026n 1.2 9400n 1.2 9401n 0 10025n 0 10026n 1.2 
+ 10400n 1.2 10401n 0 11027n 0 11028n 1.2 11400n 1.2 11401n 0)
vres res 0 pwl(0n 0 3700n 0 3750n 0.008 4250n 0.008 4300n 0 4700n 0 4750n -0.016 5250n -0.016 
+ 5300n 0 5700n 0 5750n 0.012 6250n 0.012 6300n 0 6700n 0 6750n 0.025 7250n 0.025 7300n 0 
+ 7700n 0 7750n -0.015 8250n -0.015 8300n 0 8700n 0 8750n -0.04 9250n -0.04 9300n 0 9700n 0 
+ 9750n -0.1 10250n -0.1 10300n 0 10700n 0 10750n 0.03 11250n 0.03 11300n 0)
vcm cm 0 pwl(0n 1.65 3900n 1.65 3950n 1.72 4050n 1.72 4100n 1.65 4900n 1.65 4950n 1.65 
+ 5050n 1.65 5100n 1.65 5900n 1.65 5950n 1.65 6050n 1.65 6100n 1.65 6900n 1.65 6950n 1.65 
+ 7050n 1.65 7100n 1.65 7900n 1.65 7950n 1.65 8050n 1.65 8100n 1.65 8900n 1.65 8950n 1.65 
+ 9050n 1.65 9100n 1.65 9900n 1.65 9950n 1.65 10050n 1.65 10100n 1.65 10900n 1.65 10950n 1.55 
+ 11050n 1.55 11100n 1.65)
.control
tran 1n 12u 0 1n
let res = v(res)
let cm = v(cm)
let doneb = v(doneb)
let strobe = v(strobe)
let dc_first = 4u
let dc_period = 1u
let dc_half_a = 1.65
let dc_half_c = 0.6
source benches/meas/decisions.ngs
.endc
.end
