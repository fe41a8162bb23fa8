.subckt rb_biquad inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda vss

* input, integrator, feedback and damping transconductors
xgm1 inp inn mid1p mid1n vtune cms1 vcm ib1 en vdda vss rb_ota
xgm2 mid1p mid1n outp outn vtune cms2 vcm ib2 en vdda vss rb_ota
* inputs crossed so the loop around both integrators is negative
xgm3 outn outp mid1p mid1n vtune cms1 vcm ib3 en vdda vss rb_ota
xgm4 mid1p mid1n mid1p mid1n vtune cms1 vcm ib4 en vdda vss rb_ota

* node 1
xc1p mid1p vss cap_cmim w=34.3u l=34.3u $ sets f0 with c2, with the drawn rb_ota adding about 60% of it
xc1n mid1n vss cap_cmim w=34.3u l=34.3u $ sets f0 with c2, with the drawn rb_ota adding about 60% of it
xr1p mid1p cms1 vss rppd w=0.5u l=3250u b=0 $ about 20/gm per leg
xr1n mid1n cms1 vss rppd w=0.5u l=3250u b=0 $ about 20/gm per leg
xw1p mid1p vss cparasitic c=5f $ wire estimate
xw1n mid1n vss cparasitic c=5f $ wire estimate
xw1m cms1 vss cparasitic c=3f $ wire estimate
* bypass the divider so the midpoint follows the node above its rc corner
xf1p mid1p cms1 cap_cmim w=10u l=10u $ beats midpoint gate load
xf1n mid1n cms1 cap_cmim w=10u l=10u $ beats midpoint gate load

* node 2
xc2p outp vss cap_cmim w=47.4u l=47.4u $ ratio to c1 sets q; the drawn rb_ota adds about 45% of it
xc2n outn vss cap_cmim w=47.4u l=47.4u $ ratio to c1 sets q; the drawn rb_ota adds about 45% of it
xr2p outp cms2 vss rppd w=0.5u l=3250u b=0 $ about 20/gm per leg
xr2n outn cms2 vss rppd w=0.5u l=3250u b=0 $ about 20/gm per leg
xw2p outp vss cparasitic c=5f $ wire estimate
xw2n outn vss cparasitic c=5f $ wire estimate
xw2m cms2 vss cparasitic c=3f $ wire estimate
xf2p outp cms2 cap_cmim w=10u l=10u $ beats midpoint gate load
xf2n outn cms2 cap_cmim w=10u l=10u $ beats midpoint gate load

.ends
