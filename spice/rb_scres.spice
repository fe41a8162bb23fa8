.subckt rb_scres intp intn vrefp vrefn az azb en vdda vss

* enable inverter
xmpe enb en vdda vdda sg13_hv_pmos w=1u l=0.45u $ minimum size logic
xmne enb en vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size logic

* precharge to the references while az is high
* the two sides sit 0.3 V apart, so their switches leave different channel charge on the node at
* release; that difference lands on the residue and grows with width, so the switches are no
* wider than the settling needs
xmsp1 intp az vrefp vss sg13_hv_nmos w=5u l=0.45u $ under 1 kohm with its pmos, 0.05 mV left at ss_hot
xmsp2 intp azb vrefp vdda sg13_hv_pmos w=10u l=0.45u $ twice the nmos for the lower hole mobility
xmsn1 intn az vrefn vss sg13_hv_nmos w=5u l=0.45u $ as on the plus side
xmsn2 intn azb vrefn vdda sg13_hv_pmos w=10u l=0.45u $ as on the plus side

* held at vss in power-down
xmop intp enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ small switch
xmon intn enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ small switch

* integration capacitance, plus side
* 96 unit cells of 56 fF, each 42.9 fF of cmim, 0.92 um of gate width and 7.9 fF of fixed
* capacitance, so the shares that track the filter nodes hold when the count is trimmed
xgp vss intp vss vss sg13_hv_nmos w=88u l=1u ng=8 $ gate in inversion, 7.5% of the node, moves with the mos corner and temperature as the filter nodes do
cp intp vss 0.76p $ estimate of a drawn metal finger capacitor, which replaces it once the cell is drawn; no corner moves it, as none moves the load and wiring of the filter nodes
xcp1 intp vss cap_cmim w=5.35u l=5.35u $ unit cell; the cmim holds 73% of the node, the share of sqrt(C1e C2e)
xcp2 intp vss cap_cmim w=5.35u l=5.35u
xcp3 intp vss cap_cmim w=5.35u l=5.35u
xcp4 intp vss cap_cmim w=5.35u l=5.35u
xcp5 intp vss cap_cmim w=5.35u l=5.35u
xcp6 intp vss cap_cmim w=5.35u l=5.35u
xcp7 intp vss cap_cmim w=5.35u l=5.35u
xcp8 intp vss cap_cmim w=5.35u l=5.35u
xcp9 intp vss cap_cmim w=5.35u l=5.35u
xcp10 intp vss cap_cmim w=5.35u l=5.35u
xcp11 intp vss cap_cmim w=5.35u l=5.35u
xcp12 intp vss cap_cmim w=5.35u l=5.35u
xcp13 intp vss cap_cmim w=5.35u l=5.35u
xcp14 intp vss cap_cmim w=5.35u l=5.35u
xcp15 intp vss cap_cmim w=5.35u l=5.35u
xcp16 intp vss cap_cmim w=5.35u l=5.35u
xcp17 intp vss cap_cmim w=5.35u l=5.35u
xcp18 intp vss cap_cmim w=5.35u l=5.35u
xcp19 intp vss cap_cmim w=5.35u l=5.35u
xcp20 intp vss cap_cmim w=5.35u l=5.35u
xcp21 intp vss cap_cmim w=5.35u l=5.35u
xcp22 intp vss cap_cmim w=5.35u l=5.35u
xcp23 intp vss cap_cmim w=5.35u l=5.35u
xcp24 intp vss cap_cmim w=5.35u l=5.35u
xcp25 intp vss cap_cmim w=5.35u l=5.35u
xcp26 intp vss cap_cmim w=5.35u l=5.35u
xcp27 intp vss cap_cmim w=5.35u l=5.35u
xcp28 intp vss cap_cmim w=5.35u l=5.35u
xcp29 intp vss cap_cmim w=5.35u l=5.35u
xcp30 intp vss cap_cmim w=5.35u l=5.35u
xcp31 intp vss cap_cmim w=5.35u l=5.35u
xcp32 intp vss cap_cmim w=5.35u l=5.35u
xcp33 intp vss cap_cmim w=5.35u l=5.35u
xcp34 intp vss cap_cmim w=5.35u l=5.35u
xcp35 intp vss cap_cmim w=5.35u l=5.35u
xcp36 intp vss cap_cmim w=5.35u l=5.35u
xcp37 intp vss cap_cmim w=5.35u l=5.35u
xcp38 intp vss cap_cmim w=5.35u l=5.35u
xcp39 intp vss cap_cmim w=5.35u l=5.35u
xcp40 intp vss cap_cmim w=5.35u l=5.35u
xcp41 intp vss cap_cmim w=5.35u l=5.35u
xcp42 intp vss cap_cmim w=5.35u l=5.35u
xcp43 intp vss cap_cmim w=5.35u l=5.35u
xcp44 intp vss cap_cmim w=5.35u l=5.35u
xcp45 intp vss cap_cmim w=5.35u l=5.35u
xcp46 intp vss cap_cmim w=5.35u l=5.35u
xcp47 intp vss cap_cmim w=5.35u l=5.35u
xcp48 intp vss cap_cmim w=5.35u l=5.35u
xcp49 intp vss cap_cmim w=5.35u l=5.35u
xcp50 intp vss cap_cmim w=5.35u l=5.35u
xcp51 intp vss cap_cmim w=5.35u l=5.35u
xcp52 intp vss cap_cmim w=5.35u l=5.35u
xcp53 intp vss cap_cmim w=5.35u l=5.35u
xcp54 intp vss cap_cmim w=5.35u l=5.35u
xcp55 intp vss cap_cmim w=5.35u l=5.35u
xcp56 intp vss cap_cmim w=5.35u l=5.35u
xcp57 intp vss cap_cmim w=5.35u l=5.35u
xcp58 intp vss cap_cmim w=5.35u l=5.35u
xcp59 intp vss cap_cmim w=5.35u l=5.35u
xcp60 intp vss cap_cmim w=5.35u l=5.35u
xcp61 intp vss cap_cmim w=5.35u l=5.35u
xcp62 intp vss cap_cmim w=5.35u l=5.35u
xcp63 intp vss cap_cmim w=5.35u l=5.35u
xcp64 intp vss cap_cmim w=5.35u l=5.35u
xcp65 intp vss cap_cmim w=5.35u l=5.35u
xcp66 intp vss cap_cmim w=5.35u l=5.35u
xcp67 intp vss cap_cmim w=5.35u l=5.35u
xcp68 intp vss cap_cmim w=5.35u l=5.35u
xcp69 intp vss cap_cmim w=5.35u l=5.35u
xcp70 intp vss cap_cmim w=5.35u l=5.35u
xcp71 intp vss cap_cmim w=5.35u l=5.35u
xcp72 intp vss cap_cmim w=5.35u l=5.35u
xcp73 intp vss cap_cmim w=5.35u l=5.35u
xcp74 intp vss cap_cmim w=5.35u l=5.35u
xcp75 intp vss cap_cmim w=5.35u l=5.35u
xcp76 intp vss cap_cmim w=5.35u l=5.35u
xcp77 intp vss cap_cmim w=5.35u l=5.35u
xcp78 intp vss cap_cmim w=5.35u l=5.35u
xcp79 intp vss cap_cmim w=5.35u l=5.35u
xcp80 intp vss cap_cmim w=5.35u l=5.35u
xcp81 intp vss cap_cmim w=5.35u l=5.35u
xcp82 intp vss cap_cmim w=5.35u l=5.35u
xcp83 intp vss cap_cmim w=5.35u l=5.35u
xcp84 intp vss cap_cmim w=5.35u l=5.35u
xcp85 intp vss cap_cmim w=5.35u l=5.35u
xcp86 intp vss cap_cmim w=5.35u l=5.35u
xcp87 intp vss cap_cmim w=5.35u l=5.35u
xcp88 intp vss cap_cmim w=5.35u l=5.35u
xcp89 intp vss cap_cmim w=5.35u l=5.35u
xcp90 intp vss cap_cmim w=5.35u l=5.35u
xcp91 intp vss cap_cmim w=5.35u l=5.35u
xcp92 intp vss cap_cmim w=5.35u l=5.35u
xcp93 intp vss cap_cmim w=5.35u l=5.35u
xcp94 intp vss cap_cmim w=5.35u l=5.35u
xcp95 intp vss cap_cmim w=5.35u l=5.35u
xcp96 intp vss cap_cmim w=5.35u l=5.35u

