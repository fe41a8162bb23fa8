rawley-biquad datasheet
=======================

rawley-biquad is a fully differential second-order Butterworth low-pass filter with a 500 kHz
corner, for the input of a microcontroller's ADC on IHP SG13G2. The filter is a Gm-C two-integrator
loop of four transconductors whose gm follows a tuning voltage linearly. At every enable a 6-bit
successive-approximation search sets that voltage from a replica transconductor and a
switched-capacitor reference clocked at 1 MHz, so the corner tracks process, supply and
temperature. The code is kept through power-down, so a wake-up skips the search. The analog path
runs from 3.3 V in sg13_hv devices, rppd and cap_cmim, and the calibration logic from the 1.2 V
core rail in sg13g2_stdcell.

Every figure below names the run that made it and whether it comes from the transistor
circuit with the extracted rb_ota (the four filter transconductors drawn and extracted, every
other block its schematic; the sign-off table calls these rows "on the schematic" for that
reason), or from the real-number model. "CI run" is the whole
``signoff run signoff/biquad.toml`` of the release, at the five corners of the table of operating
conditions and 12 mismatch samples at tt.

Block diagram
-------------

::

   ibias 10 uA -> rb_bias --ib--> 4 x rb_ota (filter)        rb_rep (replica)     rb_timer (ramp)
                   |  vcm, vrefp, vrefn, idac    ^ vtune           | i = gm * dV     | win, az, ev
                   v                             |                 v                 v
                rb_dac (rppd string) ------------+          rb_scres (C_int, integration node)
                   ^ b[5:0], bb[5:0] at 3.3 V                      | intp, intn
              rb_ls_up x 9 <-- code, pd_n, cal_on, clk_cal <-- rb_cal <-- rb_ls_dn x 2 <-- rb_cmp
                                                         (cmp, strobe)
   inp, inn --> rb_biquad (Gm1..Gm4, C1, C2) --> outp, outn (to the ADC)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda, vddc, vss
     - supply
     - 3.3 V, 1.2 V, 0
     - analog rail, core rail, common ground
   * - inp, inn
     - in
     - analog
     - differential input, common mode 1.5 to 1.8 V, driven from about 1 kohm per side
   * - outp, outn
     - out
     - analog
     - filtered output at common mode vcm, for 1 pF per side
   * - vcm
     - out
     - analog
     - vdda/2, for biasing the source
   * - ibias
     - in
     - about 0.8 V
     - 10 uA sunk into the pin from an external reference
   * - clk
     - in
     - 1.2 V
     - 1 MHz, duty 40 to 60%
   * - rst_n
     - in
     - 1.2 V
     - low clears the retained code and its valid flag
   * - en
     - in
     - 1.2 V
     - high enables, low is power-down
   * - recal
     - in
     - 1.2 V
     - a rising edge, or a high level at the first clock edge after en, requests a search
   * - ovr, code_in[5:0]
     - in
     - 1.2 V
     - pin code, applied in place of the search while ovr is high
   * - code[5:0]
     - out
     - 1.2 V
     - code in use
   * - ready
     - out
     - 1.2 V
     - high once the code has latched

All 1.2 V inputs are synchronous to clk and change away from its rising edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Range
     - Note
   * - vdda
     - 3.0 to 3.6 V
     - 3.3 V typical
   * - vddc
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Temperature
     - -40 to 85 C
     - junction
   * - Input common mode
     - 1.5 to 1.8 V
     - 1.65 V in every bench
   * - Input swing
     - 0.6 Vpp differential
     - at which HD3 is specified
   * - Clock frequency
     - 1 MHz
     - f0 scales about 1.3% per 1% of frequency
   * - Clock duty
     - 40 to 60%
     - the window is half a period timed from rising edges only; see Sensitivity
   * - ibias
     - 10 uA
     - 9 to 11 uA moves the code, not f0
   * - Load
     - 1 pF per side
     - 0.9 to 1.1 pF tested

The corners of the CI run are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V,
85 C), ff_cold (ff, 3.6 V, -40 C) and ff_hot (ff, 3.6 V, 85 C), with vddc at 1.08 V for ss and
1.32 V for ff.

Operation
---------

