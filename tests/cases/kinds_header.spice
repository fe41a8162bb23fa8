* run at tt, 3.3 V, 27 C
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.option seed=1 method=gear
.temp 27
.param vdd=3.3
.param vddc=1.2
