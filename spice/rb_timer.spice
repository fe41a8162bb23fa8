.subckt rb_timer clk en strobeb ib win winb ev az azb vdda vss

* enable
xenp enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xenn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u

* bias from ib
xbn0_1 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five units, 2 uA per unit
xbn0_2 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn0_3 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn0_4 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn0_5 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbnp pb ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA into the pmos diode
xbp0_1 pb pb vdda vdda sg13_hv_pmos w=4u l=4u $ two 1 uA units
xbp0_2 pb pb vdda vdda sg13_hv_pmos w=4u l=4u

* cascode gate level for the ramp source
xbnc vcb ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xbpc vcb vcb vdda vdda sg13_hv_pmos w=1u l=8u $ narrow, so the source keeps about 0.5 V
xccb vcb vdda cap_cmim w=15u l=15u $ holds vcb against the steering gates

* ramp source on a bias of its own, away from the kicks of the other mirrors
xrbn pr ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xrbp pr pr vdda vdda sg13_hv_pmos w=4u l=4u
xcpr pr vdda cap_cmim w=15u l=15u $ filters what the steering couples onto the gate

* ramp source, steered to the measuring stack or to the dummy stack
xrs k pr vdda vdda sg13_hv_pmos w=4u l=4u $ 1 uA
xrcr a_r gr k vdda sg13_hv_pmos w=1u l=0.5u $ small, so its gate charges little
xrcd a_d gd k vdda sg13_hv_pmos w=1u l=0.5u $ small, so its gate charges little
xrgrp gr sd vdda vdda sg13_hv_pmos w=1u l=0.45u
xrgrn gr sd vcb vss sg13_hv_nmos w=1u l=0.45u
xrgdp gd sdb vdda vdda sg13_hv_pmos w=1u l=0.45u
xrgdn gd sdb vcb vss sg13_hv_nmos w=1u l=0.45u

* measuring stack: a_r ramps over one period, m keeps v0 + V_T/2
xcar m a_r cap_cmim w=31.6u l=31.6u
xctr m a_r cap_cmim w=2u l=2u $ makes up for what the devices on m add to cbr
xcbr m vss cap_cmim w=31.6u l=31.6u
xsar a_r sarg vss vss sg13_hv_nmos w=0.5u l=1u $ small and slowly opened, so little charge reaches a_r
xsarc a_r sargb a_r vdda sg13_hv_pmos w=0.9u l=1u $ overlap equal to sar's, so their gate edges cancel on a_r
xsarf a_r vss vss vss sg13_hv_nmos w=2u l=0.45u $ as sadf, so both tops carry the same devices
xsm m smg v0 vss sg13_hv_nmos w=1.2u l=0.9u $ four times s0, as m is four times v0s
xsmc m smcg m vss sg13_hv_nmos w=1.2u l=0.45u $ half of sm, takes back its channel charge

* v0 kept where m was released, for the opening threshold
xc0s v0s vss cap_cmim w=15.8u l=15.8u $ a quarter of m's capacitance
xs0 v0s smg v0 vss sg13_hv_nmos w=0.3u l=0.9u $ released with sm, so v0s and m take the same v0
xs0c v0s smcg v0s vss sg13_hv_nmos w=0.3u l=0.45u $ as smc

* dummy stack, the ramp of every window
xcad m_d a_d cap_cmim w=31.6u l=31.6u
xctd m_d a_d cap_cmim w=2u l=2u $ as xctr
xcbd m_d vss cap_cmim w=31.6u l=31.6u
xsad a_d vss vss vss sg13_hv_nmos w=0.5u l=1u $ as sar
xsadc a_d vdda a_d vdda sg13_hv_pmos w=0.9u l=1u $ as sarc
xsadf a_d sadg vss vss sg13_hv_nmos w=2u l=0.45u $ wide, so a_d is reset within the reset pulse
xsmd m_d sadg vss vss sg13_hv_nmos w=1.2u l=0.9u $ as sm, so m and m_d carry the same devices
xsmdc m_d g m_d vss sg13_hv_nmos w=1.2u l=0.45u $ as smc

