.subckt rb_gm a b
m1 a b 0 0 nmos
.ends
.subckt rb_ota inp outp vss
xgm inp outp vss rb_gm
.ends
.subckt rb_rep a b
xgm a b rb_gm
.ends
