Design failures
===============

Each failure met while the first cut was built, with its cause and its fix. Figures are from the
schematic netlists at tt unless a corner is named.

rb_ota: transconductance half the target
    The first sizing of M1 gave about 6 uS per side at 140 mV of vtune. Cause: the bench printed
    the current of one side against the differential input, so the figure read twice what the
    device gave, and M1 was sized from it. Fix: the bench takes the differential output current
    against the differential input, and M1 was widened to 2.8 um by 5 um (11.8 uS at 140 mV).

rb_ota: common-mode loop phase margin of 14 degrees
    The CMFB pair sensing the node's rppd divider midpoint had a pole from the 1.6 Mohm legs and
    the pair's gate capacitance near the loop's crossover. Fix: a 150 fF cap_cmim across each
    divider leg, so the midpoint follows the node above the divider's RC corner (63.6 degrees
    at tt, 59.8 degrees at ss_hot and ff_hot).

rb_ota: common-mode offset with a 6 uA CMFB tail
    A larger CMFB tail, tried for more load range, left the node common mode 94 mV from vcm
    because the pair's finite gain shared the node with three loops. Fix: back to the 4 uA tail;
    the load range comes from six load units instead.

rb_ota: initial condition lost at ss_cold
    A bench variant that set the node voltages with .ic started from a different state at
    ss_cold, since the operating point there failed and became a transient one. Fix: the benches
    start from a known state by their sources, not from .ic.

cm recovery bench: latched start state lost at ss_cold
    The cm recovery bench still held its latched start (node 1 at 20 mV, node 2 at vdda less
    20 mV) with .ic. After the bias and load units of rb_bias and rb_ota were repeated as
    instances in place of m=, which moves the tt AC corner by 0.05%, the operating point at
    ss_cold failed through gmin and source stepping, the transient fallback dropped the .ic
    values, both nodes started within 20 mV of vcm, and the bench printed no recovery time.
    Whether the earlier runs started latched is not known, since their logs are not kept. Fix:
    sources through switches force the four node voltages through the operating point and
    release them at 10 ns, the start error is read at 10 ns, and no figure is printed unless
    both nodes start more than 1 V from vcm (tests cmlatch-start and cmlatch-lost-start).

rb_cal: bench started without defined rst_n and en
    The first logic bench left rst_n and en undriven for the first clock edge, so every output
    was unknown. Fix: the bench drives both from time zero.

rb_cal: unpacked-array function outputs in Icarus
    A function returning an unpacked array compiled in Yosys (read_slang) but gave unknown
    values in Icarus. Fix: packed vectors in the RTL.

rb_scres and rb_ota: vcm pulled down while filtering
    With the search done, cal is low, so the replica is powered down and its output switches
    hold intp and intn at vss, while rb_scres sat in its reset phase and tied the same nodes to
    vcm. The two paths loaded the 50 kohm vcm divider during filtering, and the analog core's
    operating point at a pin code did not converge at all. Fix: the integration node's reset
    switches close only while rb_scres is enabled. At the same time the nodes that float in a
    powered-down rb_ota (the four fold nodes, both amplifier tails, the CMFB tail) and in rb_bias
    (the replica current between its mirror and its switch) got small switches to a rail. The
    AC run of the core at code 30 then gave 511.6 kHz, Q 0.705 and -0.45 dB at tt.

rb_ota: 245 uA through the powered-down replica
    The first tie-offs for the floating nodes pulled both amplifier tails up to vdda and the
    fold nodes down to vss. In a powered-down OTA the input PMOS then sees its gate at 0 V and
    its source at vdda, so 245 uA flowed through the idle replica while filtering and the supply
    current at tt read 483 uA. Fix: the tails are pulled to vss instead, which leaves the input
    pair off (302 uA at tt).

