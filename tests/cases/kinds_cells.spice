.subckt cell a b vss
X0 a b vss vss sg13_hv_nmos w=0.5u l=0.5u
Cw0 a b 7.9e-16
cp a vss 0.76p $ fixed part
xc1 a vss cap_cmim w=5u l=5u
.ends