With rst_n and en high, the analog blocks start at the en edge. If no valid code is retained,
rb_cal starts a search: code 32 is applied at once, and eight decisions follow, one per clock
period, with steps of 16, 8, 4, 3, 2, 1 and 1. rb_timer first measures one whole clock period
on a ramp and then opens, in every period, a window of exactly half a period, timed from rising
edges only. In each window the replica discharges the precharged integration node with its
output current, and rb_cmp decides once the window has closed whether gm lies above or below
C_int / t_win, where C_int is everything on the node, built of cmim, MOS gate and fixed
capacitance in the shares of the filter nodes. The last decision only steps down, so the code ends
on the highest code below balance, and C_int is set so that the corners centre on 500 kHz. The code latches and ready rises about 11 us after en. The replica,
comparator and references are off outside the search.

With en low every analog block is off and the code is kept. The next rising en with a valid code
applies it at once and raises ready two clock edges later, with no search. A retained code is
valid at the temperature where it was set; recal must be raised after a temperature change (see
the retained-code table below). With ovr high, code_in is applied and no search starts. A search
that ovr interrupts is aborted as if en had fallen: the trial code and the step counter clear, and
no searched code is marked valid. A full search starts at the first clock edge after ovr falls.
While ovr stays high, ready rises for the pin code three clock edges after the abort, as in a wake.

Electrical characteristics
--------------------------

The corner frequency, searched code, HD3, rejection and model rows are from the cal bench of this
revision's CI run (2026-12-26, commit 24ac71c), which had not finished its other benches when this
was written. The vcm row is from the enable bench of the CI run of commit d824e69 (2026-12-26),
whose circuit is the same. The other rows are from the previous release's CI run, whose window was
the clock's high phase. Worst is the value closest to the limit over the five corners (or the
mismatch samples), with its corner, and margin is its distance to the limit.

.. list-table::
   :header-rows: 1
   :widths: 24 20 12 12 12 10 10

   * - Parameter
     - Condition
     - Limit
     - Typical (tt)
     - Worst
     - Margin
     - Source
   * - Corner frequency error after the search
     - -3 dB point against 500 kHz
     - +-6%
     - +0.27%
     - +2.99% (ff_cold)
     - 3.01%
     - extracted
   * - Corner frequency error, mismatch
     - 12 samples at tt, mean +-3 sigma
     - +-6%
     -
     - -3.44%
     - 2.56%
     - extracted
   * - Searched code
     - every corner
     - 2 to 61
     - 34
     - 8 (ff_cold)
     - 6 codes
     - extracted
   * - Q
     - fitted to the response
     -
     - 0.711
     - 0.704 to 0.719
     -
     - extracted
   * - DC gain
     - at the searched code
     -
     - -0.49 dB
     -
     -
     - extracted
   * - HD3
     - 0.6 Vpp differential at 50 kHz
     - -44 dBc
     - -72.9 dBc
     - -67.6 dBc (ss_cold)
     - 23.6 dB
     - extracted
   * - Rejection
     - gain at 50 kHz less gain at 2 MHz
     - 20 dB
     - 22.96 dB
     - 22.44 dB (ff_hot)
     - 2.44 dB
     - extracted
   * - Supply current, vdda
     - filtering, tt
     - 330 uA
     - 228.8 uA
     -
     - 101 uA
     - extracted
   * - Power-down current
     - vdda and vddc, ff, 3.6 V, 85 C
     - 2 uA
     -
     - 1.21 uA
     - 0.79 uA
     - extracted
   * - vtune span
     - code 63 over code 0
     - at least 3
     - 4.46
     - 4.45 (ss_cold)
     - 1.45
     - schematic
   * - Drain loop phase margin
     - broken at M3's gate
     - 45 deg
     - 62.5 deg
     - 61.2 deg (ff_hot)
     - 16.2 deg
     - extracted
   * - CMFB phase margin
     - node 2
     - 45 deg
     - 57.3 deg
     - 51.6 deg (ss_hot)
     - 6.6 deg
     - extracted
   * - Common-mode recovery
     - node 1 low, node 2 high
     - 5 us
     - 1.89 us
     - 3.13 us (ff_cold)
     - 1.87 us
     - extracted
   * - vcm during the search
     - largest deviation
     - 10 mV
     - 2.93 mV
     - 3.85 mV (ff_cold)
     - 6.15 mV
     - extracted
   * - Model against transistors
     - calibrated f0, model over transistors
     - +-3%
     - -0.05%
     - -2.74% (ff_hot)
     - 0.26%
     - model

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 34 30 10 12 14

   * - Interval
     - Condition
     - Limit
     - Typical (tt)
     - Worst
   * - Enable to code latched and output within 1%
     - en rising, 100 mV differential input step
     - 15 us
     - 10.99 us
     - 11.22 us (ff_hot)
   * - Wake-up with the retained code to output within 1%
     - en rising with a valid code
     - 5 us
     - 3.79 us
     - 3.94 us (ff_cold)
   * - Start-up from the rails
     - rails ramping with en high, reset release to output within 1%
     - 15 us
     - 10.50 us
     - 10.73 us (ff_hot)
   * - Code latched after en
     - search
     -
     - 10.99 us
     -