* v0 from a follower, the level that m and v0s start from
xv0p vg0 pb vdda vdda sg13_hv_pmos w=4u l=4u $ 1 uA
xv0d vg0 vg0 vss vss sg13_hv_nmos w=1u l=4u $ long, so v0 sits about 0.2 V above vss
xv0f vdda vg0 v0 vss sg13_hv_nmos w=8u l=1u
xv0b v0 ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
xv0o1 vg0 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xv0o2 v0 enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* followers, all alike so that their level shifts cancel between the two crossings
xf0 vss v0s y0 y0 sg13_hv_pmos w=8u l=8u $ large for offset, body at source
xf0s y0 pb vdda vdda sg13_hv_pmos w=4u l=4u $ 1 uA
xf0o y0 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xfm vss m y1 y1 sg13_hv_pmos w=8u l=8u
xfms y1 pb vdda vdda sg13_hv_pmos w=4u l=4u
xfmo y1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xfxr vss a_r xr xr sg13_hv_pmos w=8u l=8u
xfxrs xr pb vdda vdda sg13_hv_pmos w=4u l=4u
xfxro xr enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xfxd vss a_d xd xd sg13_hv_pmos w=8u l=8u
xfxds xd pb vdda vdda sg13_hv_pmos w=4u l=4u
xfxdo xd enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xfmd vss m_d ymd ymd sg13_hv_pmos w=8u l=8u
xfmds ymd pb vdda vdda sg13_hv_pmos w=4u l=4u
xfmdo ymd enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* comparator inputs: the running ramp, and m from the opening to W, v0s otherwise
xmxrn inp_c st2b xr vss sg13_hv_nmos w=0.5u l=0.45u
xmxrp inp_c st2 xr vdda sg13_hv_pmos w=1u l=0.45u
xmxdn inp_c st2 xd vss sg13_hv_nmos w=0.5u l=0.45u
xmxdp inp_c st2b xd vdda sg13_hv_pmos w=1u l=0.45u
xmy0n inn_c wn y0 vss sg13_hv_nmos w=0.5u l=0.45u
xmy0p inn_c wi y0 vdda sg13_hv_pmos w=1u l=0.45u
xmy1n inn_c wi y1 vss sg13_hv_nmos w=0.5u l=0.45u
xmy1p inn_c wn y1 vdda sg13_hv_pmos w=1u l=0.45u

* continuous comparator: two preamplifiers with diode loads, whose output levels do not move
* with the input level, then a mirror stage and a gain stage
xc1a s1a inp_c t1 vss sg13_hv_nmos w=1u l=0.5u $ small, so little charge moves on the followers as it switches
xc1b s1b inn_c t1 vss sg13_hv_nmos w=1u l=0.5u
xc1t t1 ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xc1la s1a s1a vdda vdda sg13_hv_pmos w=1u l=2u
xc1lb s1b s1b vdda vdda sg13_hv_pmos w=1u l=2u
xc2a s2a s1b t2 vss sg13_hv_nmos w=4u l=1u
xc2b s2b s1a t2 vss sg13_hv_nmos w=4u l=1u
xc2t t2 ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xc2la s2a s2a vdda vdda sg13_hv_pmos w=1u l=2u
xc2lb s2b s2b vdda vdda sg13_hv_pmos w=1u l=2u
xc3a d3 s2b t3 vss sg13_hv_nmos w=4u l=1u
xc3b o3 s2a t3 vss sg13_hv_nmos w=4u l=1u
xc3t t3 ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
xc3la d3 d3 vdda vdda sg13_hv_pmos w=2u l=2u
xc3lb o3 d3 vdda vdda sg13_hv_pmos w=2u l=2u
xc4p o4 o3 vdda vdda sg13_hv_pmos w=2u l=1u $ twice the mirror's density, so it switches at balance
xc4n o4 ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
xc5p cmp o4 vdda vdda sg13_hv_pmos w=1u l=0.45u
xc5n cmp o4 vss vss sg13_hv_nmos w=0.5u l=0.45u
* power down: the followers pull the first pair's gates low, and every later node goes to
* vdda, so that no pair conducts
xc1o t1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xcs1ao s1a en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xcs1bo s1b en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xct2o t2 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xcs2ao s2a en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xcs2bo s2b en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xct3o t3 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xcd3o d3 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xco3o o3 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xco4o o4 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u

* wiring on the fast nodes of the decision path
xcwo4 o4 vss cparasitic c=5f
xcwcmp cmp vss cparasitic c=5f
xcwcmpb cmpb vss cparasitic c=5f
xcwcmpi cmpi vss cparasitic c=5f

