.subckt rb_ls_up in out outb vddc vdda vss

* input inverter
xmpi inb in vddc vddc sg13_hv_pmos w=3u l=0.45u $ wide for the weak pmos at 1.08 v
xmni inb in vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled stage
xmn1 xb in vss vss sg13_hv_nmos w=6u l=0.45u $ wins against the pmos at low vddc
xmn2 x inb vss vss sg13_hv_nmos w=6u l=0.45u $ wins against the pmos at low vddc
xmp1 xb x vdda vdda sg13_hv_pmos w=0.6u l=0.6u $ weak pull-up
xmp2 x xb vdda vdda sg13_hv_pmos w=0.6u l=0.6u $ weak pull-up

* output buffers
xmp3 outb x vdda vdda sg13_hv_pmos w=2u l=0.45u
xmn3 outb x vss vss sg13_hv_nmos w=1u l=0.45u
xmp4 out outb vdda vdda sg13_hv_pmos w=2u l=0.45u
xmn4 out outb vss vss sg13_hv_nmos w=1u l=0.45u
.ends
