* tt sample 3
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.temp 27
.param vdd=3.3
.param vddc=1.2
