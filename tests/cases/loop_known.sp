two-pole loop with a known phase margin, broken between a driver and a loaded input
* the driver's 10 kohm into 10 kohm and 31.83 pF is the second pole, at 1 MHz; a ratio of voltages
* alone would miss it, so only the combined injections give 51.90 deg, 0.7862 MHz and 5.051 dB
* at 500 kHz
rin loop_gate 0 10k
cin loop_gate 0 31.831p
g1 0 n1 loop_gate 0 1m
r1 n1 0 100k
c1 n1 0 1.59155n
g2 0 n2 n1 0 1m
r2 n2 0 10k
eout drive 0 n2 0 -2
rout drive loop_drive 10k
vloop loop_drive loop_gate dc 0 ac 1
iloop 0 loop_drive dc 0 ac 0
.control
set num_threads=1
source benches/meas/loopgain.ngs
echo "fig pm_deg = $&pm_deg"
echo "fig gain_500k_db = $&gain_500k_db"
echo "fig unity_mhz = $&unity_mhz"
.endc
.end
