.subckt rb_cmp inp inn ev out outb strobeb en vdda vss

* enable and evaluation clock, high while ev is high
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpv evb ev vdda vdda sg13_hv_pmos w=1u l=0.45u
xmnv evb ev vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpn1 ckn1 evb vdda vdda sg13_hv_pmos w=3u l=0.45u
xmpn2 ckn enb ckn1 vdda sg13_hv_pmos w=3u l=0.45u
xmnn1 ckn evb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmnn2 ckn enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpb1 ckb ckn vdda vdda sg13_hv_pmos w=3u l=0.45u
xmnb1 ckb ckn vss vss sg13_hv_nmos w=1.5u l=0.45u
* drives the tail and four precharge gates
xmpb2 ck ckb vdda vdda sg13_hv_pmos w=8u l=0.45u
xmnb2 ck ckb vss vss sg13_hv_nmos w=4u l=0.45u

* strongarm core
xmt tail ck vss vss sg13_hv_nmos w=8u l=0.45u
* input pair area set by the 1 mv offset budget
xmi1 dp inp tail vss sg13_hv_nmos w=20u l=10u ng=4
xmi2 dn inn tail vss sg13_hv_nmos w=20u l=10u ng=4
* latch area keeps its share of the offset small
xml1 ya yb dp vss sg13_hv_nmos w=4u l=1u
xml2 yb ya dn vss sg13_hv_nmos w=4u l=1u
xml3 ya yb vdda vdda sg13_hv_pmos w=4u l=1u
xml4 yb ya vdda vdda sg13_hv_pmos w=4u l=1u
xmr1 ya ck vdda vdda sg13_hv_pmos w=2u l=0.45u
xmr2 yb ck vdda vdda sg13_hv_pmos w=2u l=0.45u
xmr3 dp ck vdda vdda sg13_hv_pmos w=2u l=0.45u
xmr4 dn ck vdda vdda sg13_hv_pmos w=2u l=0.45u
* lifts the tail at precharge so the input channel charge returns within ns
xmr5 tail ck vdda vdda sg13_hv_pmos w=4u l=0.45u

* equal loads on both outputs
xmps1 sa ya vdda vdda sg13_hv_pmos w=1u l=0.45u
xmns1 sa ya vss vss sg13_hv_nmos w=0.5u l=0.45u
xmps2 sb yb vdda vdda sg13_hv_pmos w=1u l=0.45u
xmns2 sb yb vss vss sg13_hv_nmos w=0.5u l=0.45u

* nor latch, cleared while en is low
xmq1 q1 sb vdda vdda sg13_hv_pmos w=3u l=0.45u
xmq2 q2 outb q1 vdda sg13_hv_pmos w=3u l=0.45u
xmq3 out enb q2 vdda sg13_hv_pmos w=3u l=0.45u
xmq4 out sb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmq5 out outb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmq6 out enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmq7 q3 sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xmq8 outb out q3 vdda sg13_hv_pmos w=2u l=0.45u
xmq9 outb sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xmq10 outb out vss vss sg13_hv_nmos w=0.5u l=0.45u

* decision done: strobeb falls seven slow stages after either side resolves, so that the
* decision reaches rb_cal at least 10 ns before its strobe, even at ff_cold
xmdp1 dn1 sa vdda vdda sg13_hv_pmos w=2u l=0.45u
xmdp2 doneb sb dn1 vdda sg13_hv_pmos w=2u l=0.45u
xmdn1 doneb sa vss vss sg13_hv_nmos w=0.5u l=0.45u
xmdn2 doneb sb vss vss sg13_hv_nmos w=0.5u l=0.45u
xmsd1 sd1 doneb vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd2 sd1 doneb vss vss sg13_hv_nmos w=0.5u l=6u
xmsd3 sd2 sd1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd4 sd2 sd1 vss vss sg13_hv_nmos w=0.5u l=6u
xmsd5 sd3 sd2 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd6 sd3 sd2 vss vss sg13_hv_nmos w=0.5u l=6u
xmsd7 sd4 sd3 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd8 sd4 sd3 vss vss sg13_hv_nmos w=0.5u l=6u
xmsd9 sd5 sd4 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd10 sd5 sd4 vss vss sg13_hv_nmos w=0.5u l=6u
xmsd11 sd6 sd5 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd12 sd6 sd5 vss vss sg13_hv_nmos w=0.5u l=6u
xmsd13 sd7 sd6 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmsd14 sd7 sd6 vss vss sg13_hv_nmos w=0.5u l=6u
xmsd15 strobeb sd7 vdda vdda sg13_hv_pmos w=2u l=0.45u
xmsd16 strobeb sd7 vss vss sg13_hv_nmos w=1u l=0.45u
.ends
