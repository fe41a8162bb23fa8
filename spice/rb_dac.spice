.subckt rb_dac idac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vtune en vdda vss

* resistor string
xrbase tap0 vss vss rppd w=2u l=45.09u b=0 $ sets tap 0 near 59 mv, so ff at -40 c lands above code 2
xrs1 tap1 tap0 vss rppd w=2u l=0.82u b=0
xrs2 tap2 tap1 vss rppd w=2u l=0.84u b=0
xrs3 tap3 tap2 vss rppd w=2u l=0.87u b=0
xrs4 tap4 tap3 vss rppd w=2u l=0.90u b=0
xrs5 tap5 tap4 vss rppd w=2u l=0.92u b=0
xrs6 tap6 tap5 vss rppd w=2u l=0.95u b=0
xrs7 tap7 tap6 vss rppd w=2u l=0.98u b=0
xrs8 tap8 tap7 vss rppd w=2u l=1.01u b=0
xrs9 tap9 tap8 vss rppd w=2u l=1.04u b=0
xrs10 tap10 tap9 vss rppd w=2u l=1.08u b=0
xrs11 tap11 tap10 vss rppd w=2u l=1.11u b=0
xrs12 tap12 tap11 vss rppd w=2u l=1.14u b=0
xrs13 tap13 tap12 vss rppd w=2u l=1.18u b=0
xrs14 tap14 tap13 vss rppd w=2u l=1.21u b=0
xrs15 tap15 tap14 vss rppd w=2u l=1.25u b=0
xrs16 tap16 tap15 vss rppd w=2u l=1.29u b=0
xrs17 tap17 tap16 vss rppd w=2u l=1.32u b=0
xrs18 tap18 tap17 vss rppd w=2u l=1.35u b=0
xrs19 tap19 tap18 vss rppd w=2u l=1.40u b=0
xrs20 tap20 tap19 vss rppd w=2u l=1.44u b=0
xrs21 tap21 tap20 vss rppd w=2u l=1.48u b=0
xrs22 tap22 tap21 vss rppd w=2u l=1.52u b=0
xrs23 tap23 tap22 vss rppd w=2u l=1.56u b=0
xrs24 tap24 tap23 vss rppd w=2u l=1.60u b=0
xrs25 tap25 tap24 vss rppd w=2u l=1.65u b=0
xrs26 tap26 tap25 vss rppd w=2u l=1.70u b=0
xrs27 tap27 tap26 vss rppd w=2u l=1.75u b=0
xrs28 tap28 tap27 vss rppd w=2u l=1.80u b=0
xrs29 tap29 tap28 vss rppd w=2u l=1.84u b=0
xrs30 tap30 tap29 vss rppd w=2u l=1.90u b=0
xrs31 tap31 tap30 vss rppd w=2u l=1.94u b=0
xrs32 tap32 tap31 vss rppd w=2u l=2.00u b=0
xrs33 tap33 tap32 vss rppd w=2u l=2.06u b=0
xrs34 tap34 tap33 vss rppd w=2u l=2.11u b=0
xrs35 tap35 tap34 vss rppd w=2u l=2.17u b=0
xrs36 tap36 tap35 vss rppd w=2u l=2.22u b=0
xrs37 tap37 tap36 vss rppd w=2u l=2.28u b=0
xrs38 tap38 tap37 vss rppd w=2u l=2.35u b=0
xrs39 tap39 tap38 vss rppd w=2u l=2.41u b=0
xrs40 tap40 tap39 vss rppd w=2u l=2.48u b=0
xrs41 tap41 tap40 vss rppd w=2u l=2.54u b=0
xrs42 tap42 tap41 vss rppd w=2u l=2.61u b=0
xrs43 tap43 tap42 vss rppd w=2u l=2.68u b=0
xrs44 tap44 tap43 vss rppd w=2u l=2.75u b=0
xrs45 tap45 tap44 vss rppd w=2u l=2.82u b=0
xrs46 tap46 tap45 vss rppd w=2u l=2.89u b=0
xrs47 tap47 tap46 vss rppd w=2u l=2.97u b=0
xrs48 tap48 tap47 vss rppd w=2u l=3.05u b=0
xrs49 tap49 tap48 vss rppd w=2u l=3.13u b=0
xrs50 tap50 tap49 vss rppd w=2u l=3.21u b=0
xrs51 tap51 tap50 vss rppd w=2u l=3.29u b=0
xrs52 tap52 tap51 vss rppd w=2u l=3.38u b=0
xrs53 tap53 tap52 vss rppd w=2u l=3.47u b=0
xrs54 tap54 tap53 vss rppd w=2u l=3.56u b=0
xrs55 tap55 tap54 vss rppd w=2u l=3.64u b=0
xrs56 tap56 tap55 vss rppd w=2u l=3.74u b=0
xrs57 tap57 tap56 vss rppd w=2u l=3.84u b=0
xrs58 tap58 tap57 vss rppd w=2u l=3.93u b=0
xrs59 tap59 tap58 vss rppd w=2u l=4.04u b=0
xrs60 tap60 tap59 vss rppd w=2u l=4.14u b=0
xrs61 tap61 tap60 vss rppd w=2u l=4.25u b=0
xrs62 tap62 tap61 vss rppd w=2u l=4.35u b=0
xrs63 idac tap62 vss rppd w=2u l=4.47u b=0

