.subckt rb_gm inp inn outp outn vtune ib en vdda vss

* enable inverter
xinvp en_b en vdda vdda sg13_hv_pmos w=1u l=0.5u $ minimum size logic
xinvn en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u $ minimum size logic

* bias from ib
xbn0_1 ib ib vss vss sg13_hv_nmos w=2u l=2u $ five units, 2 uA per unit
xbn0_2 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn0_3 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn0_4 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn0_5 ib ib vss vss sg13_hv_nmos w=2u l=2u
xbn1 pbias ib vss vss sg13_hv_nmos w=2u l=2u $ one unit into the pmos diode
xbp0 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u $ pmos unit, 2 uA
xbp1 cascode pbias vdda vdda sg13_hv_pmos w=4u l=2u $ one unit into the cascode diode
xbc0 cascode cascode vss vss sg13_hv_nmos w=1u l=4u $ long so the sinks keep about 0.4 V

* triode input pair
xm1p drainp inp vss vss sg13_hv_nmos w=2.8u l=5u $ sets gm with vtune
xm1n drainn inn vss vss sg13_hv_nmos w=2.8u l=5u $ sets gm with vtune

* regulated cascodes
xm3p outp gatep drainp vss sg13_hv_nmos w=4u l=1u $ wide for low gate drive
xm3n outn gaten drainn vss sg13_hv_nmos w=4u l=1u $ wide for low gate drive

* drain amplifier, plus side
* keep the tail well under the two sinks: after an overload the tail node of the large pair
* discharges through that difference, which sets the cm recovery time
xtailp tailp pbias vdda vdda sg13_hv_pmos w=3.75u l=2u $ 2 uA tail
xinp1 foldp1 drainp tailp tailp sg13_hv_pmos w=128u l=2u $ large for offset, weak inversion, body at tail for headroom
xinp2 foldp2 vtune tailp tailp sg13_hv_pmos w=128u l=2u $ large for offset, weak inversion, body at tail for headroom
xsinkp1 foldp1 ib vss vss sg13_hv_nmos w=24.1u l=30u $ 2 uA sink, long for offset
xsinkp2 foldp2 ib vss vss sg13_hv_nmos w=24.1u l=30u $ 2 uA sink, long for offset
xcasp1 gatep cascode foldp1 vss sg13_hv_nmos w=4u l=1u $ fold cascode
xcasp2 mirrorp cascode foldp2 vss sg13_hv_nmos w=4u l=1u $ fold cascode
xmirp1 gatep mirrorp vdda vdda sg13_hv_pmos w=1u l=9u $ mirror output, long for offset
xmirp2 mirrorp mirrorp vdda vdda sg13_hv_pmos w=1u l=9u $ mirror diode, long for offset
xrzp gatep zerop vss rppd w=0.5u l=150u b=0 $ 78 kohm zero for phase margin
xccp zerop vss cap_cmim w=10u l=10u $ dominant pole of the drain loop

* drain amplifier, minus side
xtailn tailn pbias vdda vdda sg13_hv_pmos w=3.75u l=2u $ 2 uA tail
xinn1 foldn1 drainn tailn tailn sg13_hv_pmos w=128u l=2u $ large for offset, weak inversion, body at tail for headroom
xinn2 foldn2 vtune tailn tailn sg13_hv_pmos w=128u l=2u $ large for offset, weak inversion, body at tail for headroom
xsinkn1 foldn1 ib vss vss sg13_hv_nmos w=24.1u l=30u $ 2 uA sink, long for offset
xsinkn2 foldn2 ib vss vss sg13_hv_nmos w=24.1u l=30u $ 2 uA sink, long for offset
xcasn1 gaten cascode foldn1 vss sg13_hv_nmos w=4u l=1u $ fold cascode
xcasn2 mirrorn cascode foldn2 vss sg13_hv_nmos w=4u l=1u $ fold cascode
xmirn1 gaten mirrorn vdda vdda sg13_hv_pmos w=1u l=9u $ mirror output, long for offset
xmirn2 mirrorn mirrorn vdda vdda sg13_hv_pmos w=1u l=9u $ mirror diode, long for offset
xrzn gaten zeron vss rppd w=0.5u l=150u b=0 $ 78 kohm zero for phase margin
xccn zeron vss cap_cmim w=10u l=10u $ dominant pole of the drain loop

* power down
xoffib ib en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xoffpb pbias en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffcas cascode en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xoffmp mirrorp en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffmn mirrorn en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
* cascode gates go high so the drains follow the grounded outputs
xoffgp gatep en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
xoffgn gaten en vdda vdda sg13_hv_pmos w=0.5u l=0.5u $ small switch
* every device around the fold and tail nodes is off in power-down, so these are tied
* to a rail; left floating they made the operating point fail
xofffp1 foldp1 en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xofffp2 foldp2 en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xofffn1 foldn1 en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xofffn2 foldn2 en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch
xofftp tailp en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch, to vss so no path opens through the input pair
xofftn tailn en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ small switch, to vss so no path opens through the input pair

.ends
