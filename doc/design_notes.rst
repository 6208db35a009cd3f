Design notes
============

Eskel is a driver, a cascode core and a two-segment autotransformer on the RF path, with a
replica, a trim DAC, a comparator and a SAR that set the core's quiescent current at power-up.
These notes give each block as it stands, why its sizes are what they are and the run behind
each figure, and end with the design failures in one table.

* The CI run is ``signoff run`` of signoff/eskel.toml and signoff/pa_core.toml in .ci/run on
  commit 71c0adc, with pa_core as its merged extraction (the extracted core) and every other
  block as its schematic.
* Design runs are the targets of design/design.mk, on the schematics (design/runs.toml), and
  of model/model.mk, on the extracted core.
* Scratch runs were made on copies of the cells while a size was chosen, and were not kept.

Driver
------

The driver is an lv common-source pair (360 um, ng 60, 18 mA a side) under hv cascodes of 12
cells of 120 um a side, whose gates sit on VDD_PA_REF. Each drain has a 0.75 nH tank of Q 10
to VDD, damped by an rppd of about 1 kohm, that resonates the core lv gates behind their
coupling MIMs. Each input has a 50 ohm rppd termination and a 3.7 pF MIM, and the gates are
fed from NBD through about 5 kohm. bias mirrors NB into a driver replica of one twentieth of a
side.

* The cascode takes the tank swing, so the lv drain stays far inside its 1.8 V bound.
* The cascode is 1440 um because its gate is only 1.4 V at the slow corners. With 480 um the
  lv drain fell into triode at the current peaks and the drive compressed at ss_hot (table
  under "Core and neutralization"). It is split into 120 um cells, as the core is.
* The driver drives the lv gates only, because coupling into the hv gates loaded its tank.

In the CI run the driver's lv drain peaks at 0.54 to 0.83 V and its tank at 1.98 to 2.58 V, and
the sources deliver 3.77 to 3.86 dBm at the top drive.

Core and neutralization
-----------------------

Each side is 20 lv cells (w 120 um, ng 20, l 0.13 um) under one hv device of 60 cells of
120 um (l 0.45 um). Every finger of the core, the replica and the VG generator is 6 um wide.
Both hv gates share vcas, fed from VDD_PA_REF through about 140 ohm and held by 38 pF (five
MIM units of 71.6 um). Each lv gate takes the drive through three 66.4 um MIMs (about 20 pF
against about 4 pF of gate) and its bias from VG through about 1.5 kohm.

* hv cells. The kit's hv model puts about 35 ohm of gate resistance in series with every
  instance, whatever its width, so one wide instance sees an RC of about 190 ps at its own
  gate (a 1200 um device drove its current peak 56 ps after its gate peak). With 120 um cells
  a static cascode passes the full current, and the trim sees the core's own cascode bias.
* hv width. At ss_hot the hv gate is at 1.4 V, and with 3600 um a side the lv drain fell to
  85 mV at the current peak. The scratch large_signal runs at ss_hot below chose the core and
  driver cascode widths (schematic).
* lv cells. The kit draws one length error (2 nm sigma) for each lv instance, however wide,
  which gave 2.5% sigma between two 468 um devices. Twenty cells let the replica match the
  core's average.
* Feeds. The gate feed lets the gate mean recover from a drive step in about 36 ns, and a
  1.2 kohm feed left only 63 deg of VG loop margin at tt. The cascode feed returns vcas within
  about 5 ns.

==============  ==============  =====================  ==============  ================
Core hv a side  Driver cascode  Other change           psat            Drain efficiency
==============  ==============  =====================  ==============  ================
3600 um         480 um          none                   13.6 dBm        16.9%
3600 um         480 um          EMF 0.5 and 0.7 V      14.6, 15.0 dBm  18.8, 19.7%
7200 um         480 um          tap MIM 40 um          14.4 dBm        17.8%
7200 um         480 um          driver lv 480 um       14.8 dBm        18.8%
3600 um         1440 um         none                   15.8 dBm        21.4%
7200 um         960 um          tap MIM 40 um          17.8 dBm        26.5%
7200 um         1440 um         tap MIM 40 um          18.3 dBm        28.0%
==============  ==============  =====================  ==============  ================

``make core-half`` (R1) drives one side with an ideal 0.5 V gate drive at 3.0 GHz into its
real tap load, with the VG loop closed at code 16 (schematic). It gives 120.9 mA of
fundamental drain current and 19.00 dBm for both sides at tt (tap peak 2.29 V, lv drain peak
0.78 V), and 93.7 mA and 16.87 dBm at ss_hot (1.99 V, 0.66 V), against the plan's 110 and
85 mA.

Neutralization
~~~~~~~~~~~~~~

The drawn hv rows couple each tap to its own cascode node by 1.04 pF, mostly in the Metal1
and Metal2 of 1,200 hv fingers a side. Across a cascode whose current lags its gate by τ, a
capacitance C gives the drain a conductance of about −ω²·C·τ, about −20 mS for 1 pF at 3 GHz
(by hand). On the extracted core \|S22dd\| reached 1.017 to 1.020 from 2.8 to 3.0 GHz with
\|S12dd\| under 0.0003. Two cross-coupled MIMs of 25.5 um (about 0.98 pF), XCnt_p from TAP_N
to x_p and XCnt_n from TAP_P to x_n, cancel it for the differential signal. The schematic has
no row coupling and stays stable with the MIMs alone. small_signal at tt gave these figures
with pa_core's layout key, and in the last column with ``--schematic``.

======================  ================  ===============  ===================
small_signal, tt        Extracted, bare   Extracted, MIMs  Schematic with MIMs
======================  ================  ===============  ===================
gain at 3 GHz           20.93 dB          19.66 dB         20.25 dB
K, lowest               −25.0 at 2.8 GHz  281.4            306.2
mu, lowest              −9.63 at 2.8 GHz  1.023            1.028
common-mode reflection  0.942             0.947            0.938
======================  ================  ===============  ===================

The MIMs cost 1.3 dB of gain at 3 GHz and 0.5 dB of psat at ss_hot (19.93 dBm in the CI run
before them, 19.39 dBm in the CI run), and they brought the lv Vgd peaks back under 1.6 V. The
extracted core's gain peaks at 21.99 dB at 3.30 GHz with a 3 dB band from 3.0 to 3.6 GHz
(small_signal at tt, CI run), and re-centring it is pending (band-centre).

Autotransformer and output network
----------------------------------

Each output half is an autotransformer2, a lumped two-segment half coil with the
specification's Lm 0.8 nH, k 0.7 and Q 10 at 3 GHz. The interwinding capacitance (140 fF) is
an upper estimate for coplanar strips in oxide. The segment coupling kp 0.5 is the mutual
inductance of two adjacent turns of the reference coil over their self inductance (0.48 to
0.51 by Neumann sums). The halves are mirrored about the centre taps, which are the only load
on VDD_PA.