* switch tree, lsb at the leaves
xms0_0a n1_0 bb0 tap0 vss sg13_hv_nmos w=1u l=0.45u
xms0_0b n1_0 b0 tap1 vss sg13_hv_nmos w=1u l=0.45u
xms0_1a n1_1 bb0 tap2 vss sg13_hv_nmos w=1u l=0.45u
xms0_1b n1_1 b0 tap3 vss sg13_hv_nmos w=1u l=0.45u
xms0_2a n1_2 bb0 tap4 vss sg13_hv_nmos w=1u l=0.45u
xms0_2b n1_2 b0 tap5 vss sg13_hv_nmos w=1u l=0.45u
xms0_3a n1_3 bb0 tap6 vss sg13_hv_nmos w=1u l=0.45u
xms0_3b n1_3 b0 tap7 vss sg13_hv_nmos w=1u l=0.45u
xms0_4a n1_4 bb0 tap8 vss sg13_hv_nmos w=1u l=0.45u
xms0_4b n1_4 b0 tap9 vss sg13_hv_nmos w=1u l=0.45u
xms0_5a n1_5 bb0 tap10 vss sg13_hv_nmos w=1u l=0.45u
xms0_5b n1_5 b0 tap11 vss sg13_hv_nmos w=1u l=0.45u
xms0_6a n1_6 bb0 tap12 vss sg13_hv_nmos w=1u l=0.45u
xms0_6b n1_6 b0 tap13 vss sg13_hv_nmos w=1u l=0.45u
xms0_7a n1_7 bb0 tap14 vss sg13_hv_nmos w=1u l=0.45u
xms0_7b n1_7 b0 tap15 vss sg13_hv_nmos w=1u l=0.45u
xms0_8a n1_8 bb0 tap16 vss sg13_hv_nmos w=1u l=0.45u
xms0_8b n1_8 b0 tap17 vss sg13_hv_nmos w=1u l=0.45u
xms0_9a n1_9 bb0 tap18 vss sg13_hv_nmos w=1u l=0.45u
xms0_9b n1_9 b0 tap19 vss sg13_hv_nmos w=1u l=0.45u
xms0_10a n1_10 bb0 tap20 vss sg13_hv_nmos w=1u l=0.45u
xms0_10b n1_10 b0 tap21 vss sg13_hv_nmos w=1u l=0.45u
xms0_11a n1_11 bb0 tap22 vss sg13_hv_nmos w=1u l=0.45u
xms0_11b n1_11 b0 tap23 vss sg13_hv_nmos w=1u l=0.45u
xms0_12a n1_12 bb0 tap24 vss sg13_hv_nmos w=1u l=0.45u
xms0_12b n1_12 b0 tap25 vss sg13_hv_nmos w=1u l=0.45u
xms0_13a n1_13 bb0 tap26 vss sg13_hv_nmos w=1u l=0.45u
xms0_13b n1_13 b0 tap27 vss sg13_hv_nmos w=1u l=0.45u
xms0_14a n1_14 bb0 tap28 vss sg13_hv_nmos w=1u l=0.45u
xms0_14b n1_14 b0 tap29 vss sg13_hv_nmos w=1u l=0.45u
xms0_15a n1_15 bb0 tap30 vss sg13_hv_nmos w=1u l=0.45u
xms0_15b n1_15 b0 tap31 vss sg13_hv_nmos w=1u l=0.45u
xms0_16a n1_16 bb0 tap32 vss sg13_hv_nmos w=1u l=0.45u
xms0_16b n1_16 b0 tap33 vss sg13_hv_nmos w=1u l=0.45u
xms0_17a n1_17 bb0 tap34 vss sg13_hv_nmos w=1u l=0.45u
xms0_17b n1_17 b0 tap35 vss sg13_hv_nmos w=1u l=0.45u
xms0_18a n1_18 bb0 tap36 vss sg13_hv_nmos w=1u l=0.45u
xms0_18b n1_18 b0 tap37 vss sg13_hv_nmos w=1u l=0.45u
xms0_19a n1_19 bb0 tap38 vss sg13_hv_nmos w=1u l=0.45u
xms0_19b n1_19 b0 tap39 vss sg13_hv_nmos w=1u l=0.45u
xms0_20a n1_20 bb0 tap40 vss sg13_hv_nmos w=1u l=0.45u
xms0_20b n1_20 b0 tap41 vss sg13_hv_nmos w=1u l=0.45u
xms0_21a n1_21 bb0 tap42 vss sg13_hv_nmos w=1u l=0.45u
xms0_21b n1_21 b0 tap43 vss sg13_hv_nmos w=1u l=0.45u
xms0_22a n1_22 bb0 tap44 vss sg13_hv_nmos w=1u l=0.45u
xms0_22b n1_22 b0 tap45 vss sg13_hv_nmos w=1u l=0.45u
xms0_23a n1_23 bb0 tap46 vss sg13_hv_nmos w=1u l=0.45u
xms0_23b n1_23 b0 tap47 vss sg13_hv_nmos w=1u l=0.45u
xms0_24a n1_24 bb0 tap48 vss sg13_hv_nmos w=1u l=0.45u
xms0_24b n1_24 b0 tap49 vss sg13_hv_nmos w=1u l=0.45u
xms0_25a n1_25 bb0 tap50 vss sg13_hv_nmos w=1u l=0.45u
xms0_25b n1_25 b0 tap51 vss sg13_hv_nmos w=1u l=0.45u
xms0_26a n1_26 bb0 tap52 vss sg13_hv_nmos w=1u l=0.45u
xms0_26b n1_26 b0 tap53 vss sg13_hv_nmos w=1u l=0.45u
xms0_27a n1_27 bb0 tap54 vss sg13_hv_nmos w=1u l=0.45u
xms0_27b n1_27 b0 tap55 vss sg13_hv_nmos w=1u l=0.45u
xms0_28a n1_28 bb0 tap56 vss sg13_hv_nmos w=1u l=0.45u
xms0_28b n1_28 b0 tap57 vss sg13_hv_nmos w=1u l=0.45u
xms0_29a n1_29 bb0 tap58 vss sg13_hv_nmos w=1u l=0.45u
xms0_29b n1_29 b0 tap59 vss sg13_hv_nmos w=1u l=0.45u
xms0_30a n1_30 bb0 tap60 vss sg13_hv_nmos w=1u l=0.45u
xms0_30b n1_30 b0 tap61 vss sg13_hv_nmos w=1u l=0.45u
xms0_31a n1_31 bb0 tap62 vss sg13_hv_nmos w=1u l=0.45u
xms0_31b n1_31 b0 idac vss sg13_hv_nmos w=1u l=0.45u
xms1_0a n2_0 bb1 n1_0 vss sg13_hv_nmos w=1u l=0.45u
xms1_0b n2_0 b1 n1_1 vss sg13_hv_nmos w=1u l=0.45u
xms1_1a n2_1 bb1 n1_2 vss sg13_hv_nmos w=1u l=0.45u
xms1_1b n2_1 b1 n1_3 vss sg13_hv_nmos w=1u l=0.45u
xms1_2a n2_2 bb1 n1_4 vss sg13_hv_nmos w=1u l=0.45u
xms1_2b n2_2 b1 n1_5 vss sg13_hv_nmos w=1u l=0.45u
xms1_3a n2_3 bb1 n1_6 vss sg13_hv_nmos w=1u l=0.45u
xms1_3b n2_3 b1 n1_7 vss sg13_hv_nmos w=1u l=0.45u
xms1_4a n2_4 bb1 n1_8 vss sg13_hv_nmos w=1u l=0.45u
xms1_4b n2_4 b1 n1_9 vss sg13_hv_nmos w=1u l=0.45u
xms1_5a n2_5 bb1 n1_10 vss sg13_hv_nmos w=1u l=0.45u
xms1_5b n2_5 b1 n1_11 vss sg13_hv_nmos w=1u l=0.45u
xms1_6a n2_6 bb1 n1_12 vss sg13_hv_nmos w=1u l=0.45u
xms1_6b n2_6 b1 n1_13 vss sg13_hv_nmos w=1u l=0.45u
xms1_7a n2_7 bb1 n1_14 vss sg13_hv_nmos w=1u l=0.45u
xms1_7b n2_7 b1 n1_15 vss sg13_hv_nmos w=1u l=0.45u
xms1_8a n2_8 bb1 n1_16 vss sg13_hv_nmos w=1u l=0.45u
xms1_8b n2_8 b1 n1_17 vss sg13_hv_nmos w=1u l=0.45u
xms1_9a n2_9 bb1 n1_18 vss sg13_hv_nmos w=1u l=0.45u
xms1_9b n2_9 b1 n1_19 vss sg13_hv_nmos w=1u l=0.45u
xms1_10a n2_10 bb1 n1_20 vss sg13_hv_nmos w=1u l=0.45u
xms1_10b n2_10 b1 n1_21 vss sg13_hv_nmos w=1u l=0.45u
xms1_11a n2_11 bb1 n1_22 vss sg13_hv_nmos w=1u l=0.45u
xms1_11b n2_11 b1 n1_23 vss sg13_hv_nmos w=1u l=0.45u
xms1_12a n2_12 bb1 n1_24 vss sg13_hv_nmos w=1u l=0.45u
xms1_12b n2_12 b1 n1_25 vss sg13_hv_nmos w=1u l=0.45u
xms1_13a n2_13 bb1 n1_26 vss sg13_hv_nmos w=1u l=0.45u
xms1_13b n2_13 b1 n1_27 vss sg13_hv_nmos w=1u l=0.45u
xms1_14a n2_14 bb1 n1_28 vss sg13_hv_nmos w=1u l=0.45u
xms1_14b n2_14 b1 n1_29 vss sg13_hv_nmos w=1u l=0.45u
xms1_15a n2_15 bb1 n1_30 vss sg13_hv_nmos w=1u l=0.45u
xms1_15b n2_15 b1 n1_31 vss sg13_hv_nmos w=1u l=0.45u
xms2_0a n3_0 bb2 n2_0 vss sg13_hv_nmos w=1u l=0.45u
xms2_0b n3_0 b2 n2_1 vss sg13_hv_nmos w=1u l=0.45u
xms2_1a n3_1 bb2 n2_2 vss sg13_hv_nmos w=1u l=0.45u
xms2_1b n3_1 b2 n2_3 vss sg13_hv_nmos w=1u l=0.45u
xms2_2a n3_2 bb2 n2_4 vss sg13_hv_nmos w=1u l=0.45u
xms2_2b n3_2 b2 n2_5 vss sg13_hv_nmos w=1u l=0.45u
xms2_3a n3_3 bb2 n2_6 vss sg13_hv_nmos w=1u l=0.45u
xms2_3b n3_3 b2 n2_7 vss sg13_hv_nmos w=1u l=0.45u
xms2_4a n3_4 bb2 n2_8 vss sg13_hv_nmos w=1u l=0.45u
xms2_4b n3_4 b2 n2_9 vss sg13_hv_nmos w=1u l=0.45u
xms2_5a n3_5 bb2 n2_10 vss sg13_hv_nmos w=1u l=0.45u
xms2_5b n3_5 b2 n2_11 vss sg13_hv_nmos w=1u l=0.45u
xms2_6a n3_6 bb2 n2_12 vss sg13_hv_nmos w=1u l=0.45u
xms2_6b n3_6 b2 n2_13 vss sg13_hv_nmos w=1u l=0.45u
xms2_7a n3_7 bb2 n2_14 vss sg13_hv_nmos w=1u l=0.45u
xms2_7b n3_7 b2 n2_15 vss sg13_hv_nmos w=1u l=0.45u
xms3_0a n4_0 bb3 n3_0 vss sg13_hv_nmos w=1u l=0.45u
xms3_0b n4_0 b3 n3_1 vss sg13_hv_nmos w=1u l=0.45u
xms3_1a n4_1 bb3 n3_2 vss sg13_hv_nmos w=1u l=0.45u
xms3_1b n4_1 b3 n3_3 vss sg13_hv_nmos w=1u l=0.45u
xms3_2a n4_2 bb3 n3_4 vss sg13_hv_nmos w=1u l=0.45u
xms3_2b n4_2 b3 n3_5 vss sg13_hv_nmos w=1u l=0.45u
xms3_3a n4_3 bb3 n3_6 vss sg13_hv_nmos w=1u l=0.45u
xms3_3b n4_3 b3 n3_7 vss sg13_hv_nmos w=1u l=0.45u
xms4_0a n5_0 bb4 n4_0 vss sg13_hv_nmos w=1u l=0.45u
xms4_0b n5_0 b4 n4_1 vss sg13_hv_nmos w=1u l=0.45u
xms4_1a n5_1 bb4 n4_2 vss sg13_hv_nmos w=1u l=0.45u
xms4_1b n5_1 b4 n4_3 vss sg13_hv_nmos w=1u l=0.45u
xms5_0a vtune bb5 n5_0 vss sg13_hv_nmos w=1u l=0.45u
xms5_0b vtune b5 n5_1 vss sg13_hv_nmos w=1u l=0.45u

* hold vtune low in power-down
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpd vtune enb vss vss sg13_hv_nmos w=0.5u l=1u $ long to keep its leakage off vtune
.ends
