.subckt rb_timer clk en strobeb ib win winb ev az azb vdda vss

* enable
xenp enb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xenn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* bias from ib
xbn0_1 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five 2 uA units, as in rb_gm
xbn0_2 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five 2 uA units, as in rb_gm
xbn0_3 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five 2 uA units, as in rb_gm
xbn0_4 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five 2 uA units, as in rb_gm
xbn0_5 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five 2 uA units, as in rb_gm
xbnp pb ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA into the pmos diode
xbp0_1 pb pb vdda vdda sg13_hv_pmos w=2u l=8u $ two 1 uA units, long so the followers' currents match
xbp0_2 pb pb vdda vdda sg13_hv_pmos w=2u l=8u $ two 1 uA units, long so the followers' currents match

* cascode bias
xbnc vcb ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xbpc vcb vcb vdda vdda sg13_hv_pmos w=1u l=8u $ narrow, so the ramp source keeps about 0.5 V
xccb vcb vdda cap_cmim w=15u l=15u $ holds vcb against the steering gates

* ramp source bias
* The ramp source has a gate of its own. On pb, the kicks of the follower outputs changed the ramp
* current during the measurement and during the windows differently.
xrbn pr ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xrbp pr pr vdda vdda sg13_hv_pmos w=4u l=4u $ as the ramp source
xcpr pr vdda cap_cmim w=15u l=15u $ filters what the steering couples onto the gate

* ramp source and steering
* The current goes to a_r from R1 to R2 and to a_d otherwise. Start and end of the measurement
* are the same cascode handover, so their gate charges cancel on a_r.
xrs k pr vdda vdda sg13_hv_pmos w=4u l=4u $ 1 uA
xrcr a_r gr k vdda sg13_hv_pmos w=1u l=0.5u $ small, so its gate charges little
xrcd a_d gd k vdda sg13_hv_pmos w=1u l=0.5u $ small, so its gate charges little
xrgrp gr sd vdda vdda sg13_hv_pmos w=1u l=0.45u $ drives one cascode gate
xrgrn gr sd vcb vss sg13_hv_nmos w=1u l=0.45u $ drives one cascode gate
xrgdp gd sdb vdda vdda sg13_hv_pmos w=1u l=0.45u $ drives one cascode gate
xrgdn gd sdb vcb vss sg13_hv_nmos w=1u l=0.45u $ drives one cascode gate

* measuring stack
xcar m a_r cap_cmim w=31.6u l=31.6u $ unit cell, 1.5 pF
xctr m a_r cap_cmim w=2.7u l=2.7u $ trim, for the devices on m and the comparator's delay
xcbr m vss cap_cmim w=31.6u l=31.6u $ unit cell, 1.5 pF
xsar a_r sarg vss vss sg13_hv_nmos w=0.5u l=1u $ small and slowly opened, so little charge reaches a_r
xsarc a_r sargb a_r vdda sg13_hv_pmos w=0.9u l=1u $ overlap equal to sar's, so their gate edges cancel on a_r
xsarf a_r vss vss vss sg13_hv_nmos w=2u l=0.45u $ as sadf, so both tops carry the same devices
xsm m smg v0 vss sg13_hv_nmos w=1.2u l=0.9u $ twice s0, as m is twice v0s
xsmc m smcg m vss sg13_hv_nmos w=1.2u l=0.45u $ half of sm's channel, takes back its charge

* v0 sample for the opening threshold
* v0s and m are released together from v0 through scaled switches, so whatever v0 does at
* that moment reaches both.
xc0s v0s vss cap_cmim w=22.4u l=22.4u $ half of m's capacitance, large beside f0's gate
xs0 v0s smg v0 vss sg13_hv_nmos w=0.6u l=0.9u $ half of sm
xs0c v0s smcg v0s vss sg13_hv_nmos w=0.6u l=0.45u $ as smc

* dummy stack
xcad m_d a_d cap_cmim w=31.6u l=31.6u $ as xcar
xctd m_d a_d cap_cmim w=2.7u l=2.7u $ as xctr
xcbd m_d vss cap_cmim w=31.6u l=31.6u $ as xcbr
xsad a_d vss vss vss sg13_hv_nmos w=0.5u l=1u $ as sar
xsadc a_d vdda a_d vdda sg13_hv_pmos w=0.9u l=1u $ as sarc
xsadf a_d sadg vss vss sg13_hv_nmos w=2u l=0.45u $ wide, so a_d is reset within the reset pulse
xsmd m_d sadg vss vss sg13_hv_nmos w=1.2u l=0.9u $ as sm, so m and m_d carry the same devices
xsmdc m_d g m_d vss sg13_hv_nmos w=1.2u l=0.45u $ as smc

