.subckt rb_ls_dn in out vddc vss
xmp out in vddc vddc sg13_hv_pmos w=3u l=0.45u $ wide for the weak pmos at 1.08 v
xmn out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends
