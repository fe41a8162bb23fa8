a strobe before its resolution
vwin1 w1 0 pulse(0 3.3 3650n 1n 1n 499n 1u)
vwin2 win w1 pwl(0 0 6149n 0 6150n -3.3 6152n -3.3 6153n 0 8149n 0 8150n 3.3 8152n 3.3 8153n 0
+ 10648n 0 10649n -3.3 10651n -3.3 10652n 0)
vdoneb doneb 0 pulse(3.3 0 4170n 1n 1n 229n 1u)
* decision 5 resolves at 670.5 ns and its strobe rises at 660.5 ns
vstrobe strobe 0 pwl(0 0 4190n 0 4191n 1.2 4400n 1.2 4401n 0 5190n 0 5191n 1.2 5400n 1.2 5401n 0 6190n 0 6191n 1.2
+ 6400n 1.2 6401n 0 7190n 0 7191n 1.2 7400n 1.2 7401n 0 8160n 0 8161n 1.2 8400n 1.2 8401n 0 9190n 0
+ 9191n 1.2 9400n 1.2 9401n 0 10190n 0 10191n 1.2 10400n 1.2 10401n 0 11190n 0 11191n 1.2 11400n 1.2)
vcmp cmp 0 pwl(0 0 4175n 0 4176n 1.2 5175n 1.2 5176n 0 7175n 0 7176n 1.2 9175n 1.2 9176n 0
+ 10180n 0 10181n 1.2)
vaz az 0 pulse(0 3.3 3200n 1n 1n 301n 1u)
vres res 0 pwl(0 0 3600n 0 3700n 0.030 4400n 0.030 4450n 0 4600n 0 4700n -0.100 5400n -0.100
+ 5450n 0 5600n 0 5700n -0.040 6400n -0.040 6450n 0 6600n 0 6700n -0.015 7160n -0.015
+ 7162n -0.0142 7400n -0.0142 7450n 0 7600n 0 7700n 0.025 8400n 0.025 8450n 0 8600n 0
+ 8700n 0.012 9160n 0.012 9162n 0.0105 9400n 0.0105 9450n 0 9600n 0 9700n -0.016 10400n -0.016
+ 10450n 0 10600n 0 10700n 0.008 11400n 0.008 11450n 0)
verrp errp 0 pwl(0 0.05m 8480n 0.05m 8490n 0.12m 8520n 0.12m 8530n 0.05m)
verrn errn 0 pwl(0 -0.08m 4480n -0.08m 4490n -0.2m 4520n -0.2m 4530n -0.08m)
vdref dref 0 pwl(0 0.3 5140n 0.3 5145n 0.2995 5160n 0.2995 5165n 0.3 6480n 0.3 6490n 0.298
+ 6520n 0.298 6530n 0.3 10140n 0.3 10145n 0.301 10160n 0.301 10165n 0.3)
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
