eight decisions with known answers
* periods from 3.5 us; windows open 150.5 ns after their rising edge and last 500 ns, except
* window 3 (499 ns, closes 1 ns early), window 5 (502 ns, closes 2 ns late) and window 8 (opens
* 1 ns late, 499 ns). Resolutions 20 ns after the nominal W, strobes 20 ns after them; cmp changes
* 5 ns after the resolution in decisions 1, 2, 4 and 6, and 10 ns after it in decision 7, so the
* shortest margin is 10 ns and the longest delay 41 ns (window 3). The node moves by +0.8 mV
* after W in decision 4 and by -1.5 mV in decision 6. At the releases, errn reads -0.2 mV before
* window 2 and errp 0.12 mV before window 6; dref dips 2 mV before window 4, and at W it reads
* -0.5 mV in window 2 and +1 mV in window 7. Each is read 5 ns before its edge: errp jumps to
* 5 mV just after the release before window 2, dref by +10 mV just after the release before
* window 4 and by -10 mV just after W of window 7, and neither may count. The common mode is 1.55 V at W of decision 3 and
* 1.72 V at W of decision 5.
vwin1 w1 0 pulse(0 3.3 3650n 1n 1n 499n 1u)
vwin2 win w1 pwl(0 0 6149n 0 6150n -3.3 6152n -3.3 6153n 0 8149n 0 8150n 3.3 8152n 3.3 8153n 0
+ 10648n 0 10649n -3.3 10651n -3.3 10652n 0)
vdoneb doneb 0 pulse(3.3 0 4170n 1n 1n 229n 1u)
vstrobe strobe 0 pulse(0 1.2 4190n 1n 1n 209n 1u)
vcmp cmp 0 pwl(0 0 4175n 0 4176n 1.2 5175n 1.2 5176n 0 7175n 0 7176n 1.2 9175n 1.2 9176n 0
+ 10180n 0 10181n 1.2)
vaz az 0 pulse(0 3.3 3200n 1n 1n 301n 1u)
vres res 0 pwl(0 0 3600n 0 3700n 0.030 4400n 0.030 4450n 0 4600n 0 4700n -0.100 5400n -0.100
+ 5450n 0 5600n 0 5700n -0.040 6400n -0.040 6450n 0 6600n 0 6700n -0.015 7160n -0.015
+ 7162n -0.0142 7400n -0.0142 7450n 0 7600n 0 7700n 0.025 8400n 0.025 8450n 0 8600n 0
+ 8700n 0.012 9160n 0.012 9162n 0.0105 9400n 0.0105 9450n 0 9600n 0 9700n -0.016 10400n -0.016
+ 10450n 0 10600n 0 10700n 0.008 11400n 0.008 11450n 0)
verrp errp 0 pwl(0 0.05m 4503n 0.05m 4504n 5m 4510n 5m 4511n 0.05m 8480n 0.05m 8490n 0.12m
+ 8520n 0.12m 8530n 0.05m)
verrn errn 0 pwl(0 -0.08m 4480n -0.08m 4490n -0.2m 4500n -0.2m 4501n -0.08m)
vdref dref 0 pwl(0 0.3 5140n 0.3 5145n 0.2995 5160n 0.2995 5165n 0.3 6480n 0.3 6490n 0.298
+ 6500n 0.298 6501n 0.3 6503n 0.3 6504n 0.31 6510n 0.31 6511n 0.3 10140n 0.3 10141n 0.301
+ 10149n 0.301 10150n 0.3 10151n 0.3 10152n 0.29 10158n 0.29 10159n 0.3)
vcm cm 0 pwl(0 1.65 6130n 1.65 6140n 1.55 6170n 1.55 6180n 1.65 8130n 1.65 8140n 1.72
+ 8170n 1.72 8180n 1.65)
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
