Design review
=============

The plan was reviewed before design by readers who had no part in it and who worked concrete
cases through it by hand. Each fault below was fixed in the plan, and the table names the test or
run that covers it in this project. The status column says what has been run so far.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One CMFB divider per OTA loaded node 1 with 0.15 gm and node 2 with 0.05 gm, so Q fell
       to 0.62 and the -3 dB point to 442 kHz at tt, which the search cannot see.
     - blocks f0
     - One rppd divider per node, its midpoint shared by every CMFB on the node. C2/C1 is set
       from an AC run for Q = 0.707 with the losses in place.
     - The ``cal`` bench prints the -3 dB frequency and a fitted Q at the searched code at every
       corner; ``biquad_ac`` prints both for rb_biquad at a fixed vtune (run with ``signoff sim``
       only, since no row uses it).
   * - 2
     - An ADC load of up to 2 pF was 44% of C2e and not cmim, so light loads moved f0 by up to
       66% and cap corners by 5%.
     - blocks f0 at ff
     - The load is specified as 1 pF per side.
     - ``cal`` at ff_cold, ff_hot and ss_hot. The 0.9 and 1.1 pF load sweep of ``job`` has not
       been run yet.
   * - 3
     - A SAR ends on the highest code below balance, so quantisation was 0 to -2.3%, and the
       comparator budget was too loose: the sum reached 6.5 to 7.5%.
     - blocks f0_mc
     - C_sc half a step high, dV of 0.3 V, comparator sigma at most 1 mV, loop A sigma at most
       0.7 mV.
     - The ``f0_mc`` row runs ``cal`` on 12 mismatch samples and prints its spread.
   * - 4
     - The trial code changes on the edge that opens its window, so a slow DAC and replica
       misread each window by 10 to 16% of its step.
     - blocks f0 near some codes
     - Code 32 applied at the en edge, seven decisions with steps 16, 8, 4, 3, 2, 1 after the
       first, so each of the first four has two codes of redundancy.
     - Logic bench with a lagging comparator model; ``make sweep-ibias`` steps ibias from 9 to
       10 uA against the static balance code.
   * - 5
     - Wake was counted from the sampling edge, which comes up to 1 us after en, leaving
       4.6 us against 5 us.
     - margin on wake
     - pd_n is en and rst_n combined without a clock.
     - ``wake`` at every corner, en launched 10 ns after a rising clock edge, timed from en.
   * - 6
     - A recal search aborted by en after its first trial left code 32 marked valid, so the
       next enable woke on a code 12 steps off with ready high.
     - blocks logic_bench
     - A search clears valid when it starts and sets it only when it latches.
     - Logic bench case: valid code, recal, en low at R2, en high, a full search before ready.
   * - 7
     - The DAC span of 4:1 shrank to 3.34:1 usable under the rppd corners, and ff_cold railed at
       code 0.
     - margin, can block f0 at ff_cold
     - Span 4.5:1, and a row of the project's own keeps the searched code within 2 to 61.
     - ``cal`` prints the code; row ``cal_code`` at every corner.
   * - 8
     - About 2,000 PSP instances at 4 to 12 s of CPU per simulated microsecond made the whole
       CI 8 to 35 minutes on 8 cores.
     - loses the CI target
     - A bench that needs the code runs the search, then measures in an analog-only run at the
       reached code; hd3 and job analyse one 20 us period after a 3 us settle.
     - Bench run times at tt and the whole CI time are recorded in the README.

Status after the second whole run, before the auto-zero
-------------------------------------------------------

