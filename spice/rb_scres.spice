.subckt rb_scres intp intn vrefp vrefn clk en win winb az azb vdda vss

* gated clock
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpg1 ckn clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xmpg2 ckn en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmng1 ckn clk ng1 vss sg13_hv_nmos w=1u l=0.45u
xmng2 ng1 en vss vss sg13_hv_nmos w=1u l=0.45u
xmpg3 ck ckn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmng3 ck ckn vss vss sg13_hv_nmos w=0.5u l=0.45u

* reset held a few ns past the rising edge
xmpd7 ckd1 ck vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd7 ckd1 ck vss vss sg13_hv_nmos w=0.5u l=6u
xmpd8 ckd ckd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd8 ckd ckd1 vss vss sg13_hv_nmos w=0.5u l=6u

* reset phase, nor of delayed ck and delayed window
xmpr1 pr1 ckd vdda vdda sg13_hv_pmos w=2u l=0.45u
xmpr2 rst wdel pr1 vdda sg13_hv_pmos w=2u l=0.45u
xmnr1 rst ckd vss vss sg13_hv_nmos w=0.5u l=0.45u
xmnr2 rst wdel vss vss sg13_hv_nmos w=0.5u l=0.45u

* window held eight slow stages past the falling edge, so the comparator resolves with the
* replica still on the node, before its precharge starts with the reset phase
xmph1 cknd1 ckn vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh1 cknd1 ckn vss vss sg13_hv_nmos w=0.5u l=6u
xmph2 cknd2 cknd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh2 cknd2 cknd1 vss vss sg13_hv_nmos w=0.5u l=6u
xmph3 cknd3 cknd2 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh3 cknd3 cknd2 vss vss sg13_hv_nmos w=0.5u l=6u
xmph4 cknd4 cknd3 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh4 cknd4 cknd3 vss vss sg13_hv_nmos w=0.5u l=6u
xmph5 cknd5 cknd4 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh5 cknd5 cknd4 vss vss sg13_hv_nmos w=0.5u l=6u
xmph6 cknd6 cknd5 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh6 cknd6 cknd5 vss vss sg13_hv_nmos w=0.5u l=6u
xmph7 cknd7 cknd6 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh7 cknd7 cknd6 vss vss sg13_hv_nmos w=0.5u l=6u
xmph8 cknd cknd7 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnh8 cknd cknd7 vss vss sg13_hv_nmos w=0.5u l=6u

* window phase, nor of delayed ckn and delayed reset
xmpw1 pw1 cknd vdda vdda sg13_hv_pmos w=2u l=0.45u
xmpw2 wraw rdel pw1 vdda sg13_hv_pmos w=2u l=0.45u
xmnw1 wraw cknd vss vss sg13_hv_nmos w=0.5u l=0.45u
xmnw2 wraw rdel vss vss sg13_hv_nmos w=0.5u l=0.45u

* non-overlap delays
* long channels give a few ns per stage
xmpd1 wd1 wraw vdda vdda sg13_hv_pmos w=0.5u l=3u
xmnd1 wd1 wraw vss vss sg13_hv_nmos w=0.5u l=6u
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
xmpb3 winb wraw vdda vdda sg13_hv_pmos w=2u l=0.45u
xmnb3 winb wraw vss vss sg13_hv_nmos w=1u l=0.45u
xmpb4 win winb vdda vdda sg13_hv_pmos w=4u l=0.45u
xmnb4 win winb vss vss sg13_hv_nmos w=2u l=0.45u

* sampling capacitors, a grounded pair on the integration node
xca intp vss cap_cmim w=59.8u l=59.8u
xcb intn vss cap_cmim w=59.8u l=59.8u

* precharge to the references
xmsa1 intp rstp vrefp vss sg13_hv_nmos w=4u l=0.45u
xmsa2 intp rstn vrefp vdda sg13_hv_pmos w=8u l=0.45u
xmsb1 intn rstp vrefn vss sg13_hv_nmos w=4u l=0.45u
xmsb2 intn rstn vrefn vdda sg13_hv_pmos w=8u l=0.45u

* reset phase, only while enabled
* in power-down the replica outputs sit at vss, and its load sampling switch must stay open
xmia1 rin1 rst vdda vdda sg13_hv_pmos w=1u l=0.45u
xmia2 rin1 en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmia3 rin1 rst ria vss sg13_hv_nmos w=1u l=0.45u
xmia4 ria en vss vss sg13_hv_nmos w=1u l=0.45u
xmib1 az rin1 vdda vdda sg13_hv_pmos w=4u l=0.45u
xmib2 az rin1 vss vss sg13_hv_nmos w=2u l=0.45u
xmib3 azb az vdda vdda sg13_hv_pmos w=4u l=0.45u
xmib4 azb az vss vss sg13_hv_nmos w=2u l=0.45u

.ends