* clock buffers
xkbp ckb clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xkbn ckb clk vss vss sg13_hv_nmos w=0.5u l=0.45u
xkip cki ckb vdda vdda sg13_hv_pmos w=1u l=0.45u
xkin cki ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xqkbp cmpb cmp vdda vdda sg13_hv_pmos w=1u l=0.45u
xqkbn cmpb cmp vss vss sg13_hv_nmos w=0.5u l=0.45u
xqkip cmpi cmpb vdda vdda sg13_hv_pmos w=1u l=0.45u
xqkin cmpi cmpb vss vss sg13_hv_nmos w=0.5u l=0.45u

* g from R1, s from R1 to R2, st2 from R2
xfgt1n vdda ckb fg_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfgt1p vdda cki fg_ma vdda sg13_hv_pmos w=1u l=0.45u
xfgmpa fg_mb fg_ma vdda vdda sg13_hv_pmos w=1u l=0.45u
xfgmpb fg_mb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xfgmna fg_mb fg_ma fgm_s vss sg13_hv_nmos w=1u l=0.45u
xfgmnb fgm_s en vss vss sg13_hv_nmos w=1u l=0.45u
xfgmfp fg_mf fg_mb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfgmfn fg_mf fg_mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfgt2n fg_mf cki fg_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfgt2p fg_mf ckb fg_ma vdda sg13_hv_pmos w=1u l=0.45u
xfgt3n fg_mb cki fg_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfgt3p fg_mb ckb fg_sa vdda sg13_hv_pmos w=1u l=0.45u
xfgspa fgs_s fg_sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xfgspb g enb fgs_s vdda sg13_hv_pmos w=2u l=0.45u
xfgsna g fg_sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xfgsnb g enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfgsfp fg_sf g vdda vdda sg13_hv_pmos w=1u l=0.45u
xfgsfn fg_sf g vss vss sg13_hv_nmos w=0.5u l=0.45u
xfgt4n fg_sf ckb fg_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfgt4p fg_sf cki fg_sa vdda sg13_hv_pmos w=1u l=0.45u
xnspa ns_s s vdda vdda sg13_hv_pmos w=2u l=0.45u
xnspb ns st2 ns_s vdda sg13_hv_pmos w=2u l=0.45u
xnsna ns s vss vss sg13_hv_nmos w=0.5u l=0.45u
xnsnb ns st2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xfst1n ns ckb fs_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfst1p ns cki fs_ma vdda sg13_hv_pmos w=1u l=0.45u
xfsmpa fs_mb fs_ma vdda vdda sg13_hv_pmos w=1u l=0.45u
xfsmpb fs_mb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xfsmna fs_mb fs_ma fsm_s vss sg13_hv_nmos w=1u l=0.45u
xfsmnb fsm_s en vss vss sg13_hv_nmos w=1u l=0.45u
xfsmfp fs_mf fs_mb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfsmfn fs_mf fs_mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfst2n fs_mf cki fs_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfst2p fs_mf ckb fs_ma vdda sg13_hv_pmos w=1u l=0.45u
xfst3n fs_mb cki fs_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfst3p fs_mb ckb fs_sa vdda sg13_hv_pmos w=1u l=0.45u
xfsspa fss_s fs_sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xfsspb s enb fss_s vdda sg13_hv_pmos w=2u l=0.45u
xfssna s fs_sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xfssnb s enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfssfp fs_sf s vdda vdda sg13_hv_pmos w=1u l=0.45u
xfssfn fs_sf s vss vss sg13_hv_nmos w=0.5u l=0.45u
xfst4n fs_sf ckb fs_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfst4p fs_sf cki fs_sa vdda sg13_hv_pmos w=1u l=0.45u
xftt1n g ckb ft_ma vss sg13_hv_nmos w=0.5u l=0.45u
xftt1p g cki ft_ma vdda sg13_hv_pmos w=1u l=0.45u
xftmpa ft_mb ft_ma vdda vdda sg13_hv_pmos w=1u l=0.45u
xftmpb ft_mb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xftmna ft_mb ft_ma ftm_s vss sg13_hv_nmos w=1u l=0.45u
xftmnb ftm_s en vss vss sg13_hv_nmos w=1u l=0.45u
xftmfp ft_mf ft_mb vdda vdda sg13_hv_pmos w=1u l=0.45u
xftmfn ft_mf ft_mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xftt2n ft_mf cki ft_ma vss sg13_hv_nmos w=0.5u l=0.45u
xftt2p ft_mf ckb ft_ma vdda sg13_hv_pmos w=1u l=0.45u
xftt3n ft_mb cki ft_sa vss sg13_hv_nmos w=0.5u l=0.45u
xftt3p ft_mb ckb ft_sa vdda sg13_hv_pmos w=1u l=0.45u
xftspa fts_s ft_sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xftspb st2 enb fts_s vdda sg13_hv_pmos w=2u l=0.45u
xftsna st2 ft_sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xftsnb st2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xftsfp ft_sf st2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xftsfn ft_sf st2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xftt4n ft_sf ckb ft_sa vss sg13_hv_nmos w=0.5u l=0.45u
xftt4p ft_sf cki ft_sa vdda sg13_hv_pmos w=1u l=0.45u
xtbp st2b st2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xtbn st2b st2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* reset pulse after each R, cleared by its own delayed copy
xfrt1n vdda ckb fr_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfrt1p vdda cki fr_ma vdda sg13_hv_pmos w=1u l=0.45u
xfrmpa fr_mb fr_ma vdda vdda sg13_hv_pmos w=1u l=0.45u
xfrmpb fr_mb rpcb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfrmna fr_mb fr_ma frm_s vss sg13_hv_nmos w=1u l=0.45u
xfrmnb frm_s rpcb vss vss sg13_hv_nmos w=1u l=0.45u
xfrmfp fr_mf fr_mb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfrmfn fr_mf fr_mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfrt2n fr_mf cki fr_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfrt2p fr_mf ckb fr_ma vdda sg13_hv_pmos w=1u l=0.45u
xfrt3n fr_mb cki fr_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfrt3p fr_mb ckb fr_sa vdda sg13_hv_pmos w=1u l=0.45u
xfrspa frs_s fr_sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xfrspb rp rpc frs_s vdda sg13_hv_pmos w=2u l=0.45u
xfrsna rp fr_sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xfrsnb rp rpc vss vss sg13_hv_nmos w=0.5u l=0.45u
xfrsfp fr_sf rp vdda vdda sg13_hv_pmos w=1u l=0.45u
xfrsfn fr_sf rp vss vss sg13_hv_nmos w=0.5u l=0.45u
xfrt4n fr_sf ckb fr_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfrt4p fr_sf cki fr_sa vdda sg13_hv_pmos w=1u l=0.45u
xrd1p rd1 rp vdda vdda sg13_hv_pmos w=0.5u l=3u
xrd1n rd1 rp vss vss sg13_hv_nmos w=0.5u l=6u
xrd2p rd2 rd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xrd2n rd2 rd1 vss vss sg13_hv_nmos w=0.5u l=6u
xrd3p rd3 rd2 vdda vdda sg13_hv_pmos w=0.5u l=3u
xrd3n rd3 rd2 vss vss sg13_hv_nmos w=0.5u l=6u
xrd4p rd4 rd3 vdda vdda sg13_hv_pmos w=0.5u l=3u
xrd4n rd4 rd3 vss vss sg13_hv_nmos w=0.5u l=6u
xrd5p rd5 rd4 vdda vdda sg13_hv_pmos w=0.5u l=3u
xrd5n rd5 rd4 vss vss sg13_hv_nmos w=0.5u l=6u
xrd6p rd6 rd5 vdda vdda sg13_hv_pmos w=0.5u l=3u
xrd6n rd6 rd5 vss vss sg13_hv_nmos w=0.5u l=6u
xrcpa rc_s enb vdda vdda sg13_hv_pmos w=2u l=0.45u
xrcpb rpcb rd6 rc_s vdda sg13_hv_pmos w=2u l=0.45u
xrcna rpcb enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xrcnb rpcb rd6 vss vss sg13_hv_nmos w=0.5u l=0.45u
xrcbp rpc rpcb vdda vdda sg13_hv_pmos w=1u l=0.45u
xrcbn rpc rpcb vss vss sg13_hv_nmos w=0.5u l=0.45u
xrnp rpn rp vdda vdda sg13_hv_pmos w=1u l=0.45u
xrnn rpn rp vss vss sg13_hv_nmos w=0.5u l=0.45u
xclpa cl_s enb vdda vdda sg13_hv_pmos w=2u l=0.45u
xclpb clrb rp cl_s vdda sg13_hv_pmos w=2u l=0.45u
xclna clrb enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xclnb clrb rp vss vss sg13_hv_nmos w=0.5u l=0.45u
xclbp clr clrb vdda vdda sg13_hv_pmos w=1u l=0.45u
xclbn clr clrb vss vss sg13_hv_nmos w=0.5u l=0.45u

