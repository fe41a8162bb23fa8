.subckt rb_bias ibias en cal ib1 ib2 ib3 ib4 ib5 idac vcm vrefp vrefn vdda vss

* control inverters
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xmpc calb cal vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xmnc calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* input diode: the pin current of 10 uA sinks here, five 2 uA units as in rb_ota
xmn0 ibias ibias vss vss sg13_hv_nmos w=2u l=2u m=5 $ same unit as the ota bias, so vgs matches
* copy into the pmos diode, broken by a switch in power-down
xmn1 nd1 ibias vss vss sg13_hv_nmos w=2u l=2u m=5 $ 10 uA, 1:1 with the pin
xmsw1 pbias en nd1 vss sg13_hv_nmos w=2u l=0.45u $ series switch, drops a few mV
xmp0 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ five 2 uA units, as in rb_ota
xmpu pbias en vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ pulls the pmos gates up in power-down

* 10 uA into each filter ota's nmos bias diode
xmp1 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ 10 uA, 1:1
xmp2 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ 10 uA, 1:1
xmp3 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ 10 uA, 1:1
xmp4 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ 10 uA, 1:1
* replica current, on only while calibrating
xmp5 ib5s pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ 10 uA, 1:1
xmsw5 ib5 calb ib5s vdda sg13_hv_pmos w=4u l=0.45u $ wide so it drops little of the headroom
xmpu5 ib5s en vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ holds the node between two off devices in power-down
* idac: the dac string current, so vtune = idac R_tap follows ibias
xmp6 idac pbias vdda vdda sg13_hv_pmos w=4u l=2u m=5 $ 10 uA, 1:1

* vcm = vdda/2, two 100 kohm legs (16.5 uA), opened at the top in power-down
xmvs vtop enb vdda vdda sg13_hv_pmos w=8u l=0.45u $ wide: about 1 kohm, under 1% of a leg
xrv1 vtop vcm vss rppd w=0.5u l=195u b=0 $ 100 kohm
xrv2 vcm vss vss rppd w=0.5u l=195u b=0 $ 100 kohm
xcv vcm vss cap_cmim w=40u l=40u $ 2.4 pF holds vcm against the reset charge of the integration node

* replica references: vrefp - vrefn = 0.0909 vdda (0.3 V at 3.3 V) around vdda/2, 61 uA while calibrating
* each tap sees 13.4 kohm, under the 15 kohm that lets the precharge of C_sc settle
xmrs rtop calb vdda vdda sg13_hv_pmos w=20u l=0.45u $ wide: a few hundred ohm, 1% of a leg
xrr1 rtop vrefp vss rppd w=1u l=95u b=0 $ 24.55 kohm
xrr2 vrefp vrefn vss rppd w=1u l=18.96u b=0 $ 4.9 kohm, sets the 0.3 V step
xrr3 vrefn vss vss rppd w=1u l=95u b=0 $ 24.55 kohm
.ends