* v0
xv0p vg0 pb vdda vdda sg13_hv_pmos w=2u l=8u $ 1 uA
xv0d vg0 vg0 vss vss sg13_hv_nmos w=1u l=2.5u $ long, so v0 sits about 0.15 V above vss
xv0f vdda vg0 v0 vss sg13_hv_nmos w=8u l=1u $ wide follower, low vgs
xv0b v0 ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
xv0o1 vg0 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xv0o2 v0 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch

* followers
* All five are alike, so that the level shift of the ramp's follower at each crossing equals that
* of the threshold's follower at the same level.
xf0 vss v0s y0 y0 sg13_hv_pmos w=16u l=4u ng=2 $ large for offset, weak inversion, body at source
xf0s y0 pb vdda vdda sg13_hv_pmos w=2u l=8u $ 1 uA
xf0o y0 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xfm vss m y1 y1 sg13_hv_pmos w=16u l=4u ng=2 $ large for offset, weak inversion, body at source
xfms y1 pb vdda vdda sg13_hv_pmos w=2u l=8u $ 1 uA
xfmo y1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xfxr vss a_r xr xr sg13_hv_pmos w=16u l=4u ng=2 $ large for offset, weak inversion, body at source
xfxrs xr pb vdda vdda sg13_hv_pmos w=2u l=8u $ 1 uA
xfxro xr enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xfxd vss a_d xd xd sg13_hv_pmos w=16u l=4u ng=2 $ large for offset, weak inversion, body at source
xfxds xd pb vdda vdda sg13_hv_pmos w=2u l=8u $ 1 uA
xfxdo xd enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xfmd vss m_d ymd ymd sg13_hv_pmos w=16u l=4u ng=2 $ large for offset, weak inversion, body at source
xfmds ymd pb vdda vdda sg13_hv_pmos w=2u l=8u $ 1 uA
xfmdo ymd enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch

* comparator inputs
xmxrn inp_c st2b xr vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xmxrp inp_c st2 xr vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xmxdn inp_c st2 xd vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xmxdp inp_c st2b xd vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xmy0n inn_c wn y0 vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xmy0p inn_c wi y0 vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xmy1n inn_c wi y1 vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xmy1p inn_c wn y1 vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch

* continuous comparator
* Both crossings rise through the same stages. Diode loads keep the preamplifier outputs at one
* level whatever the input level, and a bleed current in each load lets the off side settle
* within ns, so the approach to the opening starts from the same state as the approach to W.
xc1a s1a inp_c t1 vss sg13_hv_nmos w=1u l=0.5u $ small, so little charge moves on the followers
xc1b s1b inn_c t1 vss sg13_hv_nmos w=1u l=0.5u $ small, so little charge moves on the followers
xc1t t1 ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xc1la s1a s1a vdda vdda sg13_hv_pmos w=1u l=2u $ diode load, gain of about 4
xc1lb s1b s1b vdda vdda sg13_hv_pmos w=1u l=2u $ diode load, gain of about 4
xc2a s2a s1b t2 vss sg13_hv_nmos w=4u l=1u $ weak inversion
xc2b s2b s1a t2 vss sg13_hv_nmos w=4u l=1u $ weak inversion
xc2t t2 ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
xc2la s2a s2a vdda vdda sg13_hv_pmos w=1u l=2u $ diode load, gain of about 4
xc2lb s2b s2b vdda vdda sg13_hv_pmos w=1u l=2u $ diode load, gain of about 4
xcs1ab s1a ib vss vss sg13_hv_nmos w=0.5u l=4u $ 0.25 uA bleed
xcs1bb s1b ib vss vss sg13_hv_nmos w=0.5u l=4u $ 0.25 uA bleed
xcs2ab s2a ib vss vss sg13_hv_nmos w=0.5u l=4u $ 0.25 uA bleed
xcs2bb s2b ib vss vss sg13_hv_nmos w=0.5u l=4u $ 0.25 uA bleed
xc3a d3 s2b t3 vss sg13_hv_nmos w=4u l=1u $ weak inversion
xc3b o3 s2a t3 vss sg13_hv_nmos w=4u l=1u $ weak inversion
xc3t t3 ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
xc3la d3 d3 vdda vdda sg13_hv_pmos w=2u l=2u $ mirror load
xc3lb o3 d3 vdda vdda sg13_hv_pmos w=2u l=2u $ mirror load
xc4p o4 o3 vdda vdda sg13_hv_pmos w=2u l=1u $ twice the mirror's density, so it switches at balance
xc4n o4 ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
xc5p cmp o4 vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xc5n cmp o4 vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* comparator power down
* The followers pull the first pair's gates low and every later node goes to vdda, so that no
* pair conducts. With only the tails pulled low, the second pair conducted from the high diode nodes.
xc1o t1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xcs1ao s1a en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xcs1bo s1b en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xct2o t2 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xcs2ao s2a en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xcs2bo s2b en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xct3o t3 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xcd3o d3 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xco3o o3 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xco4o o4 en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch

* wiring of the decision path
* Without it the fast edges of these nodes stopped ngspice with "timestep too small".
xcwo4 o4 vss cparasitic c=5f $ estimated wiring
xcwcmp cmp vss cparasitic c=5f $ estimated wiring
xcwcmpb cmpb vss cparasitic c=5f $ estimated wiring
xcwcmpi cmpi vss cparasitic c=5f $ estimated wiring

* clock buffers
xkbp ckb clk vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xkbn ckb clk vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xkip cki ckb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xkin cki ckb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xqkbp cmpb cmp vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xqkbn cmpb cmp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xqkip cmpi cmpb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xqkin cmpi cmpb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* search phases
* g rises at R1 and st2 at R2, and s is high from R1 to R2.
xfgt1n vdda ckb fg_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfgt1p vdda cki fg_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfgmpa fg_mb fg_ma vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfgmpb fg_mb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfgmna fg_mb fg_ma fgm_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfgmnb fgm_s en vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfgmfp fg_mf fg_mb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfgmfn fg_mf fg_mb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfgt2n fg_mf cki fg_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfgt2p fg_mf ckb fg_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfgt3n fg_mb cki fg_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfgt3p fg_mb ckb fg_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfgspa fgs_s fg_sa vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfgspb g enb fgs_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfgsna g fg_sa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfgsnb g enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfgsfp fg_sf g vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfgsfn fg_sf g vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfgt4n fg_sf ckb fg_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfgt4p fg_sf cki fg_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xnspa ns_s s vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xnspb ns st2 ns_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xnsna ns s vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xnsnb ns st2 vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfst1n ns ckb fs_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfst1p ns cki fs_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfsmpa fs_mb fs_ma vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfsmpb fs_mb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfsmna fs_mb fs_ma fsm_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfsmnb fsm_s en vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfsmfp fs_mf fs_mb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfsmfn fs_mf fs_mb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfst2n fs_mf cki fs_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfst2p fs_mf ckb fs_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfst3n fs_mb cki fs_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfst3p fs_mb ckb fs_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfsspa fss_s fs_sa vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfsspb s enb fss_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfssna s fs_sa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfssnb s enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfssfp fs_sf s vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfssfn fs_sf s vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfst4n fs_sf ckb fs_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfst4p fs_sf cki fs_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xftt1n g ckb ft_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xftt1p g cki ft_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xftmpa ft_mb ft_ma vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xftmpb ft_mb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xftmna ft_mb ft_ma ftm_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xftmnb ftm_s en vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xftmfp ft_mf ft_mb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xftmfn ft_mf ft_mb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xftt2n ft_mf cki ft_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xftt2p ft_mf ckb ft_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xftt3n ft_mb cki ft_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xftt3p ft_mb ckb ft_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xftspa fts_s ft_sa vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xftspb st2 enb fts_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xftsna st2 ft_sa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xftsnb st2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xftsfp ft_sf st2 vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xftsfn ft_sf st2 vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xftt4n ft_sf ckb ft_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xftt4p ft_sf cki ft_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xtbp st2b st2 vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xtbn st2b st2 vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* reset pulse after each R
xfrt1n vdda ckb fr_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfrt1p vdda cki fr_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfrmpa fr_mb fr_ma vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfrmpb fr_mb rpcb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfrmna fr_mb fr_ma frm_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfrmnb frm_s rpcb vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfrmfp fr_mf fr_mb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfrmfn fr_mf fr_mb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfrt2n fr_mf cki fr_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfrt2p fr_mf ckb fr_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfrt3n fr_mb cki fr_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfrt3p fr_mb ckb fr_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfrspa frs_s fr_sa vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfrspb rp rpc frs_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfrsna rp fr_sa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfrsnb rp rpc vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfrsfp fr_sf rp vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfrsfn fr_sf rp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfrt4n fr_sf ckb fr_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfrt4p fr_sf cki fr_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xrd1p rd1 rp vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xrd1n rd1 rp vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xrd2p rd2 rd1 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xrd2n rd2 rd1 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xrd3p rd3 rd2 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xrd3n rd3 rd2 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xrd4p rd4 rd3 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xrd4n rd4 rd3 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xrcpa rc_s enb vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xrcpb rpcb rd4 rc_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xrcna rpcb enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xrcnb rpcb rd4 vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xrcbp rpc rpcb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xrcbn rpc rpcb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xrnp rpn rp vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xrnn rpn rp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xclpa cl_s enb vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xclpb clrb rp cl_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xclna clrb enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xclnb clrb rp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xclbp clr clrb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xclbn clr clrb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* measurement start
* a_r is released first, m and v0s two slow stages later, and the current steered four stages
* after R1. The end at R2 takes the same four stages.
xsap sarg g vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsan sarg g vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsabp sargb sarg vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xsabn sargb sarg vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xsm1p smd1 sarg vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsm1n smd1 sarg vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsm2p smg smd1 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsm2n smg smd1 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsm3p smcg smg vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xsm3n smcg smg vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xsd1p sdl1 s vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsd1n sdl1 s vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsd2p sdl2 sdl1 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsd2n sdl2 sdl1 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsd3p sdl3 sdl2 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsd3n sdl3 sdl2 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsd4p sd sdl3 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xsd4n sd sdl3 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xsdip sdb sd vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xsdin sdb sd vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* dummy stack reset
xdapa sadg st2 vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xdapb sadg rpn vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xdana sadg st2 da_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xdanb da_s rpn vss vss sg13_hv_nmos w=1u l=0.45u $ two in series

* opening and W
* Both come on a rising edge of cmp, W only once cmp has fallen after the opening.
xfat1n g cmpb fa_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfat1p g cmpi fa_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfampa fa_mb fa_ma vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfampb fa_mb clrb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfamna fa_mb fa_ma fam_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfamnb fam_s clrb vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfamfp fa_mf fa_mb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfamfn fa_mf fa_mb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfat2n fa_mf cmpi fa_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfat2p fa_mf cmpb fa_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfat3n fa_mb cmpi fa_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfat3p fa_mb cmpb fa_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfaspa fas_s fa_sa vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfaspb qa clr fas_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfasna qa fa_sa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfasnb qa clr vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfasfp fa_sf qa vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfasfn fa_sf qa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfat4n fa_sf cmpb fa_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfat4p fa_sf cmpi fa_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xqabp qab qa vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xqabn qab qa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xarspa arsn qa vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xarspb arsn cmpb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xarsna arsn qa ars_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xarsnb ars_s cmpb vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xar1pa ar1_s armed vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xar1pb armn ars ar1_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xar1na armn armed vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xar1nb armn ars vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xarip ars arsn vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xarin ars arsn vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xar2pa ar2_s armn vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xar2pb armed clr ar2_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xar2na armed armn vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xar2nb armed clr vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfbt1n armed cmpb fb_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfbt1p armed cmpi fb_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfbmpa fb_mb fb_ma vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfbmpb fb_mb clrb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfbmna fb_mb fb_ma fbm_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfbmnb fbm_s clrb vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xfbmfp fb_mf fb_mb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfbmfn fb_mf fb_mb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfbt2n fb_mf cmpi fb_ma vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfbt2p fb_mf cmpb fb_ma vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfbt3n fb_mb cmpi fb_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfbt3p fb_mb cmpb fb_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xfbspa fbs_s fb_sa vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfbspb qb clr fbs_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xfbsna qb fb_sa vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfbsnb qb clr vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfbsfp fb_sf qb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xfbsfn fb_sf qb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xfbt4n fb_sf cmpb fb_sa vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size switch
xfbt4p fb_sf cmpi fb_sa vdda sg13_hv_pmos w=1u l=0.45u $ minimum size switch
xqbnp qbn qb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xqbnn qbn qb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* window, from R2 on
* the measurement period opens too, and closes if the ramp crosses the threshold that is still
* being taken; the replica stays off the node then, so that its held loads cannot run the node
* to a rail while vtune still settles from the enable. st2 acts two slow stages after R2, once
* the reset pulse has cleared that period's opening.
xwd1p st2d1 st2 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xwd1n st2d1 st2 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xwd2p st2d st2d1 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xwd2n st2d st2d1 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xwpa wn qa vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xwpb wn qbn vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xwpc wn st2d vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xwna wn qa w_s vss sg13_hv_nmos w=1.5u l=0.45u $ three in series
xwnb w_s qbn w_t vss sg13_hv_nmos w=1.5u l=0.45u $ three in series
xwnc w_t st2d vss vss sg13_hv_nmos w=1.5u l=0.45u $ three in series
xwip wi wn vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xwin wi wn vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xwop win wn vdda vdda sg13_hv_pmos w=4u l=0.45u $ drives the switch gates
xwon win wn vss vss sg13_hv_nmos w=2u l=0.45u $ drives the switch gates
xwbp winb win vdda vdda sg13_hv_pmos w=4u l=0.45u $ drives the switch gates
xwbn winb win vss vss sg13_hv_nmos w=2u l=0.45u $ drives the switch gates