* measuring stack released at R1: a_r first, m two slow stages later, then the steering
xsap sarg g vdda vdda sg13_hv_pmos w=0.5u l=3u
xsan sarg g vss vss sg13_hv_nmos w=0.5u l=6u
xsabp sargb sarg vdda vdda sg13_hv_pmos w=1u l=0.45u
xsabn sargb sarg vss vss sg13_hv_nmos w=0.5u l=0.45u
xsm1p smd1 sarg vdda vdda sg13_hv_pmos w=0.5u l=3u
xsm1n smd1 sarg vss vss sg13_hv_nmos w=0.5u l=6u
xsm2p smg smd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xsm2n smg smd1 vss vss sg13_hv_nmos w=0.5u l=6u
xsm3p smcg smg vdda vdda sg13_hv_pmos w=1u l=0.45u
xsm3n smcg smg vss vss sg13_hv_nmos w=0.5u l=0.45u
xsd1p sdl1 s vdda vdda sg13_hv_pmos w=0.5u l=3u
xsd1n sdl1 s vss vss sg13_hv_nmos w=0.5u l=6u
xsd2p sdl2 sdl1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xsd2n sdl2 sdl1 vss vss sg13_hv_nmos w=0.5u l=6u
xsd3p sdl3 sdl2 vdda vdda sg13_hv_pmos w=0.5u l=3u
xsd3n sdl3 sdl2 vss vss sg13_hv_nmos w=0.5u l=6u
xsd4p sd sdl3 vdda vdda sg13_hv_pmos w=0.5u l=3u
xsd4n sd sdl3 vss vss sg13_hv_nmos w=0.5u l=6u
xsdip sdb sd vdda vdda sg13_hv_pmos w=1u l=0.45u
xsdin sdb sd vss vss sg13_hv_nmos w=0.5u l=0.45u