* integration capacitance, minus side
* 96 unit cells of 56 fF, each 42.9 fF of cmim, 0.92 um of gate width and 7.9 fF of fixed
* capacitance, so the shares that track the filter nodes hold when the count is trimmed
xgn vss intn vss vss sg13_hv_nmos w=88u l=1u ng=8 $ gate in inversion, 7.5% of the node, moves with the mos corner and temperature as the filter nodes do
cn intn vss 0.76p $ estimate of a drawn metal finger capacitor, which replaces it once the cell is drawn; no corner moves it, as none moves the load and wiring of the filter nodes
xcn1 intn vss cap_cmim w=5.35u l=5.35u $ unit cell; the cmim holds 73% of the node, the share of sqrt(C1e C2e)
xcn2 intn vss cap_cmim w=5.35u l=5.35u
xcn3 intn vss cap_cmim w=5.35u l=5.35u
xcn4 intn vss cap_cmim w=5.35u l=5.35u
xcn5 intn vss cap_cmim w=5.35u l=5.35u
xcn6 intn vss cap_cmim w=5.35u l=5.35u
xcn7 intn vss cap_cmim w=5.35u l=5.35u
xcn8 intn vss cap_cmim w=5.35u l=5.35u
xcn9 intn vss cap_cmim w=5.35u l=5.35u
xcn10 intn vss cap_cmim w=5.35u l=5.35u
xcn11 intn vss cap_cmim w=5.35u l=5.35u
xcn12 intn vss cap_cmim w=5.35u l=5.35u
xcn13 intn vss cap_cmim w=5.35u l=5.35u
xcn14 intn vss cap_cmim w=5.35u l=5.35u
xcn15 intn vss cap_cmim w=5.35u l=5.35u
xcn16 intn vss cap_cmim w=5.35u l=5.35u
xcn17 intn vss cap_cmim w=5.35u l=5.35u
xcn18 intn vss cap_cmim w=5.35u l=5.35u
xcn19 intn vss cap_cmim w=5.35u l=5.35u
xcn20 intn vss cap_cmim w=5.35u l=5.35u
xcn21 intn vss cap_cmim w=5.35u l=5.35u
xcn22 intn vss cap_cmim w=5.35u l=5.35u
xcn23 intn vss cap_cmim w=5.35u l=5.35u
xcn24 intn vss cap_cmim w=5.35u l=5.35u
xcn25 intn vss cap_cmim w=5.35u l=5.35u
xcn26 intn vss cap_cmim w=5.35u l=5.35u
xcn27 intn vss cap_cmim w=5.35u l=5.35u
xcn28 intn vss cap_cmim w=5.35u l=5.35u
xcn29 intn vss cap_cmim w=5.35u l=5.35u
xcn30 intn vss cap_cmim w=5.35u l=5.35u
xcn31 intn vss cap_cmim w=5.35u l=5.35u
xcn32 intn vss cap_cmim w=5.35u l=5.35u
xcn33 intn vss cap_cmim w=5.35u l=5.35u
xcn34 intn vss cap_cmim w=5.35u l=5.35u
xcn35 intn vss cap_cmim w=5.35u l=5.35u
xcn36 intn vss cap_cmim w=5.35u l=5.35u
xcn37 intn vss cap_cmim w=5.35u l=5.35u
xcn38 intn vss cap_cmim w=5.35u l=5.35u
xcn39 intn vss cap_cmim w=5.35u l=5.35u
xcn40 intn vss cap_cmim w=5.35u l=5.35u
xcn41 intn vss cap_cmim w=5.35u l=5.35u
xcn42 intn vss cap_cmim w=5.35u l=5.35u
xcn43 intn vss cap_cmim w=5.35u l=5.35u
xcn44 intn vss cap_cmim w=5.35u l=5.35u
xcn45 intn vss cap_cmim w=5.35u l=5.35u
xcn46 intn vss cap_cmim w=5.35u l=5.35u
xcn47 intn vss cap_cmim w=5.35u l=5.35u
xcn48 intn vss cap_cmim w=5.35u l=5.35u
xcn49 intn vss cap_cmim w=5.35u l=5.35u
xcn50 intn vss cap_cmim w=5.35u l=5.35u
xcn51 intn vss cap_cmim w=5.35u l=5.35u
xcn52 intn vss cap_cmim w=5.35u l=5.35u
xcn53 intn vss cap_cmim w=5.35u l=5.35u
xcn54 intn vss cap_cmim w=5.35u l=5.35u
xcn55 intn vss cap_cmim w=5.35u l=5.35u
xcn56 intn vss cap_cmim w=5.35u l=5.35u
xcn57 intn vss cap_cmim w=5.35u l=5.35u
xcn58 intn vss cap_cmim w=5.35u l=5.35u
xcn59 intn vss cap_cmim w=5.35u l=5.35u
xcn60 intn vss cap_cmim w=5.35u l=5.35u
xcn61 intn vss cap_cmim w=5.35u l=5.35u
xcn62 intn vss cap_cmim w=5.35u l=5.35u
xcn63 intn vss cap_cmim w=5.35u l=5.35u
xcn64 intn vss cap_cmim w=5.35u l=5.35u
xcn65 intn vss cap_cmim w=5.35u l=5.35u
xcn66 intn vss cap_cmim w=5.35u l=5.35u
xcn67 intn vss cap_cmim w=5.35u l=5.35u
xcn68 intn vss cap_cmim w=5.35u l=5.35u
xcn69 intn vss cap_cmim w=5.35u l=5.35u
xcn70 intn vss cap_cmim w=5.35u l=5.35u
xcn71 intn vss cap_cmim w=5.35u l=5.35u
xcn72 intn vss cap_cmim w=5.35u l=5.35u
xcn73 intn vss cap_cmim w=5.35u l=5.35u
xcn74 intn vss cap_cmim w=5.35u l=5.35u
xcn75 intn vss cap_cmim w=5.35u l=5.35u
xcn76 intn vss cap_cmim w=5.35u l=5.35u
xcn77 intn vss cap_cmim w=5.35u l=5.35u
xcn78 intn vss cap_cmim w=5.35u l=5.35u
xcn79 intn vss cap_cmim w=5.35u l=5.35u
xcn80 intn vss cap_cmim w=5.35u l=5.35u
xcn81 intn vss cap_cmim w=5.35u l=5.35u
xcn82 intn vss cap_cmim w=5.35u l=5.35u
xcn83 intn vss cap_cmim w=5.35u l=5.35u
xcn84 intn vss cap_cmim w=5.35u l=5.35u
xcn85 intn vss cap_cmim w=5.35u l=5.35u
xcn86 intn vss cap_cmim w=5.35u l=5.35u
xcn87 intn vss cap_cmim w=5.35u l=5.35u
xcn88 intn vss cap_cmim w=5.35u l=5.35u
xcn89 intn vss cap_cmim w=5.35u l=5.35u
xcn90 intn vss cap_cmim w=5.35u l=5.35u
xcn91 intn vss cap_cmim w=5.35u l=5.35u
xcn92 intn vss cap_cmim w=5.35u l=5.35u
xcn93 intn vss cap_cmim w=5.35u l=5.35u
xcn94 intn vss cap_cmim w=5.35u l=5.35u
xcn95 intn vss cap_cmim w=5.35u l=5.35u
xcn96 intn vss cap_cmim w=5.35u l=5.35u
.ends
