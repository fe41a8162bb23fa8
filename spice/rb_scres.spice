.subckt rb_scres intp intn cms vrefp vrefn vcm clk en vdda vss

* gated clock
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpg1 ckn clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xmpg2 ckn en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmng1 ckn clk ng1 vss sg13_hv_nmos w=1u l=0.45u
xmng2 ng1 en vss vss sg13_hv_nmos w=1u l=0.45u
xmpg3 ck ckn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmng3 ck ckn vss vss sg13_hv_nmos w=0.5u l=0.45u

* reset held a few ns past the rising edge, so the comparator precharge kick lands on vcm
xmpd7 ckd1 ck vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd7 ckd1 ck vss vss sg13_hv_nmos w=0.5u l=6u
xmpd8 ckd ckd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd8 ckd ckd1 vss vss sg13_hv_nmos w=0.5u l=6u

* reset phase, nor of delayed ck and delayed window
xmpr1 pr1 ckd vdda vdda sg13_hv_pmos w=2u l=0.45u
xmpr2 rst wdel pr1 vdda sg13_hv_pmos w=2u l=0.45u
xmnr1 rst ckd vss vss sg13_hv_nmos w=0.5u l=0.45u
xmnr2 rst wdel vss vss sg13_hv_nmos w=0.5u l=0.45u

* window held four slow stages past the falling edge, so the comparator decides with the capacitors still on the node
xmpd9 cknd1 ckn vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd9 cknd1 ckn vss vss sg13_hv_nmos w=0.5u l=6u
xmpd10 cknd2 cknd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd10 cknd2 cknd1 vss vss sg13_hv_nmos w=0.5u l=6u
xmpd11 cknd3 cknd2 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd11 cknd3 cknd2 vss vss sg13_hv_nmos w=0.5u l=6u
xmpd12 cknd cknd3 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd12 cknd cknd3 vss vss sg13_hv_nmos w=0.5u l=6u

* window phase, nor of delayed ckn and delayed reset
xmpw1 pw1 cknd vdda vdda sg13_hv_pmos w=2u l=0.45u
xmpw2 win rdel pw1 vdda sg13_hv_pmos w=2u l=0.45u
xmnw1 win cknd vss vss sg13_hv_nmos w=0.5u l=0.45u
xmnw2 win rdel vss vss sg13_hv_nmos w=0.5u l=0.45u

* non-overlap delays
* long channels give a few ns per stage
xmpd1 wd1 win vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd1 wd1 win vss vss sg13_hv_nmos w=0.5u l=6u
xmpd4 wdel wd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd4 wdel wd1 vss vss sg13_hv_nmos w=0.5u l=6u
xmpd5 rd1 rst vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd5 rd1 rst vss vss sg13_hv_nmos w=0.5u l=6u
xmpd6 rdel rd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd6 rdel rd1 vss vss sg13_hv_nmos w=0.5u l=6u

* switch drivers
xmpb1 rstn rst vdda vdda sg13_hv_pmos w=2u l=0.45u
xmnb1 rstn rst vss vss sg13_hv_nmos w=1u l=0.45u
xmpb2 rstp rstn vdda vdda sg13_hv_pmos w=4u l=0.45u
xmnb2 rstp rstn vss vss sg13_hv_nmos w=2u l=0.45u
xmpb3 winn win vdda vdda sg13_hv_pmos w=2u l=0.45u
xmnb3 winn win vss vss sg13_hv_nmos w=1u l=0.45u
xmpb4 winp winn vdda vdda sg13_hv_pmos w=4u l=0.45u
xmnb4 winp winn vss vss sg13_hv_nmos w=2u l=0.45u

* sampling capacitors, a grounded pair of 6.31 pf per side
* sized 2.5% above 1/(2 f c) of 12.3 us to cover the divider leak in the window
xca ca vss cap_cmim w=64.8u l=64.8u
xcb cb vss cap_cmim w=64.8u l=64.8u

* precharge to the references
xmsa1 ca rstp vrefp vss sg13_hv_nmos w=4u l=0.45u
xmsa2 ca rstn vrefp vdda sg13_hv_pmos w=8u l=0.45u
xmsb1 cb rstp vrefn vss sg13_hv_nmos w=4u l=0.45u
xmsb2 cb rstn vrefn vdda sg13_hv_pmos w=8u l=0.45u

* window onto the integration node
xmwa1 ca winp intp vss sg13_hv_nmos w=4u l=0.45u
xmwa2 ca winn intp vdda sg13_hv_pmos w=8u l=0.45u
xmwb1 cb winp intn vss sg13_hv_nmos w=4u l=0.45u
xmwb2 cb winn intn vdda sg13_hv_pmos w=8u l=0.45u

* reset of the integration node, only while enabled
* in power-down the replica holds the node at vss, and a reset to vcm would pull vcm down with it
xmia1 rin1 rst vdda vdda sg13_hv_pmos w=1u l=0.45u
xmia2 rin1 en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmia3 rin1 rst ria vss sg13_hv_nmos w=1u l=0.45u
xmia4 ria en vss vss sg13_hv_nmos w=1u l=0.45u
xmib1 rstip rin1 vdda vdda sg13_hv_pmos w=4u l=0.45u
xmib2 rstip rin1 vss vss sg13_hv_nmos w=2u l=0.45u
xmib3 rstin rstip vdda vdda sg13_hv_pmos w=4u l=0.45u
xmib4 rstin rstip vss vss sg13_hv_nmos w=2u l=0.45u
* wide so the replica current held during reset leaves under 1 mv
xmrp1 intp rstip vcm vss sg13_hv_nmos w=10u l=0.45u
xmrp2 intp rstin vcm vdda sg13_hv_pmos w=20u l=0.45u
xmrn1 intn rstip vcm vss sg13_hv_nmos w=10u l=0.45u
xmrn2 intn rstin vcm vdda sg13_hv_pmos w=20u l=0.45u

* replica divider, 1.6 mohm per leg
xrdp intp cms vss rppd w=0.5u l=3141u b=0
xrdn cms intn vss rppd w=0.5u l=3141u b=0
.ends