* dummy stack held until R2, and reset after every R from then on
xdapa sadg st2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xdapb sadg rpn vdda vdda sg13_hv_pmos w=1u l=0.45u
xdana sadg st2 da_s vss sg13_hv_nmos w=1u l=0.45u
xdanb da_s rpn vss vss sg13_hv_nmos w=1u l=0.45u

* opening and closing, each on a rising edge of cmp
xfat1n g cmpb fa_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfat1p g cmpi fa_ma vdda sg13_hv_pmos w=1u l=0.45u
xfampa fa_mb fa_ma vdda vdda sg13_hv_pmos w=1u l=0.45u
xfampb fa_mb clrb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfamna fa_mb fa_ma fam_s vss sg13_hv_nmos w=1u l=0.45u
xfamnb fam_s clrb vss vss sg13_hv_nmos w=1u l=0.45u
xfamfp fa_mf fa_mb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfamfn fa_mf fa_mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfat2n fa_mf cmpi fa_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfat2p fa_mf cmpb fa_ma vdda sg13_hv_pmos w=1u l=0.45u
xfat3n fa_mb cmpi fa_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfat3p fa_mb cmpb fa_sa vdda sg13_hv_pmos w=1u l=0.45u
xfaspa fas_s fa_sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xfaspb qa clr fas_s vdda sg13_hv_pmos w=2u l=0.45u
xfasna qa fa_sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xfasnb qa clr vss vss sg13_hv_nmos w=0.5u l=0.45u
xfasfp fa_sf qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xfasfn fa_sf qa vss vss sg13_hv_nmos w=0.5u l=0.45u
xfat4n fa_sf cmpb fa_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfat4p fa_sf cmpi fa_sa vdda sg13_hv_pmos w=1u l=0.45u
xqabp qab qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xqabn qab qa vss vss sg13_hv_nmos w=0.5u l=0.45u
xarspa arsn qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xarspb arsn cmpb vdda vdda sg13_hv_pmos w=1u l=0.45u
xarsna arsn qa ars_s vss sg13_hv_nmos w=1u l=0.45u
xarsnb ars_s cmpb vss vss sg13_hv_nmos w=1u l=0.45u
xar1pa ar1_s armed vdda vdda sg13_hv_pmos w=2u l=0.45u
xar1pb armn ars ar1_s vdda sg13_hv_pmos w=2u l=0.45u
xar1na armn armed vss vss sg13_hv_nmos w=0.5u l=0.45u
xar1nb armn ars vss vss sg13_hv_nmos w=0.5u l=0.45u
xarip ars arsn vdda vdda sg13_hv_pmos w=1u l=0.45u
xarin ars arsn vss vss sg13_hv_nmos w=0.5u l=0.45u
xar2pa ar2_s armn vdda vdda sg13_hv_pmos w=2u l=0.45u
xar2pb armed clr ar2_s vdda sg13_hv_pmos w=2u l=0.45u
xar2na armed armn vss vss sg13_hv_nmos w=0.5u l=0.45u
xar2nb armed clr vss vss sg13_hv_nmos w=0.5u l=0.45u
xfbt1n armed cmpb fb_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfbt1p armed cmpi fb_ma vdda sg13_hv_pmos w=1u l=0.45u
xfbmpa fb_mb fb_ma vdda vdda sg13_hv_pmos w=1u l=0.45u
xfbmpb fb_mb clrb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfbmna fb_mb fb_ma fbm_s vss sg13_hv_nmos w=1u l=0.45u
xfbmnb fbm_s clrb vss vss sg13_hv_nmos w=1u l=0.45u
xfbmfp fb_mf fb_mb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfbmfn fb_mf fb_mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfbt2n fb_mf cmpi fb_ma vss sg13_hv_nmos w=0.5u l=0.45u
xfbt2p fb_mf cmpb fb_ma vdda sg13_hv_pmos w=1u l=0.45u
xfbt3n fb_mb cmpi fb_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfbt3p fb_mb cmpb fb_sa vdda sg13_hv_pmos w=1u l=0.45u
xfbspa fbs_s fb_sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xfbspb qb clr fbs_s vdda sg13_hv_pmos w=2u l=0.45u
xfbsna qb fb_sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xfbsnb qb clr vss vss sg13_hv_nmos w=0.5u l=0.45u
xfbsfp fb_sf qb vdda vdda sg13_hv_pmos w=1u l=0.45u
xfbsfn fb_sf qb vss vss sg13_hv_nmos w=0.5u l=0.45u
xfbt4n fb_sf cmpb fb_sa vss sg13_hv_nmos w=0.5u l=0.45u
xfbt4p fb_sf cmpi fb_sa vdda sg13_hv_pmos w=1u l=0.45u
xqbnp qbn qb vdda vdda sg13_hv_pmos w=1u l=0.45u
xqbnn qbn qb vss vss sg13_hv_nmos w=0.5u l=0.45u