measure/transformer.py compares the simulated input resistance, looking in from 50 ohm, with
the closed forms of the same network (CI run). They agree to 6.9e-8%. One segment gives
8.1457, 7.3734 and 6.9947 ohm at Q 5, 10 and 20, and two segments 6.0266, 5.6046 and
5.3972 ohm. The lossless two-segment limit, 3.7106 ohm, equals the published expression,
which catches a reversed winding that a closed form written from the same netlist would
follow (R10). The other published expressions are printed for reference only, because
equation (1) of "Parallel-Segmented CMOS Step-Up Autotransformer and Modeling" does not
describe its own one-segment network (O1). At the core's half load of 25 ohm the tap
impedance has a real part of 4.63 ohm. Tuned with 5.48 pF it becomes 7.14 ohm, the load
that each core half sees, and the coil passes 87.3% of the power.

Coil loss
~~~~~~~~~

The same bench gives the network's minimum insertion loss, the inverse of its maximum
available gain as in the reference paper: 0.51 dB with one segment and 0.42 dB with two, at
Q 10. The paper measured 1.21 and 1.54 dB on its 65 nm coils (Section III), with the
two-segment form the lossier. This network needs Q of about 2.7 to lose 1.54 dB.

We ran the whole circuit at ss_hot with the coil's Q lowered in a copy of circuits/
(``make coil-q``, large_signal only, extracted core, circuits of commit e410b83):

======  ==========  ================  ======
Q       psat (dBm)  drain eff. (%)    PAE (%)
======  ==========  ================  ======
10      19.39       35.7              31.1
5       18.20       26.9              23.2
3       16.66       18.8              15.9
======  ==========  ================  ======

The Q 10 line is the CI run on commit 71c0adc. At Q 3 the drain efficiency misses the
specification's 25%, so the design's efficiency margin at ss_hot holds only for a coil better
than the measured one. The specification fixes Q at 10, and no change was made for this.

The taps are tuned by 40 um MIMs together with the hv drain capacitance, which is why the
MIMs shrank from 50 um when the hv device grew to 7200 um. They meet at tune_cm, whose 10 ohm
to VSS damps only the tap common mode. The output bond wires add about 19 ohm of reactance a
side to the coils' load at 3 GHz. psat fell by 0.7 dB at tt and 1.0 dB at ff_cold when the
package was added (large_signal, schematic, before the neutralization), and the output
network is not tuned for them yet.

Bias and VG loop
----------------

The VG generator is a 1/100 copy of one core side (lv 24 um under hv 72 um) with its hv gate
on vcas, so its lv drain sits where the core's does. Its hv drain hangs from a pmos diode
(40 um by 1 um) 0.5 V under VDD_PA_REF. A copy of that diode and an nmos mirror (20 um by
2 um, cascoded by hv units on the IREF gate) sink the generator current from gen against I_B.
gen carries the dominant pole (two MIM units of 70.7 um), and a source follower (50 uA)
drives VG onto 5 pF. bias takes NB from pa_core's IREF diode, and its sink of 234 units
(0.9 mA) feeds a pmos mirror into the driver replica.

I_B comes from the DAC through a four-to-one mirror of 160 um by 2 um pmos units in weak
inversion. gen sits 0.28 V under VDD_PA_REF at ss_cold, where a pair of these units keeps 96%
of its current at 0.2 V of Vsd and 98% at 0.3 V, against 87% and 95% for a 20 um by 1 um pair
(scratch DC runs).

* The generator's hv drain must not hang from gen, which follows VG plus the follower's Vgs
  (0.69 V at ff_hot, 1.12 V at ss_cold). No level shift from a follower fits both corners.
* The mirrors back to gen are small because their poles sit in the loop.
* Every bias node that the trim depends on must settle before RST_N is released.

bias_loop measures the loop gain by double injection at code 16. In the CI run the phase
margin is 66.6 deg at tt and 63.6 (ff_hot) to 69.2 deg (ss_cold) over the corners, the
unity-gain frequency 6.47 (ss_hot) to 9.28 MHz (ff_cold), and the loop gain at 1 kHz 40.1
(ss_cold) to 51.9 dB (ff_hot).

Replica and reference copy
--------------------------

The replica is one tenth of both core sides together, 12 hv cells of 120 um on vcas over 40
lv cells of 12 um (ng 2) on VG, one for each core lv cell. Its current flows from VDD_PA_REF
through R_S, four 800 ohm rppd units in parallel, and V_SENSE is taken at the resistor
terminal.

IREF enters an hv diode stacked on an lv diode of 26 units (lv w 2 um, l 4 um under hv w 3 um,
l 0.45 um). The hv gate is the IREF pin and the cascode bias of the reference copy and of
every DAC cell, so their lv drains sit at NB at every corner and supply. The copy is 103
units into R_REF, five series groups of four units (1 kohm). The trim ends where V_SENSE
meets V_REF, which puts the core at 200 times IREF.

* 103 units, not 104. The replica's hv drain sits at V_SENSE, about 1.1 V, against 1.5 V at
  the taps, so it runs 0.6 to 0.9% below a tenth of the core. One unit short (0.96%) nulls
  that nearly constant offset at every corner, as a ratio of unit counts.
* 40 replica cells. With eight cells of 60 um the trim target had 2.33% sigma at ss_cold,
  1.85% of it from the replica's lv cells, 0.67% from the IREF diode, copy, R_S and R_REF,
  0.56% from the core lv cells and 0.15% or less from the hv devices (replica_ratio, 30
  samples, the other groups' mismatch off, scratch). Forty cells gave 1.44% (scratch).
* The IREF pin sits at NB plus one hv Vgs, 1.03 V (ff_hot) to 1.32 V (ss_cold) in ``make
  replica-ratio``, so the reference source must hold its current up to 0.08 V under
  VDD_PA_REF at ss.
* V_SENSE and V_REF each carry an equal 5 pF MIM, so the comparator's kick is common mode
  (R4).

``make replica-ratio`` holds code 16 and reads the replica and copy currents through
follower-held copies of R_S and R_REF (schematic). Over the five corners and six supply ends
the copy is within −0.18 to +0.08% of 103/26 IREF, the replica ratio is 0.09907 to 0.09939,
and the target, the core current at which V_SENSE meets V_REF, is 19.94 to 19.97 mA, −0.16 to
−0.31% from 200 times IREF. Run again on commit 67d31c6, with the IREF pin voltage added to its
printout, it gave the same copy and ratio figures and a target −0.16 to −0.30% from 200 times
IREF.

Trim DAC
--------

Each DAC cell is made of IREF units, each with a switch (w 2 um, l 0.13 um) under its own hv
cascode unit on the IREF gate, so every lv unit sees the same drain voltage. The weights are
unit counts with m on the kit device. Copies made with m share one mismatch draw, which is
pessimistic for the sum of a cell.

===================================  ================  ===============
Cell                                 Units             Current
===================================  ================  ===============
IREF diode                           26                100 uA
reference copy                       103               396 uA
DAC base, always on                  72                277 uA
DAC bits 4 to 0                      32, 16, 8, 4, 2   7.7 uA an LSB
half-LSB cell, on with ROUND         1                 3.85 uA
follower bias, comparator tails      13, 26, 26        50, 100, 100 uA
driver sink in bias                  234               0.9 mA
===================================  ================  ===============

Code 16 sinks 104 units, four times IREF, and the output mirror divides by four, so I_B is
IREF at code 16. The half-LSB cell turns on at DONE and rounds the result.

``make held-codes`` holds every code for 1 us and reads the core current over the last 60% of
each hold (schematic). Code 16 gives 19.34 mA (ss_cold) to 20.16 mA (ff_hot), 19.98 mA at tt.
Codes 0 and 31 sit −31.9 to −32.3% and +30.0 to +30.8% from code 16 (13.56 and 26.06 mA at
tt), and every step lies within 0.982 to 1.019 of the mean step (both at ff_hot).
``make held-codes-mismatch`` (five samples at ss_cold, schematic) puts code 16 at 17.57 to
20.17 mA, the span at −31.2 to −32.6% and +29.6 to +31.2%, and the steps at 0.82 to 1.05 of
the mean. On the extracted core the model bench's held-code run at tt (CI run) fits 13.54 mA
at code 0 and 0.403 mA a code, with no code more than 0.057 LSB off that line.

Comparator
----------

Two resistively loaded nmos pairs ahead of a StrongARM latch give a gain of 18 to 50 and
divide the latch's own offset of 3.62 mV sigma. The first pair is 80 um by 0.5 um (about
0.8 mV sigma), the second 40 um by 0.5 um, both with 7 kohm loads and 100 uA tails of IREF
units, so no current follows the input common mode. The loads go to VDD_PA_REF because the
inputs sit 0.4 V under that rail, and the first pair keeps a gain of 4.1 to 7.7 from 0.95 to
1.25 V of common mode at every corner (scratch DC runs). Two inverters on each latch output
keep the SR latch's state-dependent load off the StrongARM.