* evaluation
xed1p qbd1 qb vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xed1n qbd1 qb vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xed2p qbd qbd1 vdda vdda sg13_hv_pmos w=0.5u l=3u $ long, a few ns a stage
xed2n qbd qbd1 vss vss sg13_hv_nmos w=0.5u l=6u $ long, a few ns a stage
xdsp dset strobeb vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xdsn dset strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
* the latch sets in power-down and clears at each R, so az precharges the node from en to R1
xdl1pa dl1_s done vdda vdda sg13_hv_pmos w=3u l=0.45u $ three in series
xdl1pb dl1_t dset dl1_s vdda sg13_hv_pmos w=3u l=0.45u $ three in series
xdl1pc donen enb dl1_t vdda sg13_hv_pmos w=3u l=0.45u $ three in series
xdl1na donen done vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xdl1nb donen dset vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xdl1nc donen enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xdl2pa dl2_s donen vdda vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xdl2pb done rp dl2_s vdda sg13_hv_pmos w=2u l=0.45u $ two in series
xdl2na done donen vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xdl2nb done rp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
* in the measurement period the opening itself starts the evaluation, so that period always has
* the strobe that loads the middle code
xtsp st2db st2d vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xtsn st2db st2d vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xyap yan qa vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xyaq yan st2db vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xyan yan qa ya_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xyao ya_s st2db vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xqip qbdn qbd vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xqin qbdn qbd vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic
xtrp trig qbdn vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xtrq trig yan vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xtrn trig qbdn tr_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xtro tr_s yan vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xepa evn trig vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xepb evn donen vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xepc evn rpn vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xena evn trig e_s1 vss sg13_hv_nmos w=1.5u l=0.45u $ three in series
xenb e_s1 donen e_s2 vss sg13_hv_nmos w=1.5u l=0.45u $ three in series
xenc e_s2 rpn vss vss sg13_hv_nmos w=1.5u l=0.45u $ three in series
xeop ev evn vdda vdda sg13_hv_pmos w=2u l=0.45u $ drives rb_cmp's clock inverter
xeon ev evn vss vss sg13_hv_nmos w=1u l=0.45u $ drives rb_cmp's clock inverter

* auto-zero, gated by en
xzip azn done vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xzip2 azn en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xzin azn done az_s vss sg13_hv_nmos w=1u l=0.45u $ two in series
xzin2 az_s en vss vss sg13_hv_nmos w=1u l=0.45u $ two in series
xzop az azn vdda vdda sg13_hv_pmos w=4u l=0.45u $ drives the switch gates
xzon az azn vss vss sg13_hv_nmos w=2u l=0.45u $ drives the switch gates
xzbp azb az vdda vdda sg13_hv_pmos w=4u l=0.45u $ drives the switch gates
xzbn azb az vss vss sg13_hv_nmos w=2u l=0.45u $ drives the switch gates

* power down
xoffpb pb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffpr pr en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffib ib enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xoffcb vcb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffk k en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
* the drivers pull the cascode gates only to vcb, one threshold short of vdda
xoffgr gr en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffgd gd en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
.ends