* window, from R2 on
* the measurement period also opens, and closes if the ramp crosses the threshold that is still
* being taken, for the strobe that loads the middle code; the replica stays off the node then, so
* its held loads cannot run the node to a rail while vtune still settles from the enable
xwpa wn qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xwpb wn qbn vdda vdda sg13_hv_pmos w=1u l=0.45u
* st2 acts two slow stages after R2, once the reset pulse has cleared the opening of that period
xwd1p st2d1 st2 vdda vdda sg13_hv_pmos w=0.5u l=3u
xwd1n st2d1 st2 vss vss sg13_hv_nmos w=0.5u l=6u
xwd2p st2d st2d1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xwd2n st2d st2d1 vss vss sg13_hv_nmos w=0.5u l=6u
xwpc wn st2d vdda vdda sg13_hv_pmos w=1u l=0.45u
xwna wn qa w_s vss sg13_hv_nmos w=1.5u l=0.45u
xwnb w_s qbn w_t vss sg13_hv_nmos w=1.5u l=0.45u
xwnc w_t st2d vss vss sg13_hv_nmos w=1.5u l=0.45u
xwip wi wn vdda vdda sg13_hv_pmos w=1u l=0.45u
xwin wi wn vss vss sg13_hv_nmos w=0.5u l=0.45u
xwop win wn vdda vdda sg13_hv_pmos w=4u l=0.45u
xwon win wn vss vss sg13_hv_nmos w=2u l=0.45u
xwbp winb win vdda vdda sg13_hv_pmos w=4u l=0.45u
xwbn winb win vss vss sg13_hv_nmos w=2u l=0.45u