Whole circuit: "timestep too small" from a NaN solution
    Whole-circuit transients stopped with "timestep too small" at clock edges and during start-up,
    in most runs at tt and in 10 of 13 mismatch samples. With ngspice's debug output the solution
    is NaN at every node, so the node that ngspice names is only the first one of the circuit.
    Twenty toggling sg13g2_dfrbpq_1 flip-flops alone stop the same way, and so does the analog
    core alone with the replica starting up, while chains of inverters, NAND gates and clock
    gates run clean. No integration setting removed it: gear and trapezoidal, first order,
    reltol 1e-3 and 1e-4, vntol, abstol, chgtol, gmin, pivrel, itl4, KLU, shorter maximum steps,
    rshunt from 1e8 to 1e12 and none, starting without an operating point, and wire loads on the
    clock and on every logic net each moved the stop to another time or deck. The estimated wire
    loads (1 fF on each logic net, 20 fF on the clock input) stay, since they belong in the
    schematic anyway.

    Fix: every whole-circuit bench but pdown runs rb_cal as its gate-level netlist on the kit's
    Verilog cells in Icarus through d_cosim (``benches/cosim/rb_cal.spice``), with each of its 22
    crossings through an sg13g2_buf_1 at transistor level on vddc. pdown keeps the cells at
    transistor level, since their leakage is most of that row. At tt the d_cosim search and the
    transistor-cell search both land on code 30 and give the same 511.48 kHz (``make
    search-agree``, run once, two runs at a time: 150 s and 558 s of wall time for search and
    AC), and in the CI runs the search costs about 175 CPU s in place of 462. The searches at ss_cold and ff_hot, which had stopped in both
    integration settings, now complete in the first, and so does wake at tt and ss_cold.

Start-up: NaN solution while the rails ramp
    With the logic in d_cosim, the start-up bench still stopped at tt in both integration
    settings, and at ss_hot and ff_cold in the first. Every stop fell in the lower part of the
    ramp (vddc 0.24 to 0.30 V, vdda 0.66 to 0.82 V, 1.8 to 2.8 us) except one at ss_hot at
    6.7 us. The same deck with rb_cal replaced by fixed sources, so with no XSPICE device, stops
    at 2.06 us at tt, so the cause is in the transistor netlist and not in the co-simulation. In
    runs to 4 us at tt, ss_cold, ss_hot and ff_cold, removing the six code level shifters (or the
    DAC that they drive) removed the stop at every corner, while removing the filter, the
    replica with its comparator, the bias or the three control shifters did not. Removing the
    filter, replica, comparator and control shifters together also removed it, so no single
    block holds the cause. In that part of the ramp the shifters' latches sit between states (x
    near 0.5 V and xb near 0.14 V with vdda at 0.68 V), since vddc is below the hv threshold and
    neither pull-down conducts. A clock whose high level follows vddc moved the stops but did
    not remove them. Fix, for now: a third integration setting (gear at reltol 1e-4 with KLU and
    a 7 ns maximum step), which alone completed the ramp at all five corners in runs to 5 us.
    With it, start-up completes at every corner (in the whole CI run behind the README's table,
    tt and ss_cold in the third setting and ff_cold in the second). The stops fall in the first 3 us, so a failed attempt costs under a minute.
    The cause inside the models is not found.

Search deck: latch time not found
    One completed search printed ready high at the end but its "when ... rise=1" measure found
    no crossing. Fix: the latch time is the first sample at or after the reference with ready
    above half the rail, and a ready that never rises stops the run with an error.

Search at ff_cold: code 1
    At ff_cold the search ended at code 1, inside the two codes that the project's own row keeps
    free, although f0 there was -0.41%. Cause: rppd at wcs raises every tap by about 10%, and the
    fast, cold devices need the least vtune, so the lowest taps are used. Fix: the string moved
    five codes down (tap 0 from 66.0 to 58.6 mV), and the searches reached codes 5 (ff_cold) to
    57 (ss_hot) before the loop A resize.

Mismatch: f0 from -36% to +39%
    The 12 samples at tt spread the searched f0 from -35.7% to +39.2%, against 2.3% without
    mismatch. Causes: the replica's output current offset, which read as gm error, and loop A's
    drain offset of about 6 mV per side, which moved the filter's own corner as much. The latter
    was seen once the auto-zero was in: two samples still gave -13.4% and +8.8%, and
    ``biquad_ac`` over 8 samples at a fixed vtune spread the filter alone by 6.1% per sigma.
    Fix: the replica's loads sample their own current in each low phase (rb_rep), and loop A was
    resized for about 0.5 mV of drain offset (the ``offset`` bench over 16 samples: 0.45 and
    0.55 mV per side, from 4.9 and 6.5 mV). The filter alone then spreads by 0.65% per sigma,
    and the 12 samples of ``f0_mc`` by -1.57% to +2.17%.

