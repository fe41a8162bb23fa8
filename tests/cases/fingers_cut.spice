* pair, extracted by Magic
.subckt pair a b g1 g2 vdd vss
X0 a g1 b vss sg13_hv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X1 vdd vdd vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=53.1p ps=0.61m w=2u l=2u pre_layout=0
X2 b g1 a vss sg13_hv_nmos ad=0.7p pd=4u as=0.11p ps=1.5u w=1u l=0.5u pre_layout=0
X3 a g2 b vss sg13_hv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X4 a c vss rppd l=25u w=0.5u
X5 a g1 b vss sg13_hv_nmos ad=0.3p pd=2u as=