* evaluation from a few ns after W until az
xed1p qbd1 qb vdda vdda sg13_hv_pmos w=0.5u l=3u
xed1n qbd1 qb vss vss sg13_hv_nmos w=0.5u l=6u
xed2p qbd qbd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xed2n qbd qbd1 vss vss sg13_hv_nmos w=0.5u l=6u
xdsp dset strobeb vdda vdda sg13_hv_pmos w=1u l=0.45u
xdsn dset strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u
xdl1pa dl1_s done vdda vdda sg13_hv_pmos w=3u l=0.45u
xdl1pb dl1_t dset dl1_s vdda sg13_hv_pmos w=3u l=0.45u
xdl1pc donen enb dl1_t vdda sg13_hv_pmos w=3u l=0.45u
xdl1na donen done vss vss sg13_hv_nmos w=0.5u l=0.45u
xdl1nb donen dset vss vss sg13_hv_nmos w=0.5u l=0.45u
xdl1nc donen enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xdl2pa dl2_s donen vdda vdda sg13_hv_pmos w=2u l=0.45u
xdl2pb done rp dl2_s vdda sg13_hv_pmos w=2u l=0.45u
xdl2na done donen vss vss sg13_hv_nmos w=0.5u l=0.45u
xdl2nb done rp vss vss sg13_hv_nmos w=0.5u l=0.45u
* in the measurement period the opening itself triggers the evaluation, so that period always
* has the strobe that loads the middle code, whether or not the ramp crosses the threshold that
* is still being taken
xtsp st2db st2d vdda vdda sg13_hv_pmos w=1u l=0.45u
xtsn st2db st2d vss vss sg13_hv_nmos w=0.5u l=0.45u
xyap yan qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xyaq yan st2db vdda vdda sg13_hv_pmos w=1u l=0.45u
xyan yan qa ya_s vss sg13_hv_nmos w=1u l=0.45u
xyao ya_s st2db vss vss sg13_hv_nmos w=1u l=0.45u
xqip qbdn qbd vdda vdda sg13_hv_pmos w=1u l=0.45u
xqin qbdn qbd vss vss sg13_hv_nmos w=0.5u l=0.45u
xtrp trig qbdn vdda vdda sg13_hv_pmos w=1u l=0.45u
xtrq trig yan vdda vdda sg13_hv_pmos w=1u l=0.45u
xtrn trig qbdn tr_s vss sg13_hv_nmos w=1u l=0.45u
xtro tr_s yan vss vss sg13_hv_nmos w=1u l=0.45u
xepa evn trig vdda vdda sg13_hv_pmos w=1u l=0.45u
xepb evn donen vdda vdda sg13_hv_pmos w=1u l=0.45u
xepc evn rpn vdda vdda sg13_hv_pmos w=1u l=0.45u
xena evn trig e_s1 vss sg13_hv_nmos w=1.5u l=0.45u
xenb e_s1 donen e_s2 vss sg13_hv_nmos w=1.5u l=0.45u
xenc e_s2 rpn vss vss sg13_hv_nmos w=1.5u l=0.45u
xeop ev evn vdda vdda sg13_hv_pmos w=2u l=0.45u
xeon ev evn vss vss sg13_hv_nmos w=1u l=0.45u

* az from the strobe to the next R, and from en to R1, so that the first window starts on a
* precharged node; the latch sets in power-down and en gates its output
xzip azn done vdda vdda sg13_hv_pmos w=1u l=0.45u
xzip2 azn en vdda vdda sg13_hv_pmos w=1u l=0.45u
xzin azn done az_s vss sg13_hv_nmos w=1u l=0.45u
xzin2 az_s en vss vss sg13_hv_nmos w=1u l=0.45u
xzop az azn vdda vdda sg13_hv_pmos w=4u l=0.45u
xzon az azn vss vss sg13_hv_nmos w=2u l=0.45u
xzbp azb az vdda vdda sg13_hv_pmos w=4u l=0.45u
xzbn azb az vss vss sg13_hv_nmos w=2u l=0.45u

* power down
xoffpb pb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoffpr pr en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoffib ib enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xoffcb vcb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoffk k en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
* the drivers pull the cascode gates only to vcb, one threshold short of vdda
xoffgr gr en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoffgd gd en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
.ends