All from the CI run, with the extracted rb_ota.

Noise
-----

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise of the
analog core at the searched code with the replica and comparator idle, integrated over the band.
It is 674 uV rms at tt and 472 to 960 uV over the corners (CI run). By device group at a vtune of
140 mV at tt (``make noise-groups``, schematic rb_ota, 658 uV in all):

.. list-table::
   :header-rows: 1

   * - Group
     - uV rms
     - Share of the power
   * - loop A input pairs
     - 436
     - 44%
   * - loop A sinks
     - 352
     - 29%
   * - M1 (triode pair)
     - 215
     - 11%
   * - PMOS loads
     - 215
     - 11%
   * - loop A mirrors
     - 162
     - 6%

Loop A's noise reaches the output as its offset does, multiplied by (Vgs - Vth)/vtune of M1.

Sensitivity
-----------

Each step below is one whole search and AC run at tt with the extracted rb_ota (``make
sweep-ibias``, ``sweep-clock``, ``sweep-duty`` and ``sweep-load``, 2026-12-25), with the previous
loop, whose window was the clock's high phase; the duty steps do not apply to the revised loop,
whose windows the timer bench holds within 0.2% of half a period at 40% and 60% duty. The balance
code is the highest code at which the comparator still says up with the core held at a pin code.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Step
     - Searched code
     - f0 error
     - Balance code
   * - ibias
     - 9 uA
     - 38
     - +0.23%
     - 38
   * - ibias
     - 10 uA
     - 34
     - +0.24%
     - 34
   * - ibias
     - 11 uA
     - 30
     - -0.73%
     - 30
   * - Clock frequency
     - 0.98 MHz
     - 33
     - -2.33%
     - 33
   * - Clock frequency
     - 1.02 MHz
     - 35
     - +2.87%
     - 35
   * - Clock duty
     - 48%
     - 36
     - +5.57%
     - 36
   * - Clock duty
     - 52%
     - 32
     - -4.84%
     - 32

The rejection at 0.9 and 1.1 pF per side is 22.76 and 23.14 dB, at code 34 in both. The cap_cmim
corners at tt move f0 by +3.41% (wcs) and -2.34% (bcs), and the rppd corners by -0.43% and
-0.01% (``make crossings``, extracted rb_ota).

Retained code over temperature
------------------------------