At ff_hot and 1.2 V the trip point spreads 1.72 mV sigma over ten samples (−2.0 to +3.4 mV),
and the kick on V_SENSE is 1.3 mV (``signoff sim design/runs.toml comparator_trip --corner
ff_hot --at cm=1.2 --samples 10``, schematic). ``make comparator-trip`` bisects to the trip
point from decision 0 and from decision 1 at 0.95 and 1.25 V of common mode (schematic). At
every corner both approaches end on the same 16 uV step, so the latch shows no hysteresis,
and the trip point is within 0.008 mV of zero. The delay is 0.30 to 0.36 ns at the fast
corners, 0.46 to 0.50 ns at tt and 0.76 to 0.85 ns at the slow ones, and the kick on the
inputs 1.14 to 1.31 mV, 0.73 to 0.76 mV and 0.42 to 0.59 mV.

Trim logic and its flow
-----------------------

trim_sar (logic/trim_sar.sv) searches from code 16, MSB first, on DECISION, and raises ROUND
and DONE at the end. OUT_OF_RANGE rises with DONE when all five decisions agreed, so the code
ended at 0 or 31. Under override ROUND follows OVERRIDE_ROUND, so a tester that writes back
the trimmed code with ROUND high gets exactly the trimmed current. DONE is low under override
and stays low after the release until the restarted search ends. The release loads code 16
and clears ROUND.

The self-checking bench (logic/trim_sar_tb.sv) trims against the model's code-to-current
relation with a comparator that decides with ROUND low 1 ns after STROBE. It runs every target
code, the override at each of the 30 search cycles with codes 0 and 31 and ROUND both ways, the
write-back of every trimmed code, reset at every phase of every bit, and STROBE and DONE
against a reference at every clock step. The reset test (logic/trim_sar_reset_tb.sv) asserts
RST_N with the clock running and the inputs known and unknown. In the CI run the bench made
80,235 checks with no failure and two listed misses, and the reset test left no output unknown.

* The listed misses are dies whose right code is exactly 0 or 31. The search never compares
  those codes, so it cannot tell such a die from one beyond the range, and OUT_OF_RANGE
  rises. The datasheet states it.
* The planted fault override_release_keeps_code gives 180 failures.

logic/flow/run_flow.sh runs the kit's stock OpenROAD flow on trim_sar (logic/flow/config.mk
and trim_sar.sdc), repaired at the slow and fast corners, and times the routed result with
OpenSTA at each Liberty with a 5% derate, read back by timing the worst path with and without
it. The SDC bounds DECISION to 50 ns after the clock and the outputs to 20 ns before the next,
and leaves the tester pins and RST_N unchecked for hold, because they pass two-flop
synchronisers. The flow places 113 cells (1,903 um², 21 flip-flops) in a 109 by 109 um block
in about 45 s on two threads. In the CI run setup slack is 48.5 ns (slow) and 49.4 ns (fast),
hold slack 0.295 and 0.125 ns, the derate reads back 5%, and routing has no violation. Both
corners use the flow's one nominal parasitic extraction, and the slow Liberty is
characterised at 125 C, beyond the specification's 85 C.

Real-number model
-----------------

model/eskel_model.sv models the stage at 3.0 GHz from the differential input amplitude into
100 ohm to the differential output amplitude into 50 ohm.

* AM-AM. The gain expands from G_ss by G(v) = G_ss (1 + (X − 1) s), with
  s = (v/v_x)^n / (1 + (v/v_x)^n), and u = G(v) v is limited by a Rapp curve,
  v_out = u / (1 + (u/v_sat)^2p)^(1/2p). A Rapp curve alone cannot follow the class-AB stage,
  whose gain rises by about 7 dB before it compresses.
* AM-PM. The phase moves by k_x degrees per dB of expansion and k_c per dB of compression.
* Trim. I = k_die (I_0 + I_lsb (code + ROUND/2)), with k_die 1 for the fitted die.

The model bench (measure/model_bench.py) runs the large_signal drive sweep and
benches/held_codes.sp through the corner's header and netlist, fits AM-AM by least squares on
the output power in dB over the 13 levels, the AM-PM slopes by linear least squares and I_0 and
I_lsb by a line through the 32 codes. It then runs the model in Icarus at the transistors' 1 dB
compression input, interpolated between levels, and prints the gap as p1db_error_db, or
compression_max_db and the parameters only where the sweep has no 1 dB point. The planted fault
driver_tank_in_microhenry must pull the fitted gain under the own row model_gain of 14 dB, and
gave −18.77 dB in the CI run.

