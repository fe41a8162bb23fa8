.subckt rb_rep vrefp vrefn vcm intp intn vtune ib win winb az azb en vdda vss

* core shared with the filter
xgm gp gn outp outn vtr ib end vdda vss rb_gm

* control inverter
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* vtune through a switch that opens two slow stages before the core powers down
* the core's tail falls by about 0.7 V in power-down and its large input pair kicked the shared
* vtune 170 mV below ground at the end of each search
xmsv vtr en vtune vss sg13_hv_nmos w=2u l=0.45u $ vtune stays under 0.3 V, so one nmos passes it
xmsg vtr enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xmdp1 end1 en vdda vdda sg13_hv_pmos w=0.5u l=3u
xmdn1 end1 en vss vss sg13_hv_nmos w=0.5u l=6u
xmdp2 end end1 vdda vdda sg13_hv_pmos w=0.5u l=3u
xmdn2 end end1 vss vss sg13_hv_nmos w=0.5u l=6u

* inputs: references in the window, both at vcm otherwise
xmip1 gp win vrefp vss sg13_hv_nmos w=1u l=0.45u
xmip2 gp winb vrefp vdda sg13_hv_pmos w=2u l=0.45u
xmin1 gn win vrefn vss sg13_hv_nmos w=1u l=0.45u
xmin2 gn winb vrefn vdda sg13_hv_pmos w=2u l=0.45u
xmcp1 gp winb vcm vss sg13_hv_nmos w=1u l=0.45u
xmcp2 gp win vcm vdda sg13_hv_pmos w=2u l=0.45u
xmcn1 gn winb vcm vss sg13_hv_nmos w=1u l=0.45u
xmcn2 gn win vcm vdda sg13_hv_pmos w=2u l=0.45u

* loads, each sampling its own side's current while az is high
xldp_1 outp holdp vdda vdda sg13_hv_pmos w=2u l=4u $ long, so the switch charge moves the current little; four units, repeated
xldp_2 outp holdp vdda vdda sg13_hv_pmos w=2u l=4u
xldp_3 outp holdp vdda vdda sg13_hv_pmos w=2u l=4u
xldp_4 outp holdp vdda vdda sg13_hv_pmos w=2u l=4u
xldn_1 outn holdn vdda vdda sg13_hv_pmos w=2u l=4u $ long, so the switch charge moves the current little; four units, repeated
xldn_2 outn holdn vdda vdda sg13_hv_pmos w=2u l=4u
xldn_3 outn holdn vdda vdda sg13_hv_pmos w=2u l=4u
xldn_4 outn holdn vdda vdda sg13_hv_pmos w=2u l=4u
xsap holdp azb outp vdda sg13_hv_pmos w=0.5u l=0.45u $ small, for little charge injection
xsan holdn azb outn vdda sg13_hv_pmos w=0.5u l=0.45u $ small, for little charge injection
xchp holdp vdda cap_cmim w=26u l=26u $ 1 pF, so the injection mismatch stays far below 0.3% of the signal
xchn holdn vdda cap_cmim w=26u l=26u $ 1 pF, so the injection mismatch stays far below 0.3% of the signal

* outputs onto the integration node in the window
xmop1 outp win intp vss sg13_hv_nmos w=2u l=0.45u
xmop2 outp winb intp vdda sg13_hv_pmos w=4u l=0.45u
xmon1 outn win intn vss sg13_hv_nmos w=2u l=0.45u
xmon2 outn winb intn vdda sg13_hv_pmos w=4u l=0.45u

* power down
xoffhp holdp en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffhn holdn en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffop outp enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xoffon outn enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
.ends
