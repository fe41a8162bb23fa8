rb_timer phases with the window of period 6 missing
vclk clk 0 pwl(0n 0 1499n 0 1501n 3.3 1999n 3.3 2001n 0 2499n 0 2501n 3.3 2999n 3.3 3001n 0 3499n 0
+ 3501n 3.3 3999n 3.3 4001n 0 4499n 0 4501n 3.3 4999n 3.3 5001n 0 5499n 0 5501n 3.3
+ 5999n 3.3 6001n 0 6499n 0 6501n 3.3 6999n 3.3 7001n 0 7499n 0 7501n 3.3 7999n 3.3
+ 8001n 0 8499n 0 8501n 3.3 8999n 3.3 9001n 0 9499n 0 9501n 3.3 9999n 3.3 10001n 0
+ 10499n 0 10501n 3.3 10999n 3.3 11001n 0)
vwin win 0 pwl(0n 0 1699n 0 1701n 3.3 1799n 3.3 1801n 0 2699n 0 2701n 3.3 3199.5n 3.3 3201.5n 0
+ 3699n 0 3701n 3.3 4198.75n 3.3 4200.75n 0 4699n 0 4701n 3.3 5199.1n 3.3 5201.1n 0
+ 5729n 0 5731n 3.3 6229.75n 3.3 6231.75n 0 7699n 0 7701n 3.3 8199n 3.3 8201n 0 8699n 0
+ 8701n 3.3 9199.25n 3.3 9201.25n 0 9699n 0 9701n 3.3 10199.6n 3.3 10201.6n 0)
vev ev 0 pwl(0n 0 1803n 0 1805n 3.3 1827n 3.3 1829n 0 3203.5n 0 3205.5n 3.3 3228n 3.3 3230n 0
+ 4204.75n 0 4206.75n 3.3 4228.75n 3.3 4230.75n 0 5203.1n 0 5205.1n 3.3 5227.1n 3.3
+ 5229.1n 0 6233.75n 0 6235.75n 3.3 6257.75n 3.3 6259.75n 0 7201.5n 0 7203.5n 3.3
+ 7225.5n 3.3 7227.5n 0 8203n 0 8205n 3.3 8230n 3.3 8232n 0 9203.25n 0 9205.25n 3.3
+ 9227.25n 3.3 9229.25n 0 10203.6n 0 10205.6n 3.3 10227.6n 3.3 10229.6n 0)
vaz az 0 pwl(0n 0 1826n 0 1828n 3.3 2501n 3.3 2503n 0 3227n 0 3229n 3.3 3501n 3.3 3503n 0
+ 4227.75n 0 4229.75n 3.3 4501n 3.3 4503n 0 5226.1n 0 5228.1n 3.3 5501n 3.3 5503n 0
+ 6256.75n 0 6258.75n 3.3 6501n 3.3 6503n 0 7224.5n 0 7226.5n 3.3 7501n 3.3 7503n 0
+ 8229n 0 8231n 3.3 8501n 3.3 8503n 0 9226.25n 0 9228.25n 3.3 9501n 3.3 9503n 0 10226.6n 0
+ 10228.6n 3.3 10501n 3.3 10503n 0)
vstbb stbb 0 pwl(0n 3.3 1825n 3.3 1827n 0 1847n 0 1849n 3.3 3225.5n 3.3 3227.5n 0 3248n 0 3250n 3.3
+ 4226.75n 3.3 4228.75n 0 4248.75n 0 4250.75n 3.3 5225.1n 3.3 5227.1n 0 5247.1n 0
+ 5249.1n 3.3 6255.75n 3.3 6257.75n 0 6277.75n 0 6279.75n 3.3 7223.5n 3.3 7225.5n 0
+ 7245.5n 0 7247.5n 3.3 8228n 3.3 8230n 0 8250n 0 8252n 3.3 9225.25n 3.3 9227.25n 0
+ 9247.25n 0 9249.25n 3.3 10225.6n 3.3 10227.6n 0 10247.6n 0 10249.6n 3.3)
vdec dec 0 pwl(0n 0 1814n 0 1816n 1.2 3214.5n 1.2 3216.5n 0 4215.75n 0 4217.75n 1.2 5214.1n 1.2
+ 5216.1n 0 6244.75n 0 6246.75n 1.2 8214n 1.2 8216n 0 9214.25n 0 9216.25n 1.2 10214.6n 1.2
+ 10216.6n 0)
vstb stb 0 pwl(0n 0 1833n 0 1835n 1.2 2504n 1.2 2506n 0 3233.5n 0 3235.5n 1.2 3504n 1.2 3506n 0
+ 4234.75n 0 4236.75n 1.2 4504n 1.2 4506n 0 5228.1n 0 5230.1n 1.2 5504n 1.2 5506n 0
+ 6263.75n 0 6265.75n 1.2 6504n 1.2 6506n 0 7231.5n 0 7233.5n 1.2 7504n 1.2 7506n 0
+ 8233n 0 8235n 1.2 8504n 1.2 8506n 0 9233.25n 0 9235.25n 1.2 9504n 1.2 9506n 0 10233.6n 0
+ 10235.6n 1.2 10504n 1.2 10506n 0)
.control
tran 0.5n 11u 0 0.5n
let tm_clk = v(clk)
let tm_win = v(win)
let tm_ev = v(ev)
let tm_az = v(az)
let tm_stbb = v(stbb)
let tm_dec = v(dec)
let tm_stb = v(stb)
let tm_from = 1u
let tm_period = 1u
let tm_half_a = 1.65
let tm_half_c = 0.6
source benches/meas/timer.ngs
.endc
.end