At tt in the CI run the fit gave G_ss 20.02 dB, 0.060 dB rms of AM-AM error (0.115 dB at the
worst level) and 6.4 deg rms of AM-PM error. The model's OP1dB is 21.33 dBm against the
transistors' 21.37 dBm, 0.037 dB apart. ``make model-corners`` writes the fit at every corner
into doc/model_parameters.rst. It gave 0.037 dB (tt), 0.001 dB (ss_cold) and 0.010 dB
(ff_cold) at the 1 dB input, 0.046 to 0.060 dB rms of AM-AM error, and G_ss from 16.50 dB
(ss_hot) to 23.29 dB (ff_cold). ss_hot and ff_hot have no 1 dB input ("Top drive and the lv
gate bound"). ``make model-curves`` draws the tt fit over 46 dB of input power beside the
transistors' levels (doc/model_curves.png). The fitted expansion limit (16.1 dB) lies far
above the transistors' 7.2 dB, because compression already bends the curve where the
expansion would still rise. The parameters are a fit, not device figures.

Package, decoupling and stability
---------------------------------

benches/lib/package.inc puts one uncoupled bond wire of 1 nH and 0.1 ohm on every supply,
ground and RF pin, with the supplies, sources and load on the board side. VSS has a single
wire, so every supply's return passes 1 nH. A PA package would normally ground the die through
several wires or down-bonds, and we kept the single wire as the harder case. The trim bench
ties the pads directly. A scratch copy of it with the package ended at the same code at tt and
ff_hot, within 0.10 mA, and took 35 to 77% longer.

With bare bond wires the circuit oscillated in common mode. The core's common-mode current
moves on-chip VSS, the driver sees that as gate drive, and its tank feeds the core gates.
Every supply therefore has damped decoupling in 75 um MIM units (about 8.44 pF), 0.37 mm² in
all, and the tap tuning MIMs meet at tune_cm with 10 ohm to VSS.

==========  =====  =====================  =============================  =======
Node        Plain  Damped units           Resistors                      Total
==========  =====  =====================  =============================  =======
VDD_PA      12     36, six groups of 6    six of 10 ohm, 1.7 ohm in all  405 pF
VDD         0      12, four groups of 3   four of 20 ohm, 5 ohm in all   101 pF
VDD_PA_REF  2      4, two groups of 2     two of 10 ohm, 5 ohm in all    51 pF
tune_cm     0      two tuning MIMs        one of 10 ohm
==========  =====  =====================  =============================  =======

The reasons come from scratch small-signal decks on the schematic.

* Decoupling VDD_PA alone made the common mode worse, because the driver and bias rails were
  left floating on their own wires, and every supply needs damped units.
* A plain MIM on VDD shorts the driver tanks' common mode at 3 GHz, and the loop through the
  VSS wire then has gain near the carrier. Every VDD unit sits behind a resistor, 5 ohm in
  all, because 1 ohm still left 0.95 at ff_cold.
* The tune_cm resistor leaves the differential gain unchanged and halves the peak
  common-mode impedance at the taps. 5 ohm left 14 ohm at 2.87 GHz, and 20 or 40 ohm let the
  peak move to 3.3 to 3.5 GHz at 13 to 17 ohm.
* The VDD_PA pad dipped 0.21 V after a drive step at ff_cold, set by the 405 pF against 2 nH.
  Halving the dip would take about four times the capacitance.
* With VSS at 0.25 nH the reflection was still 1.42 without decoupling, and 0.94 at ff_cold
  with a partly plain network. We do not rely on a lower ground inductance.

Stability
~~~~~~~~~

measure/bench_small_signal.py runs the trim deck, then the S-parameters with the trimmed code
held and the package in place. Beside the gain and the differential K it prints mu_min, the
lower of the differential mu and mu' from 0.5 to 12 GHz (row stability_mu), and the largest
common-mode reflections from 10 MHz to 12 GHz with a floating 50 ohm load. cm_out is the
output's, with the inputs on their 50 ohm sources, cm_in the input's, cm_reflection_max the
larger of the two (row common_mode_stability, at most 1), and cm_return_min the smallest
distance of the output's from +1.

The floating load leaves the output common mode open, a reflection of +1. With every other
mode on its reference impedance, the loop that this open closes is exactly the output
common-mode reflection, so the circuit cannot oscillate through it while that reflection
stays below 1. An input reflection below 1 with the floating load in place then holds for any
passive common-mode source. The limit of 1 is that boundary, and we took no margin off it,
because the bond wires alone bring a nearly lossless reflection toward 1 at 12 GHz. The
common-mode sweep is logarithmic at 100 points a decade, because the supply loops resonate
between 0.15 and 0.5 GHz with a Q near 10. small_signal in the CI run gave:

=========  ====  ========  =====  =====  =====  ======  =====  =================
Corner     Code  Gain      K      mu     mu'    CM out  CM in  CM return
=========  ====  ========  =====  =====  =====  ======  =====  =================
tt         15    19.66 dB  281.4  1.023  1.250  0.947   0.886  0.395, 2.69 GHz
ss_cold    17    21.64 dB  301.9  1.023  1.243  0.948   0.888  0.423, 11.7 GHz
ss_hot     15    15.98 dB  575.6  1.023  1.275  0.946   0.876  0.359, 2.63 GHz
ff_cold    16    22.83 dB  152.6  1.023  1.234  0.947   0.893  0.425, 11.7 GHz
ff_hot     15    18.22 dB  259.6  1.023  1.255  0.946   0.885  0.356, 2.69 GHz
=========  ====  ========  =====  =====  =====  ======  =====  =================

* mu and mu' are lowest at 12 GHz, where the output bond wires bring \|S22dd\| close to 1.
  That margin is set by a reactive reflection and says nothing of the core near the carrier.
  K is lowest at the gain peak, 3.3 to 3.4 GHz, and both common-mode reflections peak at
  11.7 GHz.
* The common mode is not unconditionally stable. Its mu with the differential ports
  terminated was 0.44 (ff_cold) to 1.04 (ss_hot) on the schematic (scratch deck), so a source
  with another common-mode impedance and an output with a common-mode path to ground could
  oscillate. The rows cover the floating load and any passive common-mode source.

Core-band margin
^^^^^^^^^^^^^^^^

small_signal also prints mu_core_min, the lower of mu and mu' from 2.5 to 3.5 GHz, and the own
row core_band_mu holds it to at least 1.1 at every corner. It is lowest at 2.5 GHz, the band's
lower edge (``signoff sim`` of small_signal, extracted core, on the branch that added it):

=========  ===========  ====================  ==========  ==========
Corner     mu_core_min  CM in the band, out   CM, in      \|Δ\| at K min
=========  ===========  ====================  ==========  ==========
tt         1.209        0.699                 0.252       0.083
ss_cold    1.256        0.666                 0.238       0.070
ss_hot     1.263        0.715                 0.206       0.068
ff_cold    1.161        0.668                 0.296       0.099
ff_hot     1.168        0.730                 0.270       0.101
=========  ===========  ====================  ==========  ==========

* The limit leaves room for the neutralization MIMs' tolerance. With both MIMs at 0.85 of
  their area (scratch copy), mu_core_min fell to 1.128 at ff_cold and 1.136 at ff_hot, so the
  margin over 1.1 is only about 0.03 there.
* Below the band, mu has a local minimum of 1.113 near 1.6 GHz at tt, on the output side. No
  row judges it, and the locked row stability_mu covers it with its limit of 1.
* The planted fault neutralization_own_side puts each MIM on its own side's cascode node, in
  the schematic and the drawing alike (the faulted layout is DRC-clean and matches its
  schematic). mu_core_min falls to −13.4 at tt and −9.8 at ff_cold, and K to −466 at 2.2 GHz.
  The core-band common-mode reflection does not move, because the common mode sees own-side
  and cross coupling alike, so no row is placed on it.

Drive sweep and device stress
-----------------------------

One drive sweep
~~~~~~~~~~~~~~~

large_signal trims, then steps its drive after DONE through thirteen levels from 5 mV to
0.7 V of source EMF a side, with 1 ns edges and holds of 10 ns (5 and 10 mV), 15 ns (30 and
60 mV), 20 ns (0.1 to 0.16 V, where the gain expands and follows the core bias and the bond
wires) and 14 ns above. Each level is read on its last ten periods, the top one 207 ns after
the onset. psat is the largest settled output, with drain efficiency and PAE read at that
level. The same sweep gives op1db against the small-signal gain (the row op1db) and against
the peak gain, and the device peaks. measure/stepped.py reads every stepped record.

The sweep replaced a four-level large_signal (0.35 to 0.7 V) and a thirteen-level compression
bench. Side by side on the extracted core (``signoff sim signoff/eskel.toml large_signal
--corner C``) the thirteen levels gave psat 0.004 dB under the four at tt (21.415 against
21.420 dBm) and 0.011 dB under at ss_hot, with the efficiencies within 0.02 points, and op1db
at tt and compression_max_db at ss_hot equal to the compression bench's. Without the step from
no drive to 0.35 V in 2 ns the VDD_PA pad swings 0.053 V peak to peak at tt and 0.042 V at
ss_hot, against 0.112 and 0.076 V, and the hv Vds peaks are lower. ngspice took 300 s at tt
(57,716 points) and 248 s at ss_hot, against 226 s and 179 s.

* The slowest settling, 0.044 dB at tt, is at the expansion levels, where the output still
  rises from one ten-period window to the next at the end of the hold. It enters the op1db
  against the peak gain, not psat or the row op1db.
* The output phase against the input moves from −113.9 deg at 5 mV to −76.5 deg at 0.13 V
  and −121.8 deg at 0.7 V (tt).
* ``make window-length`` (L1) holds one step to 0.7 V for 600 ns (schematic). The output read
  21.49, 21.74, 21.76 and 21.76 dBm at 10, 100, 300 and 600 ns after the onset at tt, and
  19.30, 19.66, 19.70 and 19.70 dBm at ss_hot, so a read at 100 ns is within 0.04 dB.

The CI run gave these figures (extracted core).

=========  =====  =====  =====  =========  =========  =====  ===========  ===========
Corner     psat   Drain  PAE    Small-sig  Expansion  op1db  op1db, peak  Compression
           (dBm)  eff.   (%)    gain (dB)  (dB)       (dBm)  gain (dBm)   at 0.7 V
=========  =====  =====  =====  =========  =========  =====  ===========  ===========
tt         21.42  40.83  36.01  20.01      7.17       21.37  20.27        2.42 dB
ss_cold    20.64  41.41  36.72  21.95      5.70       20.50  19.32        5.16 dB
ss_hot     19.39  35.74  31.07  16.48      6.21       none   18.08        0.94 dB
ff_cold    22.73  42.79  37.90  23.27      6.82       22.63  21.58        4.31 dB
ff_hot     21.93  39.53  34.56  18.61      7.72       none   20.79        0.47 dB
=========  =====  =====  =====  =========  =========  =====  ===========  ===========

Top drive and the lv gate bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rated drive ends at 0.7 V of EMF a side (3.9 dBm available from the two sources), and
the bound is the core lv gate. The kit's model card gives sg13_lv about 1.6 V across its
gate. At ss, −40 C with VDD at 1.32 V the VG loop sets a higher gate bias while the driver
swings more, and driven up to 1.0 V, large_signal at ss_cold_high (``make crossings``,
schematic) put the core lv Vgs at 1.617 V. The output rose only from 22.84 dBm at 0.7 V to
22.92 dBm at 1.0 V. Ending the sweep at 0.7 V lowered psat by 0.06 to 0.11 dB at the five
corners (CI run of that revision, schematic).

At ss_hot and ff_hot the stage does not compress by 1 dB below its small-signal gain before
the rated drive. The sweep up to 0.7 V compresses by at most 0.94 dB (ss_hot) and 0.47 dB
(ff_hot), so large_signal prints compression_max_db there in place of op1db_dbm, and the model
bench has no 1 dB input to compare at. The neutralized core has less small-signal gain at the
hot corners (15.98 dB at ss_hot against 17.82 dB before), so its large-signal gain stays
within 1 dB of it up to the rated drive. On the schematic before the neutralization the point
was found at all five corners (19.52 dBm at ss_hot). Against the peak gain it is reached at
every corner. The drive is not raised past 0.7 V because of the lv gate bound, no other
attempt has been made, and the stretch row op1db stays pending (op1db-hot-corners).

Device stress
~~~~~~~~~~~~~

large_signal prints the peak terminal voltages over the sweep (CI run, in volts). The lv
bounds are 1.6 V across the gate and 1.8 V across the channel (90% of the lv BVDSS of at
least 2.0 V), and the hv bound is the card's 3.0 V. The hv drain-to-bulk voltage is the tap
voltage, bounded by the junction as the datasheet explains. Own rows hold every peak with a
bound to it at every corner (core_lv_vgs_peak to driver_vds_peak), and the supply crossings
are under "Benches and design runs". The tightest is the lv Vgs at ff_cold, 44 mV under its
bound.

=========  ======  ======  ======  ======  ======  ======  ==========  ===========
Corner     lv Vgs  lv Vgd  lv Vds  hv Vds  hv Vdg  hv Vdb  driver Vds  driver tank
=========  ======  ======  ======  ======  ======  ======  ==========  ===========
bound      1.6     1.6     1.8     3.0     3.0             1.8
tt         1.459   1.416   0.800   2.023   1.319   2.775   0.689       2.315
ss_cold    1.500   1.465   0.615   1.960   1.237   2.530   0.536       2.113
ss_hot     1.305   1.249   0.643   1.757   1.141   2.335   0.570       1.981
ff_cold    1.556   1.514   0.980   2.223   1.610   3.166   0.813       2.583
ff_hot     1.382   1.489   0.976   2.051   1.426   2.974   0.831       2.482
=========  ======  ======  ======  ======  ======  ======  ==========  ===========

Mismatch and trim
-----------------

The trim bench powers up eskel with the logic co-simulated and reads the core current after
DONE. In the CI run:

=========  ====  ========  =============  ==========  ========  ===============
Corner     Code  Iq        Iq at code 16  VDD_PA_REF  VDD       Quiescent power
=========  ====  ========  =============  ==========  ========  ===============
tt         15    19.78 mA  19.98 mA       3.26 mA     30.80 mA  71.38 mW
ss_cold    17    19.92 mA  19.34 mA       3.28 mA     25.14 mA  59.53 mW
ss_hot     15    19.77 mA  19.97 mA       3.25 mA     23.65 mA  57.67 mW
ff_cold    16    20.10 mA  19.90 mA       3.32 mA     35.42 mA  84.07 mW
ff_hot     15    19.95 mA  20.16 mA       3.30 mA     36.20 mA  84.81 mW
=========  ====  ========  =============  ==========  ========  ===============

The locked mismatch rows draw 30 fixed-seed samples at every corner. Every sample is inside
the specification's 18.8 to 21.2 mA and inside our own goal of ±4% (19.2 to 20.8 mA). Sigma
is the sample sigma of the trimmed currents, and the current before trim is read at code 16.

=========  ===================  =======  ===================  ========
Corner     Trimmed, 30 samples  Sigma    Before trim          Codes
=========  ===================  =======  ===================  ========
tt         19.30 to 20.67 mA    0.31 mA  17.41 to 22.12 mA    10 to 22
ss_cold    19.47 to 20.62 mA    0.29 mA  16.63 to 21.48 mA    11 to 25
ss_hot     19.44 to 20.47 mA    0.29 mA  17.44 to 22.21 mA    10 to 22
ff_cold    19.47 to 20.49 mA    0.28 mA  17.25 to 21.96 mA    10 to 23
ff_hot     19.44 to 20.56 mA    0.31 mA  17.71 to 22.25 mA    10 to 22
=========  ===================  =======  ===================  ========

Besides the replica ("Replica and reference copy"), the comparator (about 0.4%) and the
half-LSB quantization (±0.96%) take the budget. ``make iref-step`` (R5) steps IREF from 100 to
101.94 uA in quarter-LSB steps at tt (schematic). The code stays at 15 and the trimmed current
goes from 19.78 to 20.16 mA, 1.1% under 200 times IREF at every step, because the DAC and the
reference copy both follow IREF. The drawn sense-branch wiring leaves the trimmed code
unchanged (layout notes, "Sense branch resistance").

Trim-code histogram through the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-histogram`` (model/model.mk) trims 30 fixed-seed samples at tt on transistors with
pa_core extracted, then 300 model dies through the real trim_sar in one Icarus run (7 min
26 s with ``MODEL_JOBS=2``, almost all in the samples). measure/trim_histogram.py turns each
sample into a die factor (iq_pretrim_ma over the model's code-16 current with ROUND low) and a
target offset (iq_ma less the model's trimmed current for that die), which holds what the
model does not carry, such as the comparator offset. Both are fitted by normal distributions,
and the dies are drawn from them independently with seed 1. A missing, garbled or unfinished
sample stops the record. The trim parameters come from the tt record of ``make
model-corners`` where one exists, else from the last signoff run's, else from the model's
defaults, and the record prints which. The run below used ``make model-corners`` (13.540 mA
at code 0, 0.4032 mA a code).

===========================  =========================  ===================
Figure                       Transistors, 30 samples    Model, 300 dies
===========================  =========================  ===================
die factor, mean and sigma   1.0003, 0.0627
target offset                −0.042 mA, 0.366 mA sigma
current before trim          20.00 mA, 1.25 mA sigma    19.87 mA, 1.16 mA
trimmed current              19.95 mA, 0.311 mA sigma   19.96 mA, 0.377 mA
trimmed current, range       19.30 to 20.67 mA          18.71 to 20.94 mA
outside 18.8 to 21.2 mA      0                          1
OUT_OF_RANGE                 0                          0
final codes                  10 to 22                   8 to 26
===========================  =========================  ===================

.. image:: trim_histogram.png

Every die's code from the logic equals that of the relation's closed form. The die outside
the window drew a target offset of −1.17 mA, 3.1 sigma below the mean. The offset is the
difference of two quantized currents, and the model run quantizes again, so the record errs
wide (0.377 mA of trimmed sigma against the samples' 0.311 mA). The factor and offset are
correlated by −0.195 in the samples, which the independent draw leaves out. The locked
mismatch row stays the figure that gates.

Benches and design runs
-----------------------

The schematics give no junction areas, because the kit's MOS wrappers compute them from w and
ng. Wire loads on the RF and bias nets are estimated capacitors in each schematic cell. pa_core
has none since it was drawn, because LVS refuses ideal elements, and its extraction holds
15.5 pF of wiring in their place. d_cosim with Icarus cannot run a second transient in one
ngspice session, so the RF benches drive after DONE inside the trim's transient, and the
small-signal bench runs the trim and then the S-parameters as two decks.

The design runs keep their printed figures in build/design/TARGET.txt (design/design.mk, all
with ``make design-runs``) or build/model (model/model.mk).

===================  ==========================================  ==========================
Target               What it runs                                Figures under
===================  ==========================================  ==========================
core-half (R1)       one core side, ideal gate drive             Core and neutralization
held-codes           every code held 1 us, five corners          Trim DAC
held-codes-mismatch  the same, five samples at ss_cold           Trim DAC
replica-ratio        code 16 held, corners and supply ends       Replica and reference copy
iref-step (R5)       the trim at tt, IREF stepped by one LSB     Mismatch and trim
psat-tmax (R8)       large_signal beside a copy with 2 ps steps  below, failing
late-pa (S1)         the trim with VDD_PA and VDD_PA_REF late    below
comparator-trip      trip point from both decisions              Comparator
crossings            five benches at the supply crossings        below
window-length (L1)   one drive step held 600 ns                  One drive sweep
model-corners        the model bench at every corner             Real-number model
model-curves         the tt fit over 46 dB of input power        Real-number model
trim-histogram       30 samples, then 300 dies in the model      Trim-code histogram
coil-q (X11)         large_signal at ss_hot, coil at Q 5 and 3   Coil loss
===================  ==========================================  ==========================

``make psat-tmax`` fails. Since the package was added, the 2 ps copy stops at 5.0728 us, 73 ns
after the onset, with "Timestep too small" on the middle node of the VSS bond wire, after
168,398 points, whether its grid source toggles or stays flat. The cause was not found. In its
place we read the CI bench's own steps over the RF window. It takes 49,932 points over 96 ns
after the onset, a mean step of 1.90 ps and a largest of 4.63 ps (1/72 of the period), and
60% of its steps are 2 ps or less. Before the package the two decks gave 21.730 and
21.728 dBm.

``make late-pa`` releases RST_N at 1.5 us and raises VDD_PA and VDD_PA_REF from 2 to 2.5 us.
Every corner ends at 19.92 to 20.37 mA, at code 16 (17 at ss_cold), although the search starts
before the comparator has an input. No row covers this order, so the datasheet's power-up order
stands, and the rows startup_vdd_pa_last and iq_trimmed_vdd_pa_last judge the order that it
gives.

``make crossings`` runs at ss_cold_high (ss, −40 C, VDD 1.32 V, VDD_PA 1.6 V) and ff_hot_low
(ff, 85 C, VDD 1.08 V, VDD_PA 1.4 V), and large_signal also at ss_hot_driver (ss, 85 C, VDD
1.32 V, VDD_PA 1.4 V), where the driver swings most against the lowest cascode gate
(schematic). Every figure meets its row and every peak is within its bound.

=================================  ================  ================  ================
Figure                             ss_cold_high      ff_hot_low        ss_hot_driver
=================================  ================  ================  ================
VG loop phase margin               69.1 deg          64.7 deg
current at codes 0, 16, 31 (mA)    13.41, 19.71,     13.64, 20.15,
                                   25.67             26.37
trip from decisions 0 and 1        0.007, 0.007 mV   −0.008, −0.008
trimmed current, code              19.91 mA, 16      19.95 mA, 15
psat, drain efficiency             22.86 dBm, 46.0%  20.39 dBm, 39.3%  20.01 dBm, 37.4%
core lv Vgs, Vgd peaks             1.57, 1.53 V      1.08, 1.14 V      1.41, 1.36 V
core hv Vds, Vdb peaks             2.68, 3.41 V      2.02, 2.70 V      2.03, 2.60 V
driver lv drain peak               0.70 V            0.67 V            0.57 V
=================================  ================  ================  ================

CPU time of one run on one core (large_signal's is under "One drive sweep"): trim 14.4 s on
the schematic and about 20 s on the extracted core, small_signal about 14 s (schematic), the
model bench at tt about 400 s, and on the schematic held_codes about 14 s, replica_ratio 3 s
and comparator_trip about 100 s.
The whole .ci/run took 1,881 s of wall time on 8 cores.

Design failures
---------------

Runs are on the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 27 28 25 20

   * - Case
     - Cause
     - Fix
     - Run that showed it
   * - Static cascode passed 15 mA of fundamental a side, the plan's opposite-tap MIM 24 to
       38 mA and its adaptive VCAS 78 mA (R1)
     - the kit's hv model puts about 35 ohm of gate resistance in every instance
     - hv devices as 120 um cells, shared gate held by 38 pF
     - half-circuit at tt, scratch decks
   * - 13.6 dBm and 16.9% at ss_hot
     - lv drain at 85 mV at the current peak, and the driver cascode compressed the same way
     - core hv 60 cells and driver cascode 12 cells a side, tap MIMs 40 um
     - first signoff run of every corner, large_signal at ss_hot on scratch copies
   * - Taps tuned differently, 40 um on the p side and 50 um on the n side
     - an edit reached one tap only
     - both 40 um, psat moved by 0.1 to 0.2 dB, runs repeated
     - the netlist that signoff writes
   * - Driver lv drain at 1.93 V at ff_cold (R2)
     - a plain lv pair takes the whole tank swing
     - hv cascode on VDD_PA_REF
     - large_signal at ff_cold
   * - Driver resonated at 2.6 GHz with 0 dB of gain
     - coupling into the hv gates loaded its tank
     - static cascode, the driver drives the lv gates only
     - first driver, run not recorded
   * - Trim ended 5% low
     - the adaptive VCAS hold node (10 pF behind 50 kohm, 2 us) was still rising
     - bleed cut to 5 kohm, then the node removed with the static cascode
     - trim
   * - Trim ended at 16.7 mA (ss_cold) and 15.5 mA (ss_hot)
     - reference copy's hv gate on VDD, 1.08 V at ss, so the copy ran in triode
     - cascode gate on the core's cascode bias, later on the IREF stack
     - trim at ss_cold and ss_hot
   * - Code 16 current 17% high
     - VG generator fingers of 6 um against 10 um in the core
     - every core, replica and generator finger 6 um
     - run not recorded
   * - Copy at 94.8 to 102.8 uA at code 16 over the corners (L2)
     - copy cascoded from vcas followed VDD_PA_REF, and a 39.1 um copy nulled at tt only
     - copy cascoded from the IREF stack, 103 units against 104
     - ``make replica-ratio``
   * - 18 of 30 mismatch samples outside 6% (17.4 to 21.7 mA)
     - comparator offset of 20 to 30 mV, and one kit length error for each lv instance
     - preamplifier of gain six ahead of a wider latch pair, lv devices in cells
     - trim, 30 samples
   * - Worst samples at −5.6% (tt) and −5.5% (ss_cold), outside the ±4% goal
     - eight replica lv cells, 1.85% of the 2.33% target sigma at ss_cold
     - replica lv in 40 cells of 12 um
     - trim, 30 samples a corner
   * - Trip point 3.97 mV sigma with one preamplifier stage
     - the latch's own 3.62 mV sigma divided too little
     - second pair, gain 18 to 50, now 1.72 mV
     - comparator_trip at ff_hot and 1.2 V, 10 samples
   * - DAC base 4% (tt) and 7.4% (ff_hot) over its ratio (L4)
     - no cascodes, units at 0.44 to 0.82 V of Vds against NB
     - hv cascode unit on the IREF gate above each switch
     - replica_ratio with the device currents probed
   * - RF figures read 2 to 12 ns after the drive started, while the bias still moved (L1)
     - vcas and the core gates recovered through 2 kohm and 5 kohm feeds
     - 140 ohm and 1.5 kohm feeds, settled drive steps
     - ``make window-length`` (a 10 ns read 0.3 to 0.4 dB low)
   * - Trim with VDD_PA and VDD_PA_REF late ended at wrong codes at ss_cold and ff_hot (S1)
     - first decisions from a comparator without input
     - RST_N held until every rail has settled (datasheet power-up order)
     - ``make late-pa``
   * - First held code 0.89 of the mean step at ss_hot
     - 0.5 us a code while the core gates followed VG through 5 kohm
     - 1 us a code, and 1.5 kohm gate feeds
     - ``make held-codes``
   * - Spread before trim +17% at ff_hot, code 31 only +25.1% (L5)
     - generator hv drain at gen, 20 mV of Vds at ff_hot
     - hv drain from a pmos diode, mirrors back to gen
     - ``make held-codes``
   * - VG loop phase margin 40 to 47 deg
     - wide mirror poles near the crossing
     - 40 by 1 um pmos and 20 by 2 um nmos mirrors
     - bias_loop at the five corners
   * - Compression record read negative input power
     - ammeter source written against the measured direction
     - source reversed
     - compression bench, now part of large_signal
   * - Comparator trip bench used a 3 um by 9 um resistor
     - not pa_core's unit
     - pa_core's 2 um by 5.92 um unit
     - comparator_trip
   * - small_signal found no logic image under a path with a capital letter (L13)
     - ngspice lowercases the absolute d_cosim path
     - image linked into the run folder and named relatively
     - small_signal from /tmp/CapCheck/Eskel, 20.37 dB after the fix
   * - 2 ps copy stops with "Timestep too small" 73 ns after the onset (R8)
     - not found
     - none, the CI bench's own steps stand in
     - ``make psat-tmax``
   * - Core lv Vgs 1.617 V at ss_cold_high with the drive at 1.0 V
     - higher VG at ss and −40 C, more driver swing at VDD 1.32 V
     - rated drive ends at 0.7 V
     - ``make crossings``
   * - RF steps doubled
     - XSPICE lowers trtol to 1 when a code model is present
     - xtrtol 7 in the RF benches
     - RF bench point counts
   * - Common-mode oscillation with the bond wires (VSS bounce 1.35 V peak to peak,
       −5.1 dBm out at tt, reflection 1.20 to 1.35)
     - supply wires ring against little on-chip capacitance, common-mode gain through VSS
     - damped decoupling on every supply, tune_cm
     - RF transient and small-signal deck, scratch, and large_signal unfinished in 30 min
   * - Output common-mode reflection 9.29 at 2.0 GHz, 3.74 with damped units
     - decoupling on VDD_PA alone left the driver and bias rails floating
     - every supply decoupled
     - small-signal deck at tt, scratch
   * - Reflection 1.14 with plain MIMs on VDD and VDD_PA_REF
     - undamped decoupling
     - damped units on every supply
     - small-signal deck, scratch
   * - Reflection 1.05 at 3.16 GHz at ff_cold
     - plain MIMs on VDD shorted the driver tanks' common mode
     - every VDD unit behind a resistor, 5 ohm in all
     - small-signal deck at ff_cold, scratch
   * - Extracted core unstable, K −25 and mu −9.63 at 2.8 GHz
     - 1.04 pF from each tap to its own cascode node inside the drawn hv rows
     - cross-coupled 0.98 pF MIMs (7 um tap fingers left K −10.5, not kept)
     - small_signal at tt, extracted core
   * - Core lv Vgd 1.62 V (ff_cold) and 1.64 V (ff_hot), over 1.6 V
     - not looked into
     - under the bound with the neutralization MIMs
     - large_signal, extracted core, CI run of that revision
   * - No 1 dB point at ss_hot and ff_hot
     - see "Top drive and the lv gate bound"
     - none, pending
     - CI run, extracted core
   * - Magic's netlist of 4,594 MOS took 666 s for the first trim simulation, 35 times more
     - one device per finger, and Magic's merging is out of reach through signoff
     - measure/merge_extracted.py (layout notes, "Extraction and the merge of fingers")
     - trim at tt on Magic's netlist
   * - LVS refused the schematic's wire-load capacitors
     - ideal elements
     - removed from pa_core.sp
     - LVS
   * - Source return 52 to 98 mohm a side against 50 mohm
     - Via1 on the 0.51 um lv strips
     - open after two attempts (layout notes, "Source return")
     - hand sums, large_signal at ss_hot with them inserted
   * - LU.b on the first test cell
     - no substrate tie
     - a tie under every row and a ring
     - DRC
   * - 162 Cnt.g, Cnt.h and M1.c errors
     - gate contact over the outer lv finger overhung strap and bar by 15 nm
     - strap and bar run 0.1 um past the outer fingers
     - DRC
   * - 18 CntB.a1 and M1.c1 errors at the ring
     - ring contacts merged with the row tie contacts
     - the ring leaves out its contacts at each tie
     - DRC
   * - Two Slt.c.TM2 errors
     - TopMetal2 drain plates of 179 by 58 um
     - comb of 12 um fingers
     - DRC
   * - Two TM2.bR spaces, a 2.8 um slot along the cascode comb's north finger over 206 um
       (P side) and 133 um (N side)
     - the slot lay between that finger and the vcas bus inside one TopMetal2 shape, which
       the kit's deck does not check for TM2.bR
     - the north finger runs on into the bus
     - a TM2.bR check that includes slots inside one shape, on commit 9598ffa
   * - No Via2 on the 0.4 um gate lines
     - the global cut grid missed narrow overlaps
     - one centred line of cuts where no grid line falls
     - run not recorded
   * - M2.c1 and V1.c1 errors
     - the last Via1 of the NWell tie sat past its rail
     - loop bound
     - DRC
   * - 22 Pin.f_M3 errors
     - 1 um pin squares on 0.6 um stubs
     - pin squares inside the stub
     - DRC
   * - 3,795 TopVia1 on one side and 3,740 on the other
     - the cut grid started at the origin
     - grid symmetric about the centre line
     - cut counts of ``make layout``
   * - No label for TAP_P, TAP_N or the trim block's ports
     - ports not labelled
     - labels on the TopMetal2 bars and on Metal3 stubs
     - LVS
   * - 15 hv and 37 lv device groups against 14 and 36
     - separate x_rep nets in the two replica columns
     - Metal4 bar over the second hv row
     - LVS
   * - 140 contacts flagged Cnt.h, M1.c and M1.c1 at the trim block's gate pads
     - Metal1 pad sized for the Via1 cuts only
     - the pad covers every contact
     - DRC of pa_core_trim
   * - V_SENSE shorted to VDD_PA_REF
     - north pins touching the top resistor track
     - pins 0.6 um clear
     - LVS
   * - V_SENSE shorted to V_REF
     - the south V_SENSE pin took the north pin's 3 um width and bridged three spines
     - one width table for each edge
     - LVS, then a KLayout connectivity pass of pa_core_trim
   * - Six rppd against two
     - R_REF series nodes had their south and north tracks unjoined
     - four Metal4 and Metal5 links at each node
     - LVS
   * - One extra hv and one extra lv device
     - dummies shared their row's gate strip
     - dummy segments split off and grounded, arrays sized to their unit counts
     - LVS
   * - AM-PM fit error 18.5 deg rms
     - a monotonic form cannot follow a rise of 37 deg and a fall of 45 deg
     - phase linear in the expansion and compression in dB, 6.4 deg
     - model bench at tt
   * - Fitted gain read 0.00 dB under the planted tank fault
     - fit bounded to 0 to 40 dB while the faulty stage loses 18.7 dB
     - bound −40 to 60 dB, with a test at 18.7 dB of loss
     - model bench under driver_tank_in_microhenry
   * - ``make model-corners`` stopped with no record at ss_hot and ff_hot
     - the bench read a 1 dB input that the sweep never reaches
     - compression_max_db printed instead, with a test
     - ``make model-corners``
   * - Histogram spread over codes 5 to 29
     - the model's defaults had 0.30 mA a code against 0.40 mA
     - defaults are the tt fit
     - ``make trim-histogram``
   * - Logic bench missed a removed ROUND clear at release
     - its comparator reads ROUND low
     - ROUND checked at every cycle, 3,600 failures on that copy
     - logic bench on a scratch copy
   * - Icarus 13 vvp crashed
     - an automatic task's output argument was an element of an automatic real array
     - look-ups through a scalar
     - logic bench
   * - Router took 16 iterations and 147 s over a Metal3 spacing error
     - pins on the east and west edges beside a power-ring via stack
     - pins on the north and south edges, 22 s
     - ``make flow``
   * - Derate read back as 4.75%
     - timing without the derate picked another path
     - the same path timed both ways
     - ``make flow``
   * - ``make`` on a fresh clone stopped after 61 s, "there is no file
       build/merged/pa_core.spice"
     - the benches target depended on the logic image alone, so pa_core was never drawn or
       extracted
     - the benches depend on the merged extraction, which depends on the GDS
     - ``make`` in a fresh clone of e2dfbe3, empty HOME
   * - ``make plots`` found no records after ``make``
     - each bench ran in its own ``signoff sim`` call, and each call writes its own folder
     - every bench in one call with ``--out build/signoff/eskel``
     - the same run
   * - ``make`` printed nothing for minutes on a built tree
     - the trim bench drew the locked rows' 30 mismatch samples at tt, and signoff sim prints
       only when its last run ends
     - samples off unless SAMPLES is set, a line before each step
     - the same run
   * - ``make SAMPLES=30`` went on to large_signal's samples after trim's, about 380 s each
     - signoff sim draws the samples for every bench of a call
     - the benches call always has ``--samples 0``, and the benches of the rows with samples
       (trim) run in a second call into build/signoff/eskel-mismatch
     - ``make SAMPLES=30`` in a fresh clone of f7477f9, stopped at large_signal's third
       sample
   * - ``make replica-ratio`` stopped at every corner with "argument out of range for divide"
       once v(iref) was saved
     - the saved node iref made a vector that hid the control parameter iref
     - the parameter renamed iref_source
     - ``make replica-ratio`` before commit 67d31c6
   * - ``make coil-q`` said "Nothing to be done" and ran no simulation
     - its per-Q targets were listed as phony, and make applies no pattern rule to a phony
       target
     - the per-Q targets are left off the phony list
     - ``make -j2 coil-q`` before commit e410b83