Loop A: phase margin lost with long input devices
    The first resized loop A, with input pairs of 64 by 4 um and of 16 by 16 um, left the drain
    loop 6 and -16 degrees of margin at tt. Cause: the pair's capacitance on the fold and drain
    nodes brought the second pole below the crossover. Fix: a 128 by 2 um pair in weak
    inversion, a 10 by 10 um compensation capacitor and a 78 kohm rppd in series with it for a
    zero (67.5 degrees at tt, 62.7 at ff_hot).

Loop A: cm recovery past its limit with a larger tail
    A 2.7 uA tail, tried for more gm in the pair, made the cm recovery 5.01 us at ff_cold
    against 5 us. Cause: after an overload the large pair's tail and fold nodes, about 2 pF,
    discharge through the difference between the sinks and the tail. Fix: a 2 uA tail, well
    under the two 2 uA sinks (2.96 us at ff_cold).

Search and measurement decks: two chips for one sample
    The search deck and the analog-only deck that measures at the reached code are separate
    ngspice runs, and each draws its mismatch in the order of its own devices. With rb_cal's
    kit cells placed ahead of the analog core in rb_top, the search calibrated one draw and the
    AC run measured another. Fix: the core is the first instance of rb_top, so both decks draw
    the same values for it, and the cal bench fails when the differences between the two drain
    errors of each filter transconductor disagree by more than 0.1 mV between the two decks
    (0.03 mV at most over the 12 samples). A first form of this check compared the drain errors
    themselves and failed at tt without mismatch by 0.41 mV, because their common part still
    settles at the end of the search.

Search at ss_cold: f0 6.2% high
    With the logic in d_cosim the search at ss_cold landed on code 16, where the filter's corner
    was 531.1 kHz (+6.23%). At tt the search matched the static balance code and still gave
    +2.30%, so that part was the ratio between the replica's balance and the filter's corner.
    Fix: the replica's divider leak, the reset through vcm and the code changing inside its
    window are gone, and C_sc was trimmed at tt (6.31 to 5.44 pF per side). Before the loop A
    resize the five corners gave -2.87% (ff_cold) to +1.71% (ss_hot).

Search deck: latch time printed as zero
    With the latch time taken from the first sample above half the rail, the search deck
    printed 0 us at tt although the enable bench, on the same logic, reads 9.99 us. Cause: the
    deck stored the final state of ready in a vector named ready before the latch measurement
    ran, and ngspice then read that scalar in place of the node voltage v(ready). Fix: the
    final state is kept under another name, after the measurement, and the search deck prints
    its latch time again (10.99 us at tt after the change to eight decisions).

Integration node: common mode kicked to 3.8 V
    With the integration node reset only by a switch between its two sides, the StrongARM's
    precharge at the rising clock edge lifted both sides from 1.5 V to 3.8 V, above vdda, so the
    PMOS of the replica's output switch conducted and the loads sampled a wrong current. Cause:
    the precharge kick of the comparator's large input pair landed on a node that only the
    switch parasitics held. Fix: the C_sc pair sits on the node and is precharged there to vrefp
    and vrefn, and the comparator precharges with the reset phase, so its kick lands while the
    capacitors are still being precharged. The node's common mode at the decisions is now 1.650
    to 1.652 V at tt (search deck).

Comparator: resolution against the start of the reset
    Once the comparator precharges with the reset phase, it must resolve between the start of its
    evaluation and the start of the reset. With the window held four slow stages past the
    falling edge, both fell at about 15 ns at tt. Fix: the window is held eight stages, so the
    reset starts about 35 ns after the falling edge and the comparator resolves with the
    capacitors still on the node; the decision strobe comes 15 to 29 ns after the edge (search
    deck at ff_cold, tt and ss_hot).

