eight decisions, the worst cases in the other order
* as the known case, but window 2 opens 2 ns late (498 ns), window 3 closes 3 ns late (503 ns),
* window 5 closes 1 ns early (499 ns, so the longest delay, 41 ns, is in decision 5) and window 8
* opens 1 ns late. cmp changes 10 ns after the resolution in decision 1 and 5 ns after it in
* decision 7. The node moves by -1.5 mV in decision 2 and +0.8 mV in decision 6. At the releases,
* errp reads 0.3 mV before window 2 and errn -0.25 mV before window 6; dref reads +1.5 mV before
* window 2 and -0.5 mV before window 6, and at W -2 mV in window 1 and +1 mV in window 7. The
* common mode is 1.72 V at W of decision 1 and 1.55 V at W of decision 8.
vwin1 w1 0 pulse(0 3.3 3650n 1n 1n 499n 1u)
vwin2 win w1 pwl(0 0 4648n 0 4649n -3.3 4652n -3.3 4653n 0 6149n 0 6150n 3.3 6153n 3.3 6154n 0
+ 8149n 0 8150n -3.3 8152n -3.3 8153n 0 10648n 0 10649n -3.3 10651n -3.3 10652n 0)
vdoneb doneb 0 pulse(3.3 0 4170n 1n 1n 229n 1u)
vstrobe strobe 0 pulse(0 1.2 4190n 1n 1n 209n 1u)
vcmp cmp 0 pwl(0 0 4180n 0 4181n 1.2 5175n 1.2 5176n 0 7175n 0 7176n 1.2 9175n 1.2 9176n 0
+ 10175n 0 10176n 1.2)
vaz az 0 pulse(0 3.3 3200n 1n 1n 301n 1u)
vres res 0 pwl(0 0 3600n 0 3700n 0.030 4400n 0.030 4450n 0 4600n 0 4700n -0.100 5160n -0.100
+ 5162n -0.1015 5400n -0.1015 5450n 0 5600n 0 5700n -0.040 6400n -0.040 6450n 0 6600n 0
+ 6700n -0.015 7400n -0.015 7450n 0 7600n 0 7700n 0.025 8400n 0.025 8450n 0 8600n 0 8700n 0.012
+ 9160n 0.012 9162n 0.0128 9400n 0.0128 9450n 0 9600n 0 9700n -0.016 10400n -0.016 10450n 0
+ 10600n 0 10700n 0.008 11400n 0.008 11450n 0)
verrp errp 0 pwl(0 0.05m 4480n 0.05m 4490n 0.3m 4520n 0.3m 4530n 0.05m)
verrn errn 0 pwl(0 -0.08m 8480n -0.08m 8490n -0.25m 8520n -0.25m 8530n -0.08m)
vdref dref 0 pwl(0 0.3 4140n 0.3 4145n 0.298 4160n 0.298 4165n 0.3 4480n 0.3 4490n 0.3015
+ 4520n 0.3015 4530n 0.3 8480n 0.3 8490n 0.2995 8520n 0.2995 8530n 0.3 10140n 0.3 10145n 0.301
+ 10160n 0.301 10165n 0.3)
vcm cm 0 pwl(0 1.65 4130n 1.65 4140n 1.72 4170n 1.72 4180n 1.65 11130n 1.65 11140n 1.55
+ 11170n 1.55 11180n 1.65)
.control
tran 0.5n 11.6u 0 0.5n
let win = v(win)
let res = v(res)
let cm = v(cm)
let doneb = v(doneb)
let cmp = v(cmp)
let strobe = v(strobe)
let az = v(az)
let errp = v(errp)
let errn = v(errn)
let dref = v(dref)
let dc_first = 3.5u
let dc_period = 1u
let dc_half_a = 1.65
let dc_half_c = 0.6
let dc_dref = 0.3
let dc_guard = 5n
source benches/meas/decisions.ngs
.endc
.end
