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
* drawn as 85 unit cells of 56 fF, each 42.9 fF of cmim, 0.92 um of gate width and 7.9 fF of
* fixed capacitance, so the shares that track the filter nodes hold when the count is trimmed.
* The schematic carries the cmim as one device of the cells' area, which keeps the transient to
* two nodes, and adds the cells' edge capacitance, which no corner moves, to the fixed part.
xgp vss intp vss vss sg13_hv_nmos w=78u l=1u ng=8 $ gate in inversion, 7.5% of the node, moves with the mos corner and temperature as the filter nodes do
cp intp vss 0.74p $ estimate of a drawn metal finger capacitor and the cells' edges, which the extraction replaces once the cell is drawn; no corner moves it, as none moves the load and wiring of the filter nodes
xcp intp vss cap_cmim w=49.4u l=49.4u $ the 85 cells' area; the cmim holds 73% of the node, the share of sqrt(C1e C2e)

* integration capacitance, minus side, as the plus side
xgn vss intn vss vss sg13_hv_nmos w=78u l=1u ng=8 $ as on the plus side
cn intn vss 0.74p $ as on the plus side
xcn intn vss cap_cmim w=49.4u l=49.4u $ as on the plus side
.ends