A retained code holds the corner only near the temperature where it was searched, since gm
follows the carriers' mobility at a fixed vtune. With the code searched at 27 C at tt (code 34)
and kept, the model gives (``make model-temp``, model, block runs at each temperature, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Temperature
     - -40 C
     - 0 C
     - 15 C
     - 20 C
     - 27 C
     - 30 C
     - 35 C
     - 40 C
     - 85 C
   * - f0 error
     - +57.7%
     - +18.9%
     - +7.9%
     - +4.5%
     - +0.1%
     - -1.7%
     - -4.6%
     - -7.4%
     - -27.7%

The error stays within +-6% from about 18 to 38 C and within +-3% from about 22 to 32 C of the
27 C search, so a part whose temperature moves by more than about 10 C must be recalibrated (a
recal request, or en with recal high). 22 of the 26 temperatures in 5 C steps lie outside +-6%.

.. image:: f0_temperature.png

Real-number model
-----------------

A real-number SystemVerilog model (``rtl/rb_biquad_model.sv``) describes the DAC, the
transconductors, the filter, the replica and the comparator. Its parameters come from block runs
of the transistor circuit at the same corner, and rb_cal itself runs its search. The bench
``cal`` of this revision's CI run (2026-12-26, commit 24ac71c) compares its calibrated corner
frequency with the transistors' own search and AC run at every corner. At ff_hot the model's
search lands one code below the transistors' (45 against 46), 2.74% lower in f0, about one code
step:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, transistors
     - f0 error, transistors
     - Code, model
     - Difference
   * - tt
     - 34
     - +0.27%
     - 34
     - -0.05%
   * - ss_cold
     - 18
     - -0.42%
     - 18
     - +0.04%
   * - ss_hot
     - 55
     - -1.18%
     - 55
     - +0.03%
   * - ff_cold
     - 8
     - +2.99%
     - 8
     - -0.14%
   * - ff_hot
     - 46
     - +1.98%
     - 45
     - -2.74%

The model also runs what is too long for transistors. HD3 against amplitude at tt, at the
searched code 34 (``make model-hd3``, model, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Input (Vpp differential)
     - 0.1
     - 0.3
     - 0.6
     - 0.8
     - 1.0
     - 1.2
   * - HD3 (dBc)
     - -104.3
     - -85.2
     - -73.1
     - -68.1
     - -64.2
     - -61.0

At 0.6 Vpp the transistors give -72.9 dBc at tt (CI run). HD3 rises by 12 dB for each doubling of
amplitude, as a cubic does, and stays below -44 dBc up to 1.2 Vpp.

.. image:: hd3_amplitude.png

Over 1,000 searches at tt with the comparator's offset and the replica's residual gm error after
the auto-zero drawn at random (``make model-draws``, seed 1, model), the code lands on 33 to 35
and f0 spreads by 0.60% per sigma, from -2.41% to +2.74%. The two sigmas (1 mV and 0.5%) are the
design's budgets, not figures from a run. The transistors' 12 mismatch samples spread by 1.1%
per sigma (CI run), since they also draw the filter's own transconductors and capacitors.

The search at tt, from the transistors' run of the cal bench, with the trial code and the
integration node's residue:

.. image:: search_tt.png

The calibrated responses at the five corners, from the same runs:

.. image:: response_corners.png

Calibration logic
-----------------

rb_cal is SystemVerilog, mapped onto sg13g2_stdcell, with two kit clock gates. Its
self-checking testbench runs it in Icarus with the model's DAC, replica and comparator as its
analog, and passes with no failure and no unknown output after reset (CI run). Through the kit's
stock OpenROAD flow (``make flow``, the CI run's ``flow`` bench) it places and routes in 3,690 um^2
of cell area on a die of about 141 by 141 um, with no routing, antenna, slew, capacitance or
fanout violation. The kit's KLayout deck finds no violation on the final GDS apart from its
density and coverage rules, which are left to chip level, where fill is added. With a 5% derate
the worst setup slack is 3.45 ns (slow, 1.08 V, 125 C) and the worst hold slack 0.12 ns (fast, 1.32 V, -40 C).

Layout
------

rb_ota, the filter's transconductor (20,095 um^2, 154.6 by 130.0 um), and rb_rep, the replica
(29,351 um^2, 160.6 by 182.7 um), are drawn around one rb_gm layout and pass the kit's DRC and LVS.
The triode pair is common centroid, and loop A's input pairs are interdigitated with dummies. Every
figure above marked extracted was taken with the first routing of rb_ota, whose extraction added
0.7 pF to node 1 and 0.55 pF to node 2, and with the replica's schematic, with parallel fingers
merged into one device each. The present routing carries 38 to 47 fF less wiring on each output.

.. image:: rb_ota_layout.png

.. image:: rb_rep_layout.png

Limits not met
--------------

The stretch row of +-3% on the corner frequency is met at every corner with the revised tuning
loop (-1.18% at ss_hot to +2.99% at ff_cold in the cal runs of 2026-12-26), and so is the HD3
stretch row of -50 dBc. The design's own budgets that are not met are listed with their best
figures in the README and in ``signoff/pending``: the PMOS load mismatch (4.4% of the signal
current per sigma against 1%), vtune settling (46 to 62 ns against 25 ns) and loop A's gain at
500 kHz (19.4 dB at ss_hot against 20 dB). None of them fails a row of the specification.