Search deck: residue read after the comparator's kickback
    Read at the comparator's resolution, the residues of the tt search jumped by about 30 mV
    between the two codes next to balance and by about 6 mV between others. Cause: once the
    latch regenerates, its input pair kicks the node by about 12 mV in the direction of the
    decision. The kick comes after the decision and does not change it. Fix: the residue is
    read at the falling edge that ends the window.

Supply bench: window inside the search
    After the change to eight decisions the code latches 10.99 us after en, which put the end of
    the search inside the supply bench's current window (12.5 to 14.5 us). Fix: the window runs
    from 13.5 to 15.5 us.

Replica: vtune kicked below ground at the latch
    At the end of each search the replica powers down, its loop A tail falls by about 0.7 V, and
    the large input pair on vtune kicked the shared tuning voltage from 140 mV to -26 mV, after
    which it rang for about half a microsecond. The filter's drain loops took longer still to
    settle in the extracted rb_ota. Fix: rb_rep takes vtune through an NMOS switch that opens two
    slow stages before its core powers down, and holds its own side at vss while off.

Power-down bench: 0.66 uA of vdda that was the simulator's
    pdown read 2.01 uA at ff_hot against 2 uA, 0.60 uA of it on vdda, although every analog block
    alone leaks under a nanoampere there. Cause: every integration setting of the bench library
    sets rshunt=1e10, which puts 0.2 nA on each of some three thousand nodes. The same cause
    explains the rise from 0.42 to 0.56 uA when the units were repeated as instances. Fix: a
    deck that sets its own rshunt keeps it through the settings, and the power-down bench sets
    1e14; an operating point at ff_hot then gives 6.9 nA on vdda.

Wake bench: first search cut short
    With eight decisions the search latches 11 us after en, and the wake bench dropped en 10 us
    after it, so the first search never latched and the wake needed a full search. Fix: en stays
    high for 12 us before the power-down.

