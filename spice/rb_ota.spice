.subckt rb_ota inp inn outp outn vtune cms vcm ib en vdda vss

* triode pair, regulated drains and bias
xgm inp inn outp outn vtune ib en vdda vss rb_gm

* enable inverter
xinvp en_b en vdda vdda sg13_hv_pmos w=1u l=0.5u $ minimum size logic
xinvn en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u $ minimum size logic

* common mode feedback
xcmt_1 cmtail ib vss vss sg13_hv_nmos w=2u l=2u $ 4 uA tail; two units, repeated
xcmt_2 cmtail ib vss vss sg13_hv_nmos w=2u l=2u
xcms vdda cms cmtail vss sg13_hv_nmos w=4u l=2u $ moderate gain
xcmr loadgate vcm cmtail vss sg13_hv_nmos w=4u l=2u $ moderate gain
xcmd loadgate loadgate vdda vdda sg13_hv_pmos w=2u l=2u $ load reference
xloadp_1 outp loadgate vdda vdda sg13_hv_pmos w=2u l=2u $ load range past 1.5 times the triode current; six units, repeated
xloadp_2 outp loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadp_3 outp loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadp_4 outp loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadp_5 outp loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadp_6 outp loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadn_1 outn loadgate vdda vdda sg13_hv_pmos w=2u l=2u $ load range past 1.5 times the triode current; six units, repeated
xloadn_2 outn loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadn_3 outn loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadn_4 outn loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadn_5 outn loadgate vdda vdda sg13_hv_pmos w=2u l=2u
xloadn_6 outn loadgate vdda vdda sg13_hv_pmos w=2u l=2u

* power down
xofflg loadgate en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffop outp en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xoffon outn en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xoffct cmtail en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch

.ends
