.subckt rb_bias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda vss

* control inverters
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xmpc calb cal vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xmnc calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* input diode: the pin current of 10 uA sinks here, five 2 uA units as in rb_ota
xmn0_1 ibias ibias vss vss sg13_hv_nmos w=2u l=2u $ same unit as the ota bias, so vgs matches; five units, repeated
xmn0_2 ibias ibias vss vss sg13_hv_nmos w=2u l=2u
xmn0_3 ibias ibias vss vss sg13_hv_nmos w=2u l=2u
xmn0_4 ibias ibias vss vss sg13_hv_nmos w=2u l=2u
xmn0_5 ibias ibias vss vss sg13_hv_nmos w=2u l=2u
* copy into the pmos diode, broken by a switch in power-down
xmn1_1 nd1 ibias vss vss sg13_hv_nmos w=2u l=2u $ 10 uA, 1:1 with the pin; five units, repeated
xmn1_2 nd1 ibias vss vss sg13_hv_nmos w=2u l=2u
xmn1_3 nd1 ibias vss vss sg13_hv_nmos w=2u l=2u
xmn1_4 nd1 ibias vss vss sg13_hv_nmos w=2u l=2u
xmn1_5 nd1 ibias vss vss sg13_hv_nmos w=2u l=2u
xmsw1 pbias en nd1 vss sg13_hv_nmos w=2u l=0.45u $ series switch, drops a few mV
xmp0_1 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u $ five 2 uA units, as in rb_ota
xmp0_2 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp0_3 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp0_4 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp0_5 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmpu pbias en vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ pulls the pmos gates up in power-down

* 10 uA into each filter ota's nmos bias diode
xmp1_1 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp1_2 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp1_3 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp1_4 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp1_5 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp2_1 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp2_2 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp2_3 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp2_4 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp2_5 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp3_1 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp3_2 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp3_3 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp3_4 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp3_5 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp4_1 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp4_2 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp4_3 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp4_4 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp4_5 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u
* replica current, on only while calibrating
xmp5_1 ib5s pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp5_2 ib5s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp5_3 ib5s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp5_4 ib5s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp5_5 ib5s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmsw5 ib5 calb ib5s vdda sg13_hv_pmos w=4u l=0.45u $ wide so it drops little of the headroom
xmpu5 ib5s en vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ holds the node between two off devices in power-down
* timer ramp current, on only while calibrating
xmp7_1 ib6s pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp7_2 ib6s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp7_3 ib6s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp7_4 ib6s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp7_5 ib6s pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmsw6 ib6 calb ib6s vdda sg13_hv_pmos w=4u l=0.45u $ as for ib5
xmpu6 ib6s en vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ as for ib5
* idac: the dac string current, so vtune = idac R_tap follows ibias
xmp6_1 idac pbias vdda vdda sg13_hv_pmos w=4u l=2u $ 10 uA, 1:1; five units, repeated
xmp6_2 idac pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp6_3 idac pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp6_4 idac pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmp6_5 idac pbias vdda vdda sg13_hv_pmos w=4u l=2u

* vcm = vdda/2, two 100 kohm legs (16.5 uA), opened at the top in power-down
xmvs vtop enb vdda vdda sg13_hv_pmos w=8u l=0.45u $ wide: about 1 kohm, under 1% of a leg
xrv1 vtop vcm vss rppd w=0.5u l=195u b=0 $ 100 kohm
xrv2 vcm vss vss rppd w=0.5u l=195u b=0 $ 100 kohm
xcv vcm vss cap_cmim w=40u l=40u $ 2.4 pF holds vcm against the reset charge of the integration node

* replica references: taps at 0.5455 and 0.4545 vdda, 10 uA while calibrating
xmrs rtop calb vdda vdda sg13_hv_pmos w=4u l=0.45u $ a few hundred ohm, 0.1% of the string
xrr1 rtop tapp vss rppd w=0.5u l=290u b=0 $ 150 kohm
xrr2 tapp tapn vss rppd w=0.5u l=58.5u b=0 $ 30 kohm, sets the 0.0909 vdda step with the buffers' offsets
xrr3 tapn vss vss rppd w=0.5u l=290u b=0 $ 150 kohm

* reference buffers, on only while calibrating
* one-stage ota in unity gain: the integration node on the precharge switches is its load and
* compensation, and without it, at the window's opening, the replica's gates alone still leave
* it settled within 10 ns
xmtp tailpa ibias vss vss sg13_hv_nmos w=40u l=2u ng=4 $ 40 uA, 4:1 with the pin: about 3 kohm out, so the node settles to 0.05 mV in 220 ns at ss_hot
xmtsp tailp cal tailpa vss sg13_hv_nmos w=8u l=0.45u $ opens the tail while not calibrating
xmap dap tapp tailp vss sg13_hv_nmos w=40u l=1u ng=4 $ wide for gm near weak inversion
xmbp vrefp vrefp tailp vss sg13_hv_nmos w=40u l=1u ng=4 $ matches its pair
xmlp1 dap dap vdda vdda sg13_hv_pmos w=10u l=1u ng=2 $ mirror pole well above the crossing with the light load
xmlp2 vrefp dap vdda vdda sg13_hv_pmos w=10u l=1u ng=2 $ matches the diode
xmup dap cal vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ mirror off while not calibrating
xmdp vrefp calb vss vss sg13_hv_nmos w=0.5u l=0.45u $ holds the idle reference at vss

xmtn tailna ibias vss vss sg13_hv_nmos w=40u l=2u ng=4 $ as for vrefp
xmtsn tailn cal tailna vss sg13_hv_nmos w=8u l=0.45u $ as for vrefp
xman dan tapn tailn vss sg13_hv_nmos w=40u l=1u ng=4 $ as for vrefp
xmbn vrefn vrefn tailn vss sg13_hv_nmos w=40u l=1u ng=4 $ as for vrefp
xmln1 dan dan vdda vdda sg13_hv_pmos w=10u l=1u ng=2 $ as for vrefp
xmln2 vrefn dan vdda vdda sg13_hv_pmos w=10u l=1u ng=2 $ as for vrefp
xmun dan cal vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ as for vrefp
xmdn vrefn calb vss vss sg13_hv_nmos w=0.5u l=0.45u $ as for vrefp
.ends