Drawn rb_ota: f0 11% low, then a wider corner spread
    With the extracted rb_ota in every filter transconductor, the tt search still landed on code
    34 but the corner fell to 445 kHz (-11%) and Q rose to 0.751. Cause: the drawn block adds
    about 0.7 pF to node 1 and 0.55 pF to node 2 that the replica, whose core stays a schematic,
    does not see. Fix: C1 from 38.3 to 31.9 um and C2 from 50.9 to 47.1 um a side, found from
    three runs of ``biquad_ac`` at a fixed vtune (within 0.2% of the schematic's corner and Q).
    With that, the searched corners read +0.24% (tt), +4.86% (ss_cold), +6.63% (ss_hot), -4.80%
    (ff_cold) and -0.85% (ff_hot). The spread had been 4.6% with the first loop A and 8.0% with
    the resized one on the schematic; the drawn block's capacitance, about a third of each node
    and not cmim, tracks the cmim corners only in part. C_sc was trimmed from 60.1 to 59.8 um a
    side, which moved ss_hot to code 57 (+3.97%) and left tt on code 34 (+0.24%).

Model: node 1 has no port
    The first node run injected a test current into node 1 by its name, which only exists inside
    rb_biquad, so ngspice made a new, unconnected node and read a node admittance of zero. Fix:
    node 1 is driven through Gm1 from the input, and the node admittances follow from the
    impedances of that run and of a current into node 2, with Gm1 taken equal to Gm2 in place,
    which then cancels.

Model: f0 4.3% low, the in-place lag left out
    With gm from rb_ota alone and the node capacitances and losses at 500 kHz, the model gave
    480.3 kHz at code 34 at tt against 501.2 kHz from the transistors. Cause: Gm2 and Gm3 in place
    lag by about 12 ns at 500 kHz (2.2 degrees each), which raises Q and the -3 dB frequency, and
    their in-place gm is 0.8% below the block alone. Fix: the node run also gives the in-place
    transconductances, and the model's Gm1 to Gm3 are gm_ratio gm / (1 + s tau_gm) from them.

Model: one code above the transistors
    With the lag in, the model's search ended on code 35 at tt against the transistors' 34 (f0
    +2.5%). Cause: the replica's residues were read 1 ns before the falling edge, but the node
    integrates until the replica's outputs part, and the comparator starts to evaluate 7.7 ns
    after the edge, by which time the residue near balance has moved by about 5 mV. Fix: the
    residues are read at the comparator's evaluation.

Model: replica fit broken at ff_cold
    The residues at codes 8, 24, 40 and 56 lie on one line within 0.12 mV at tt, but at ff_cold,
    where the balance lies near code 5, the far codes drive the node out of its linear range and
    the fit missed by 77 mV; the model's search ended on code 8 against 5 (f0 +3.3%). Fix: those
    four windows only find the balance roughly, and a second run fits four codes within six of
    it.

Logic bench: a caught slip read as a crash
    The planted slip in rb_cal made the logic bench print 1,363 failures, but the bench's script
    then exited with an error, so sign-off found no figure and did not count the slip as caught.
    Fix: the script exits normally once it has both figures and leaves the judging to sign-off;
    ``make logic`` runs it with ``-strict``, which still fails on any failure or unknown output.

Measurement tests: the closing count missed the last 27 tests
    ``tests/run.tcl`` read its pass and fail counts after 58 of its 85 tests, so a failure in any
    test after them showed neither in the closing line nor in the exit status. Fix: the counts are
    read after the last test, just before the summary.

rb_cal: a search ran on under ovr
    With the balance at code 40 and ovr high from 4 to 7 us, the search kept stepping while the
    pin code drove the DAC and latched code 58 as valid, and no further search followed. Cause:
    ovr only selected the pin code at the output. Fix: ovr aborts a search as pd_n does, and a
    full search starts once it falls (logic bench case "ovr at step N").

DAC bench: the tuning shift doubled its run time
    The first place for the tuning_shift row was the DAC bench, with rb_bias and a second rb_dac
    added to its 6.4 us transient. The bench went from 56 s to 2.1 minutes a corner, and it runs
    at five corners clean and again under its planted slip. Fix: the shift has a bench of its own
    (rb_bias and one rb_dac for 3 us, about a second a corner).

Merged extraction: signoff extract copies the configured netlist
    With the extracted key set on rb_ota, ``signoff extract`` writes the project's own netlist in
    place of Magic's, so the merged netlist could not be made from it. Fix: the Makefile extracts
    from a copy of ``signoff/rb_ota.toml`` without the key.

Search: the first decision on an unprecharged node
    The first whole-circuit search with the timer latched code 32 and never resolved a decision.
    The timer raised az only from a strobe, so before R1 nothing precharged the integration
    node, which rb_scres holds at vss in power-down. The NMOS StrongARM then evaluated with its
    inputs at 0 V, never resolved, and sent no strobe, so az never rose. Fix: the timer's az
    latch sets in power-down and en gates its output, so the node precharges from the en edge
    to R1.

Search deck: precharge and references read on the switching edge
    The first search with the timer printed a precharge error of 53.6 mV and a reference step of
    124 mV at W, while the node sat within 1 mV of its reference 10 ns after the release. Both
    were read at the crossing of the switch control, where the switches' channel charge and the
    replica's input gates kick the node and the references for a few ns. Fix: both are read 5 ns
    before the edge (dc_guard), and the known-answer case now puts a spike just after each edge
    that must not count.

Timer: rshunt drained the held threshold
    With the whole-circuit settings' rshunt of 10 Gohm, every node of rb_timer leaked to ground
    and the held threshold V0 + V_T/2 fell during the search: the tt search read windows 0.29%
    short, and the timer bench shortened window 8 by 0.45%. Fix: every deck with rb_timer sets
    rshunt to 1e13 or more (1e12 in the last whole-circuit setting), which reads the same as
    1e15 in the timer bench.

Timer: the measurement period ran the node to a rail
    The first timer opened a window in the measurement period R1 to R2 too. At ff_cold vtune was
    still settling from the enable, the replica's held loads then drove both sides of the node up
    by 0.4 V in 70 ns, and the search stopped with "timestep too small" in two integration
    settings. Fix: the window opens only from R2, and the measurement period's opening starts the
    evaluation whose strobe loads the middle code. Gating the window with the edge counter's own
    output first let the measurement period's opening through for a few ns at R2, before the
    reset pulse cleared it; the gate now acts two slow stages after R2.
