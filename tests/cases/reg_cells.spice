* rb_gm, rb_ota and rb_biquad cut down to what the loop copy reads
.subckt rb_gm inp inn outp outn vtune ib en vdda vss
xm1p drainp inp vss vss sg13_hv_nmos w=1u l=1u
xm3p outp gatep drainp vss sg13_hv_nmos
+ w=1u l=1u
xcasp1 gatep cascode foldp1 vss sg13_hv_nmos w=1u l=1u $ loop A output
.ends rb_gm
.subckt rb_ota inp inn outp outn vtune cms vcm ib en vdda vss
xgm inp inn outp outn vtune ib en vdda vss rb_gm
.ends rb_ota
.subckt rb_biquad inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda vss
xgm1 inp inn mid1p mid1n vtune cms1 vcm ib1 en vdda vss rb_ota
xgm2 mid1p mid1n outp outn vtune cms2 vcm ib2 en vdda vss rb_ota
.ends rb_biquad
