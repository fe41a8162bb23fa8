.subckt rb_ota inp outp vss
X0 outp xgm_gatep xgm_drainp vss sg13_hv_nmos w=4u l=1u
.ends
.subckt rb_rep a b
xgm a b rb_gm
.ends