The last whole CI run of this landing (schematic netlists, 2026-12-25, SIGNOFF OPEN, the run
behind the README's table) and two runs outside CI give the following for the faults above.
Fault 1: at tt the searched code 30 gives 511.8 kHz and Q 0.705, and rb_biquad alone gives 499.9 kHz and Q 0.706 (``biquad_ac``, first
landing). Fault 2: f0 is -0.35% at ff_cold, -1.93% at ff_hot and +4.22% at ss_hot; the load sweep
is not run yet. ss_cold, outside this fault, reads +6.28% and stands in the pending list. Fault 3: the f0_mc row runs and prints 59.1% at 3 sigma (samples -25.8% to
+25.0%), far outside the budget, and stays pending with fault 9. Fault 4: the logic bench passes
with the lagging comparator, and ``make sweep-ibias``, run once, puts the tt search within one
code of the static balance code at every ibias step (run before the bias units were repeated
as instances, which moved the tt corner by 0.05%):

.. list-table::
   :header-rows: 1

   * - ibias (uA)
     - searched code
     - f0 error (%)
     - balance code
     - searched less balance
   * - 9.00
     - 34
     - +1.96
     - 35
     - -1
   * - 9.25
     - 33
     - +2.15
     - 33
     - 0
   * - 9.50
     - 33
     - +4.88
     - 32
     - +1
   * - 9.75
     - 31
     - +2.31
     - 31
     - 0
   * - 10.00
     - 30
     - +2.30
     - 30
     - 0

Fault 5: wake is 2.99 us at all five corners, en launched 10 ns after a rising clock edge. Fault 6:
the logic bench case passes. Fault 7: the code is printed at every corner (16 to 53 except
ff_cold), and ff_cold reaches code 1, so the row cal_code is pending. Fault 8: the run times are
in the README; the whole CI took 27.4 minutes on 8 cores and 191 minutes of CPU, with the logic
of every search deck in Icarus through d_cosim (80 minutes in the first landing, with the logic
as transistors).

Second review
-------------

A second reading of the plan and the specification worked four more cases by hand. Each was then
run on the shortest bench that shows it, or is listed where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - A drain error of the replica's loop A reads as an input offset about 5.8 times larger,
       since the triode current depends on (Vgs - Vth) / vtune. Two sides at 0.7 mV sigma give
       about 1.9% of gm, 5.7% at 3 sigma, which the budget did not hold.
     - blocks f0_mc
     - Each low phase cancels the replica's offset: its loads sample their own side's current at
       vcm inputs and hold it through the window (R1 below).
     - ``f0_mc`` runs 12 mismatch samples and prints the spread; ``make offset-residue``.
   * - 10
     - Gating the logic clock in power-down froze the search sequencer, so a search cut short by
       en resumed mid-way at the next enable and could latch a code far from balance with ready
       high.
     - blocks f0 after an aborted search
     - pd_n clears the sequencer, the trial code and ready asynchronously. Only the retained
       code and its valid flag survive power-down, and rst_n clears them.
     - Logic bench: en dropped before every edge of a search, then a fresh search from code 32.
   * - 11
     - The pseudo-differential OTAs invert common mode, so the Gm2-Gm3 loop is positive for
       common mode and can hold node 1 low and node 2 high after an overload unless the CMFB
       loads have range.
     - can latch the filter
     - Six PMOS load units per side give 0 to 24 uA against 16 uA nominal. cmfb_pm is taken in
       the complete biquad with all three CMFB loops of node 1 in place.
     - ``cmfb`` in rb_biquad, and ``cmlatch`` (row ``cm_recovery``, at most 5 us) starting from
       node 1 at 20 mV and node 2 at vdda less 20 mV, at vtune 140 mV.
   * - 12
     - recal had no defined sampling. A pulse during power-down was lost, so a code set cold was
       reused hot, and a level reading would search again after every latch.
     - blocks f0 after a temperature change
     - recal is taken on rising edges of the gated clock. Its edge register is cleared in
       power-down, so recal high at R0 counts as one request. One search runs per request, and
       recal is ignored while ovr is high. The port table states that recal must be high at R0
       after a temperature change.
     - Logic bench: recal at the first edge after sleep, recal held high, recal while enabled,
       recal during a search, recal under ovr.

Review of the first build
-------------------------

The first transistor-level build was read as a design review, with a search waveform at tt and an
independent set of runs, and the plan was revised where it was wrong. Each finding has the run
named here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Loop A's 4 by 1 um input pair gave about 5 mV of drain offset. In the replica a drain error
       shifts the standing current against the small signal current, so the 12 samples spread
       the searched f0 from -36% to +39%.
     - blocks f0_mc
     - The replica's loads sample their own side's current at the coming code in every low
       phase and hold it through the window (rb_rep). Loop A is sized for 0.65 mV sigma with its
       fold and mirror (128 by 2 um input pair, 24.1 by 30 um sinks, 1 by 9 um mirror).
     - ``f0_mc`` (12 samples of ``cal``); ``make offset-residue`` plants 5 mV in the replica's
       plus-side loop A; the ``offset`` bench prints the drain error and the load mismatch of
       one rb_ota over mismatch samples.
   * - R2
     - The integration node was reset onto vcm while the replica's CMFB read it, so vcm swung from
       0.7 to 3.0 V during each search.
     - user-visible
     - The C_sc pair sits on the node and is precharged there to vrefp and vrefn; the replica's
       outputs are parted from the node outside the window, so nothing is ever reset through vcm.
     - Row ``vcm_search`` of the project's own: ``enable`` prints the largest deviation of vcm
       from its final value from the first decision window to the latch, at most 10 mV.
   * - R3
     - Whole-circuit transients stopped with "timestep too small" inside clock edges, and the
       logic's transistors took three quarters of each iteration.
     - blocks rows at two corners, and the CI aim
     - rb_cal runs in Icarus through d_cosim in the searches, every crossing through an
       sg13g2_buf_1 at transistor level; the power-down bench keeps the transistor cells.
     - Every row at every corner in the CI run; ``make search-agree``; bench times in the README.
   * - R4
     - The code changed inside its own window, and the tt search landed one step high.
     - margin for duty and mismatch
     - A decision-done strobe from rb_cmp clocks the decision and the next code (V1), eight
       decisions (V2), C_sc trimmed so the tt search lands within half a step of 500 kHz.
     - The search deck prints the residue at the end of each window and the strobe's margin;
       ``make sweep-ibias``, ``make sweep-clock``, ``make sweep-duty``.
   * - R5
     - ff_cold reached code 1.
     - margin at ff_cold
     - The DAC string moved five codes down (tap 0 at 58.6 mV, tap 63 at 261 mV, span 4.46).
     - Row ``cal_code`` at every corner.
   * - R6
     - Matched mirrors and loads used ``m=``, so each group shared one mismatch draw.
     - hides mismatch
     - Every unit repeated as an instance.
     - ``f0_mc`` after the change.
   * - R7
     - The drain loop's gain came from two shunt injections at nodes joined by M3's gate-source
       capacitance, which is not the loop gain near crossover.
     - phase margin unproven
     - The ``reg`` bench breaks the loop at M3's gate in a copy of the cell that it writes, and
       combines a voltage and a current injection there (Tian et al., "Striving for small-signal
       stability", IEEE Circuits and Devices Magazine, 2001).
     - ``reg`` at every corner; ``make reg-step`` (overshoot of a 5 mV vtune step at tt).
   * - R8
     - Output noise of 1,327 to 2,145 uV rms, with no breakdown.
     - datasheet figure
     - Reported by device group.
     - ``make noise-groups`` at tt.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A trial code applied as soon as the comparator resolves races rb_cal's rising-edge
       flip-flops, and a delay made of logic cells is invisible in d_cosim.
     - blocks every calibrated row
     - rb_cmp makes a decision-done strobe from its two outputs, delayed by three slow stages at
       3.3 V and shifted down; it clocks the decision and the trial code in rb_cal. The DAC is
       driven from flip-flops.
     - ``make search-agree`` (d_cosim against transistor cells at tt); the search deck prints
       the strobe's margin over the resolution at every corner.
   * - V2
     - With seven decisions the fifth had no redundancy.
     - blocks f0_mc
     - Eight decisions, steps 16, 8, 4, 3, 2, 1 and 1.
     - Logic bench with the exact and the lagging comparator; ``enable`` at every corner.
   * - V3
     - With the loads held in the window, only a grounded C_sc holds the node's common mode.
     - blocks the calibrated rows with a flying C_sc
     - A grounded pair precharged about vcm, the code changed before the loads sample.
     - The search deck prints the node's common mode at every decision, at every corner.

Status after the third whole run
--------------------------------

The CI run of this landing (2026-12-25, SIGNOFF OPEN, the extracted rb_ota in every bench, the
run behind the README's table) and the runs outside CI named in the README give the following.

R1: ``f0_mc`` reads -2.29% to +2.42% at 3 sigma about the mean, the samples -1.36% to +1.54%
(59.1% at 3 sigma before the auto-zero). The ``offset`` bench over 16 samples at tt gives 0.45 and
0.55 mV of drain offset per side (4.9 and 6.5 mV before). ``make offset-residue`` at code 34 moves
the residue by 5.18 mV for a planted 5 mV, 0.73 of a code or 1.7% of gm, which is the gm term
alone. The loads' mismatch stays at 4.4% of the signal per sigma against 1% and is pending.
R2: vcm deviates by at most 1.79 mV from its final value during the search (ff_cold). R3: every
row prints a figure at every corner; start-up needed the third integration setting at ss_cold
and ff_cold. ``make search-agree`` gives code 34 and 501.17 kHz both ways at tt (schematic, before
the drawn rb_ota). The CI took 45.8 minutes and about 297 CPU minutes, over its aim. R4: the tt
search lands on code 34, +0.24%, within half a step; ``make sweep-ibias``, ``sweep-clock`` and
``sweep-duty`` land on the static balance code at every step (README). R5: codes 5 (ff_cold) to
57 (ss_hot). R6: done in the last landing; ``f0_mc`` above. R7: the broken loop gives 61.1 to 64.0
degrees in the biquad and 60.7 to 63.5 on rb_ota alone (extracted), and ``make reg-step`` an
overshoot of 6.9% at tt (62.2 degrees in a second-order reading, schematic). R8: ``make
noise-groups`` (README); loop A's input pairs and sinks make 73% of the noise power.

V1: the strobe comes at least 5.9 ns after the resolution (ff_cold) and at most 29 ns after the
falling edge (ss_hot); ``make search-agree`` above. V2: the logic bench passes with the exact and
the lagging comparator; enable is at most 11.22 us. V3: the node's common mode at the decisions
stays within 60 mV of vcm at every corner (1.46 to 1.51 V at ss_hot, with vcm at 1.50 V, and
1.80 to 1.86 V at ff_cold, with vcm at 1.80 V).

First review, fault 2: ``make sweep-load`` gives 22.76 and 23.14 dB of rejection at 0.9 and
1.1 pF per side. Fault 3: ``f0_mc`` above, and ``make sweep-clock`` at 0.98 and 1.02 MHz lands on
the balance code, -2.33% and +2.87%. Fault 4: ``make sweep-ibias`` at 9, 10 and 11 uA, on the
balance code at each step.

Status after the fourth whole run
---------------------------------

The CI run of the release that adds the real-number model and the flow (the run behind the
README's table) and the model's runs outside CI named in the README add the following; the
figures of the third run above are unchanged, since no circuit changed.

Fault 4: the logic bench now runs rb_cal against the model's DAC, replica and comparator, with
vtune following the DAC by 60 ns and the DAC one window late as well as exact, and every code from
0 to 64 as the balance; it passes with no failure. Fault 6: the case of a search that en aborts,
which must be followed by a full search before ready, is in that bench, and the planted slip
``valid_kept_at_start`` (the valid flag not cleared when a search starts) makes it fail. V2: the
same bench, with the eight decisions of rb_cal. The model's own search lands on the transistors'
code at all five corners (README), and over 1,000 draws of the comparator's and the replica's
offsets at their budgets it lands on codes 33 to 35 at tt.

Review of the second build
--------------------------

The built design was read and simulated at ss_hot and ff_cold with the phase controls, the
integration node, the comparator and vtune saved, and its f0 error was taken apart term by term
with the real-number model's block runs at every corner. R13 and R16 were fixed in the previous
release, and R9 to R12, R14 and R15 in this one, with the revised tuning loop (rb_timer, a
decision on a frozen node, C_int that tracks the nodes, rb_rep drawn with rb_ota's rb_gm layout).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The window is the clock's high phase, so gm = C_int / T_high and a 45% clock gives +10.9%
       at tt (model search).
     - breaks f0 with a real clock
     - rb_timer: one ramp measures a whole period, a 1:1 stack of cmim units holds half of it, and
       the same ramp times every window from V0 to V0 + V_T/2 on one comparator, from rising edges
       only.
     - Rows timer_window (every corner) and timer_duty (40% and 60% at tt) on the ``timer`` bench
       (schematic, run on 2026-12-26: -0.069% to +0.097%); the search prints window_err_pct at
       every corner (``cal``, extracted rb_ota and rb_rep). ``make sweep-duty`` and ``make skew``
       for the whole search have not produced figures with this loop (``signoff/pending``).
   * - R10
     - C_sc is cmim alone while the nodes are about two thirds cmim, so the cap corners move f0 by
       +3.0 to +3.1% at ss and -3.5 to -3.7% at ff.
     - stretch row missed at ss_hot and ff_cold
     - C_int per side of cmim, an NMOS gate in inversion and a fixed part in the shares of
       sqrt(C1e C2e), measured by the ``node_kinds`` bench with the replica and comparator on the
       node.
     - ``node_kinds`` at tt, with the extracted first routing of rb_ota, the schematic replica and
       C_int as first sized: the cap corners move the balance against f0 by +0.04% (wcs) and
       -0.04% (bcs). ``cal`` at five corners on the extracted rb_ota and rb_rep, in this
       revision's CI run (README). ``make crossings`` has not run with this loop.
   * - R11
     - The window opens eight slow stages after R while the comparator samples two stages after
       F, with the replica still integrating.
     - corner spread
     - The window closes at W, rb_cmp evaluates on ev 4 ns later on the frozen node, and the
       precharge and the auto-zero start from the strobe.
     - The search prints the window against T/2, the node's movement from W to the resolution
       and the strobe's delay at every corner (``cal``); benches/meas/decisions.ngs with its tests.
   * - R12
     - The replica's M1 is one schematic device against the filter's four drawn fingers: 9.5 to
       12.1% more gm.
     - corner spread
     - rb_rep drawn around the same rb_gm layout as rb_ota (layout/rb_gm.tcl), extracted in every
       bench.
     - ``signoff run signoff/rb_rep.toml`` (DRC, LVS, reg_pm at five corners, the planted slip
       rb_rep_load_gate caught by LVS); a KLayout XOR shows both cells equal below the rb_gm part.
   * - R13
     - ovr raised during a search let it run on and latch its last trial: balance at 40, ovr high
       from 4 to 7 us, code 58 kept valid with ready high.
     - wrong retained code
     - ovr aborts a search as pd_n does. The step counter and ready clear at the next clk edge,
       the trial code clears at once (its flip-flops are cleared by pd_n and not ovr), a search
       cannot finish under ovr, and valid stays low. A full search starts at the first edge after
       ovr falls.
     - Logic bench, case "ovr at step N": ovr raised in each of the ten steps of a search, held
       for four edges and for one, then a full search from code 32 checked code by code. It gave
       412 failures on the previous rb_cal and none on this one. ``flow`` reruns with the new
       clear timed as recovery and removal against strobe.
   * - R14
     - vrefp and vrefn move about -240 mV when the precharge releases.
     - about 0.2 to 0.5% of f0
     - Unity-gain buffers on both references, running only while calibrating, with no
       decoupling capacitor.
     - The search prints the precharge error and the references' deviation 5 ns before the
       release and before W at every corner (``cal``); the ``precharge`` bench at five corners.
   * - R15
     - The strobe reaches rb_cal 5.76 ns after the decision at ff_cold.
     - thin timing margin
     - rb_cmp's strobe chain lengthened to seven slow stages at 3.3 V.
     - Row strobe_margin (at least 10 ns at rb_cal's side of the shifters, every corner) on the
       ``timer`` bench; the search prints the margin at rb_cal's pins (``cal``).
   * - R16
     - ``make job`` stopped at once on a fresh clone, since it did not build the rb_ota layout,
       and then printed nothing for about 11 minutes.
     - a new user's first run fails
     - ``make job`` builds the logic netlist, the layout and its extraction, and prints a line as
       each phase starts and ends, with elapsed seconds, then the four figures.
     - ``make job`` in a fresh clone with an empty HOME: 252 s on 8 cores, code 34, 501.225 kHz,
       +0.245% and 10.99 us, the figures of the CI run (README).
   * - R17
     - The datasheet and README gave the previous loop's model agreement and vcm figures.
     - wrong published figures
     - Both from this revision's CI runs.
     - ``cal`` and ``enable`` benches (README, datasheet).

Review of the third plan
------------------------

W1, W2 and W4 are fixed in this release with the revised tuning loop, and W5 was fixed in the
previous one. W3 concerns the tracking mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Analog phases timed from clk's level: a 40% clock shorts the replica 120 ns before W.
     - breaks the duty independence
     - Every analog phase comes from the timer's opening, W and the strobe; clk's rising edges
       reach only the timer and rb_cal.
     - Row timer_duty; ``make enable-duty`` (enable at 40% and 60% at tt) and ``make sweep-duty``
       (README, Runs outside CI).
   * - W2
     - C_sc moves 150 mV in about 440 ns from 15 kohm taps and is 8 to 11 mV short at release.
     - corner spread
     - Reference buffers with about 3 kohm out.
     - The search prints the precharge error at release at every corner (``cal``).
   * - W3
     - Tracking with eight agreeing decisions toggles between two codes when the balance lies
       inside a step.
     - breaks f0 in tracking
     - A one-code dead band (tracking mode).
     - Open: the tracking mode is not built (``signoff/pending``, tracking_mode).
   * - W4
     - The corner budgets did not close, and two ramp sources would set the window by their
       ratio.
     - stretch row unreachable as planned
     - C_int with a fixed part for the load; one ramp source and one stack of cmim units for both
       the period and the window.
     - ``cal`` at five corners; the ``timer`` bench at five corners.
   * - W5
     - Separate hd3, job, noise and model benches each ran a whole-circuit search at every
       corner, and the model's planted fault reran one more: the whole CI took about 366 CPU
       minutes against 200.
     - CI cannot land on 2 cores
     - One search per corner (``cal``) feeds every calibrated figure, the mismatch samples run
       the lighter ``search``, every planted fault aims at a short bench, idle simulated time is
       cut, and rb_ota is simulated from its merged extraction.
     - The whole CI's CPU minutes, measured by GNU time in ``.ci/run``: 171.5 CPU minutes and
       26.0 minutes on 8 cores in the CI run of this release (README).
