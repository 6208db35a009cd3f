Design notes
============

These notes keep each design failure met while building Eskel, with its cause and fix, and
the results of the design runs that sit outside CI. Every figure is from the schematic (no
block is drawn yet) and names the command that made it. Where a run used scratch copies of
the cells with one size changed, it says so; those copies were not kept.

Core drive at 3 GHz
-------------------

The plan's half-circuit case (finding R1 of the design review) showed a static cascode gate
passing only about 32 mA of fundamental current at 3 GHz. We reproduced it first, with one
side of lv 2400 um under hv 2400 um, the real two-segment tap load tuned with 4.5 pF and an
ideal 0.5 V gate drive at tt. These runs were scratch decks built from the same devices as
the ``core-half`` target below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - hv gate drive
     - Fundamental drain current
     - Output power
   * - 1, as planned
     - static 1.5 V through 2 kohm
     - 15 mA
     - 1.4 mW
   * - 2, plan option A
     - MIM of 20 to 100 pF from the opposite tap
     - 24 to 38 mA
     - 3 to 8 mW
   * - 3, plan option B
     - VCAS peak-detected from the own output, plus 1 V of in-phase drive from a
       tapped driver inductor
     - 78 mA in the half circuit, 14.1 dBm in the whole circuit
     - 26 mW
   * - ideal bound
     - ideal sources, 2.0 V plus 0.8 V in phase
     - 83 mA
     - 16.3 dBm, 22% drain efficiency

The hv devices were slow in every case. A 1200 um hv device driven at its gate with its
source and drain held gave its current peak 56 ps after the gate peak. An AC run of the gate
showed why: the kit's hv model (non-RF variant) puts its gate resistance offset RGO of about
35 ohm in series with every instance, whatever its width or finger count, so a single wide
instance sees an RC of about 190 ps at its own gate. The lv model sets this term to zero.

* Fix: the hv cascode of each side is made of 120 um cells (one PCell each, ``m`` on the
  kit device), and the two hv gates share one node held by a 38 pF MIM.
* Result: a static cascode bias from VDD_PA_REF through rppd passed about 100 mA of
  fundamental with 30 cells a side, so the plan's opposite-tap MIM and adaptive VCAS were
  both dropped. The trim then sees exactly the cascode bias the core runs with.

Output power at ss_hot
----------------------

The first run of every corner (``signoff run signoff/eskel.toml``) met psat and drain
efficiency at four corners but gave 13.6 dBm and 16.9% at ss_hot. The driver's tank swing
there was 0.40 V against 0.64 V at tt. The half-circuit run at ss_hot showed the cause in
the core: the lv drain fell to 85 mV at the current peak, so the lv device sat in deep
triode and the hv device, with its gate at only 1.4 V, set the current. Raising the hv gate
bias by 0.3 V in that run gave 2.5 dB more, but no rail above VDD_PA exists. The driver's
own hv cascode, with its gate on the same rail, compressed the drive the same way.

The attempts below are ``large_signal`` at ss_hot on scratch copies of the cells, each
with the sizes given. In the rows with a 40 um tuning MIM, only the p-side tap had it and
the n-side tap kept 50 um (see "Tap tuning slip" below).

.. list-table::
   :header-rows: 1

   * - Core hv a side
     - Driver hv cascode a side
     - Other change
     - psat
     - Drain efficiency
   * - 3600 um
     - 480 um
     - none
     - 13.6 dBm
     - 16.9%
   * - 3600 um
     - 480 um
     - source EMF 0.5 V and 0.7 V
     - 14.6 and 15.0 dBm
     - 18.8 and 19.7%
   * - 7200 um
     - 480 um
     - tap tuning 40 um MIM
     - 14.4 dBm
     - 17.8%
   * - 7200 um
     - 480 um
     - driver lv 480 um
     - 14.8 dBm
     - 18.8%
   * - 3600 um
     - 1440 um
     - none
     - 15.8 dBm
     - 21.4%
   * - 7200 um
     - 960 um
     - tap tuning 40 um MIM
     - 17.8 dBm
     - 26.5%
   * - 7200 um
     - 1440 um
     - tap tuning 40 um MIM
     - 18.3 dBm
     - 28.0%

* Fix: the core hv device is 60 cells of 120 um a side, the replica hv device 12 cells and
  the VG generator's hv device 72 um, so both keep their ratios. The driver cascode is 12
  cells of 120 um a side. The tap tuning MIM went from 50 um to 40 um square for the
  added drain capacitance.
* Result: 18.6 dBm and 29.9% at ss_hot, and 21.7 dBm and 40.5% at tt, in the signoff run
  that the README reports (``signoff run signoff/eskel.toml``, schematic).

Tap tuning slip
---------------

When the tap tuning MIM was cut from 50 um to 40 um square, the edit reached only the p-side
tap, and the n side kept 50 um. One signoff run and the first ``psat-tmax`` and
``crossings`` runs were made with the two taps tuned differently. The netlist that signoff
writes for each run showed it. Both taps are now 40 um. The signoff run moved by 0.1 to
0.2 dB of psat and 1 to 1.5 points of drain efficiency, upward at every corner, and the
design runs above and below were run again on the corrected circuit.

Driver drain voltage
--------------------

The first driver was a plain lv common-source pair. With the saturation drive its drain
peaked at 1.93 V at ff_cold, above the 1.8 V drain bound of the lv device (finding R2). The
driver is now cascoded by an hv device with its gate on VDD_PA_REF, and the lv drain
(``driver_vds_peak_v``) peaks at 0.79 V at ff_cold and ff_hot in the signoff run.

Driver tank
-----------

The first driver resonated at 2.6 GHz with 0 dB of gain, because the hv gate coupling loaded
its tank. With the static cascode the driver only drives the lv gates through 20 pF MIMs.
The tank inductor is 0.75 nH with Q 10, damped by a 1 kohm rppd, and the driver runs 18 mA a
side.

Cascode hold node
-----------------

The adaptive VCAS of attempt 3 held its node with 10 pF behind a 50 kohm bleed, a 2 us time
constant, so the core current was still rising during the trim and the search ended 5% low.
The bleed was cut to 5 kohm, and the node was then removed with the static cascode. Any
bias node that the trim depends on must settle before the release of RST_N.

Reference copy at the slow corners
----------------------------------

With its hv cascode gate on VDD, the reference copy ran in triode at ss, where VDD is
1.08 V. Its current fell, V_REF rose, and the trim ended at 16.7 mA at ss_cold and 15.5 mA
at ss_hot. The cascode gate now sits on the core's cascode bias node, so the copy's drain
voltage follows the IREF diode's at every corner.

Generator finger width
----------------------

The first VG generator used 6 um fingers against 10 um in the core, and its current at code
16 came out 17% high. Core, replica and generator now use fingers of 6 um.

Replica and reference offsets
-----------------------------

The replica drain sits at V_SENSE, about 1.1 V, against 1.5 V at the core taps, so the
replica carries a little more than one tenth of the core at equal VG. Rather than narrow
the replica, which would break its match to the core's cells, the reference copy is 2.3%
narrower than the IREF diode (39.1 um against 40 um), which moves V_REF by the same amount.
That copy nulled both offsets at tt only. It was replaced by a copy of 103 units against
104 with its cascode on the IREF stack (see "Reference copy and trim target (L2)").

Trim error in the mismatch run
------------------------------

The first mismatch run of the trim ended between 17.4 and 21.7 mA, 18 of 30 samples outside
the 6% window. Two causes were found.

* The comparator's offset reached 20 to 30 mV, about three LSB at V_SENSE, and some
  samples stuck at one decision. A preamplifier ahead of the StrongARM latch, with a gain of
  about six and a wider latch input pair, brought the residual at the end of the search
  under 6 mV.
* The kit draws one absolute length error (2 nm sigma) for every lv instance, however wide.
  At L 0.13 um that alone gave 2.5% sigma between two 468 um devices. The core lv device of
  each side is now 20 cells of 120 um and the replica eight cells of 60 um, so the replica
  matches the core's average.

The signoff run of that revision ended its 30 samples between 19.11 and 20.43 mA. The
replica has since been split further, into 40 cells of 12 um (see "Replica split for the
mismatch goal").

Benches
-------

* The schematics give no junction areas, because the kit's MOS wrappers compute them from
  w and ng when none are given. Wire loads on the RF and bias nets are estimated
  capacitors in each cell.
* d_cosim with Icarus cannot run a second transient in one ngspice session. The
  large-signal bench therefore steps its drive inside one transient after DONE, and the
  small-signal bench runs two ngspice decks, one for the trim and one for the S-parameters
  with the trimmed code held at the DAC inputs.
* The first compression record read negative input power, because its ammeter source was
  written against the current direction that the measurement expects.
* The class-AB gain expands before it compresses (doc/compression.png), so the drive sweep
  starts at 5 mV, inside the small-signal range, and the 1 dB point is taken against both the
  small-signal and the peak gain. The size of the expansion is given once, under "Settled RF
  figures".
* The comparator trip bench first used a 3 um by 9 um resistor unit, not the one of
  pa_core. It now uses pa_core's 2 um by 5.92 um unit.
* The small-signal command first named the trim logic image by its absolute path in the
  d_cosim line. ngspice lowercases the deck, so in a checkout whose path held a capital letter
  the image was not found. The command now links build/logic/trim_sar.vvp into its run folder
  and names it ./trim_sar.vvp. A ``signoff sim signoff/eskel.toml small_signal --corner tt``
  from a clone under /tmp/CapCheck/Eskel then finished its trim and gave 20.37 dB, on the
  circuit of that time (before the package).

Design runs
-----------

Each run below is a make target of design/design.mk, run on the design configuration
design/runs.toml with ``make TARGET``. Its printed figures are kept in
build/design/TARGET.txt. Every run in this section and in the trim path sections below was
made on the circuits and benches of this revision (schematic), with the RF drive ending at
0.7 V. Two runs of the first revision were replaced: ``end-codes`` by ``held-codes``, and the
trip point from decision 0 only by the two-sided ``comparator-trip``.

Core half-circuit (R1)
~~~~~~~~~~~~~~~~~~~~~~

``make core-half``: the core with its real tap loads and tap tuning, an ideal 0.5 V gate
drive a side at 3.0 GHz and the VG loop closed at code 16. The current is that of one side,
and the output power that of both into 50 ohm. The plan's targets of 110 mA at tt and
85 mA at ss_hot are met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fundamental drain current
     - Output power
     - Tap peak
     - lv drain peak
   * - tt
     - 120.9 mA
     - 19.00 dBm
     - 2.29 V
     - 0.78 V
   * - ss_hot
     - 93.7 mA
     - 16.87 dBm
     - 1.99 V
     - 0.66 V

Settled window (L1)
~~~~~~~~~~~~~~~~~~~

``make window-length``: large_signal with its sweep replaced by one step to the top drive of
0.7 V, held 600 ns, and read on the ten periods before each time after the onset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read at
     - Output power
     - Drain efficiency
   * - tt
     - 10, 100, 300, 600 ns
     - 21.49, 21.74, 21.76, 21.76 dBm
     - 43.2, 43.0, 43.1, 43.1%
   * - ss_hot
     - 10, 100, 300, 600 ns
     - 19.30, 19.66, 19.70, 19.70 dBm
     - 36.2, 36.7, 36.8, 36.8%

A read 10 ns after a cold step is 0.3 to 0.4 dB low, and a read at 100 ns is 0.02 dB (tt)
and 0.04 dB (ss_hot) under the 600 ns figure. large_signal reads its top level 95 to 98 ns
after the onset, after 40 ns at 0.35 V and two lower steps.

Saturated power against step size (R8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make psat-tmax`` runs large_signal at tt as in CI next to a copy whose extra PWL source puts a
breakpoint every 2 ps over the RF window. On the circuit of the first revision, before the
package and with a 12 ns RF window, the two gave 21.730 and 21.728 dBm.

* Failure: on this revision the 2 ps copy stops at 5.0728 us, 73 ns after the onset, with
  "Timestep too small" on the middle node of the VSS bond wire, after 168,398 points. It
  stopped at the same time with the grid source toggling between 0 and 1 V and with a flat
  grid (both forms kept breakpoints, by the point count). The cause was not found, and the
  target is left failing as it stands.
* What stands in: the CI bench's own steps over the RF window of the same run (record
  build/design/psat-tmax/spec/large_signal/tt, read with numpy). After the onset it takes
  49,932 points over 96 ns, a mean step of 1.90 ps and a largest step of 4.63 ps, about 1/72
  of the 3 GHz period. 60% of its steps are already 2 ps or less. That run gives psat
  21.730 dBm and 43.03% drain efficiency at 0.7 V.

Power-up order (S1)
~~~~~~~~~~~~~~~~~~~

``make late-pa``: the trim with VDD_PA and VDD_PA_REF rising from 2 us to 2.5 us, after RST_N
was released at 1.5 us. Every corner ends between 19.92 and 20.37 mA, at code 16 (17 at
ss_cold), although the search starts before the comparator has an input. The first revision
ended at wrong codes at ss_cold and ff_hot in this run. No row covers this order, so the
power-up order of the datasheet stands, and the rows startup_vdd_pa_last and
iq_trimmed_vdd_pa_last judge the order that it gives.

IREF stepped across one LSB (R5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iref-step``: the trim at tt with IREF from 100 uA to 101.94 uA in quarter-LSB steps.
The code stays at 15, and the trimmed current goes from 19.78 to 20.16 mA, 1.1% under
200 times IREF at every step, because the DAC and the reference copy both follow IREF.

Crossings
~~~~~~~~~

``make crossings``: the benches at the process extremes with the opposite supply ends
(ss_cold_high: ss, −40 C, VDD 1.32 V, VDD_PA 1.6 V; ff_hot_low: ff, 85 C, VDD 1.08 V,
VDD_PA 1.4 V), and large_signal at ss_hot_driver (ss, 85 C, VDD 1.32 V, VDD_PA 1.4 V), where
the driver swings most against the lowest cascode gate. Every figure meets its row, and every
stress peak is within its bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_driver
   * - phase margin of the VG loop
     - 69.1 deg
     - 64.7 deg
     -
   * - current at codes 0, 16, 31
     - 13.41, 19.71, 25.67 mA
     - 13.64, 20.15, 26.37 mA
     -
   * - comparator trip point from decision 0 and 1 (1.1 V common mode)
     - 0.007, 0.007 mV
     - −0.008, −0.008 mV
     -
   * - trimmed current, code
     - 19.91 mA, 16
     - 19.95 mA, 15
     -
   * - psat, drain efficiency
     - 22.86 dBm, 46.0%
     - 20.39 dBm, 39.3%
     - 20.01 dBm, 37.4%
   * - core lv Vgs and Vgd peaks
     - 1.57, 1.53 V
     - 1.08, 1.14 V
     - 1.41, 1.36 V
   * - core hv Vds and Vdb peaks
     - 2.68, 3.41 V
     - 2.02, 2.70 V
     - 2.03, 2.60 V
   * - driver lv drain peak
     - 0.70 V
     - 0.67 V
     - 0.57 V

Top drive and the lv gate bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Failure: the first ``make crossings`` of this revision drove large_signal up to 1.0 V EMF a
  side. At ss_cold_high the core lv Vgs peaked at 1.617 V, over the kit card's 1.6 V, while
  the five corners stayed at 1.44 V or less. At ss, −40 C the VG loop sets a higher gate bias,
  and VDD at 1.32 V gives the driver more swing. The output at each level of that run was
  22.59, 22.75, 22.84 and 22.92 dBm at 0.35, 0.5, 0.7 and 1.0 V, so the stage is saturated by
  0.7 V. (Per-level figures read from the run's record with the functions of
  measure/post_large_signal.py.)
* Fix: the rated drive ends at 0.7 V. large_signal steps 0.35, 0.5, 0.6 and 0.7 V, and
  compression ends at 0.7 V with levels at 0.45 and 0.55 V. In the CI run of this revision
  (``signoff run signoff/eskel.toml`` from .ci/run, schematic) psat is 0.06 to 0.11 dB and
  drain efficiency 0.25 to 0.34 points lower than with the 1.0 V sweep (tt 21.73 against 21.81
  dBm, ss_hot 19.65 against 19.75 dBm). op1db moved by 0.03 dB or less. compression at ff_hot,
  where the 1 dB compression input is highest, still finds it (ip1db 3.05 dBm against 3.9 dBm
  available at 0.7 V; ``signoff sim signoff/eskel.toml compression --corner ff_hot``).

Trim path
---------

The trim path now works from one family of unit devices. The IREF diode, the reference copy
and every DAC cell are an lv unit (w 2 um, l 4 um) under an hv unit (w 3 um, l 0.45 um), and
the layout will draw them as one common-centroid array in pa_core. IREF enters a stacked hv
and lv diode, so NB is the lv diode's gate and the IREF pin is the hv diode's gate. That pin
is the cascode bias of the copy and of every DAC cell, so their lv drains sit at NB at every
corner and supply. bias takes NB from pa_core for its driver sink. Every figure below is from
the schematic and names the command that made it.

.. list-table::
   :header-rows: 1

   * - Block
     - Units
     - Current
   * - IREF diode
     - 26
     - 100 uA
   * - reference copy
     - 103
     - 396 uA into R_REF (five series groups of four 800 ohm units, 1 kohm)
   * - DAC base, always on
     - 72
     - 277 uA
   * - DAC bits 4 to 0
     - 32, 16, 8, 4, 2
     - 7.7 uA an LSB
   * - half-LSB cell, on at DONE
     - 1
     - 3.85 uA
   * - follower bias, comparator tails (two)
     - 13, 26, 26
     - 50, 100, 100 uA
   * - driver sink in bias
     - 234
     - 0.9 mA

Code 16 sinks 104 units, four times IREF, and the DAC output mirror divides by four into the
VG generator, so I_B is IREF at code 16.

The IREF pin sits at NB plus one hv Vgs: 1.18 V at tt, 1.32 V at ss_cold, 1.27 V at ss_hot,
1.09 V at ff_cold and 1.04 V at ff_hot. The reference source must hold its current up to
1.32 V, which is 0.08 V under VDD_PA_REF at ss.

Reference copy and trim target (L2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its hv gate on vcas the copy's drain moved with VDD_PA_REF, and the copy carried 94.8 to
102.8 uA at code 16. The copy now takes its hv gate from the IREF stack. The replica still
runs below a tenth of the core, because its hv drain sits at V_SENSE, 0.4 V under the taps.
We measured that offset at every corner before choosing the null, and found it nearly
constant, so the copy is one unit short of 104 (0.96% low). The null is a ratio of unit
counts and holds at every corner. The old copy, 39.1 um against 40 um, had nulled both
offsets at tt only.

``make replica-ratio`` holds code 16 and reads the replica and copy currents through
follower-held copies of R_S and R_REF. The target is the core current at which V_SENSE meets
V_REF, against 200 times IREF. The supply-end corners are in design/runs.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy over 103/26 IREF
     - Replica ratio
     - Target
     - Target error
   * - tt
     - −0.04%
     - 0.09922
     - 19.95 mA
     - −0.23%
   * - tt_low, tt_high
     - −0.09%, +0.01%
     - 0.09917, 0.09927
     - 19.96, 19.95 mA
     - −0.22%, −0.23%
   * - ss_cold, ss_cold_high
     - −0.18%, −0.08%
     - 0.09916, 0.09925
     - 19.94, 19.94 mA
     - −0.30%, −0.29%
   * - ss_hot, ss_hot_high
     - −0.13%, −0.05%
     - 0.09907, 0.09918
     - 19.97, 19.96 mA
     - −0.16%, −0.19%
   * - ff_cold, ff_cold_low
     - +0.08%, −0.03%
     - 0.09939, 0.09931
     - 19.95, 19.94 mA
     - −0.27%, −0.31%
   * - ff_hot, ff_hot_low
     - +0.07%, −0.02%
     - 0.09936, 0.09928
     - 19.95, 19.95 mA
     - −0.26%, −0.26%

Trim DAC (L4)
~~~~~~~~~~~~~

Every weight is a number of units with m on the kit device, and each cell's switch units
scale with its current units. Note that copies made with m share one mismatch draw, width
error included, which is pessimistic for the sum of a cell.

* Failure: the first unit DAC had no cascodes. Its units sat at 0.44 to 0.82 V of Vds against
  NB at 0.38 to 0.47 V, and the base cell carried 4% more than its ratio at tt and 7.4% more
  at ff_hot (``signoff sim design/runs.toml replica_ratio`` with the device currents probed).
  The steps stayed uniform but the spread before trim grew. Fix: an hv unit on the IREF gate
  above each cell's switch. I_B at code 16 is now 96.7 to 101.8 uA.
* Failure: with 0.5 us per code, the first step of the held-code run read 0.89 of the mean
  step at ss_hot. The core gates then followed VG through 5 kohm feeds (about 1.5 kohm
  since "Settled RF figures"), so the core current was still moving. At 1 us per code the smallest step is 0.98 of the mean. The replica's
  gate sits on VG directly, so the trim's own decisions do not wait for this.

``make held-codes`` holds every code for 1 us from 3 us and reads the core current over the
last 60% of each hold (this revision). Codes 0 to 31 span −31.9 to −32.3% and +30.0 to +30.8% around code 16.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Largest step over mean
     - Smallest step over mean
   * - tt
     - 13.56 mA
     - 19.98 mA
     - 26.06 mA
     - 1.010
     - 0.988
   * - ss_cold
     - 13.18 mA
     - 19.34 mA
     - 25.14 mA
     - 1.003
     - 0.994
   * - ss_hot
     - 13.56 mA
     - 19.97 mA
     - 26.05 mA
     - 1.011
     - 0.987
   * - ff_cold
     - 13.51 mA
     - 19.90 mA
     - 25.94 mA
     - 1.009
     - 0.989
   * - ff_hot
     - 13.65 mA
     - 20.16 mA
     - 26.38 mA
     - 1.019
     - 0.982

``make held-codes-mismatch`` runs five mismatch samples at ss_cold. On the circuit of this
revision (40-cell replica, faster gate feeds) code 16 falls between 17.57 and 20.17 mA, the
span stays between −31.2 and −32.6% and between +29.6 and +31.2%, the largest step is 1.01 to
1.05 of the mean and the smallest 0.82 to 0.98.

DAC output and VG generator (L5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC output mirror is four to one in 160 um by 2 um pmos units in weak inversion. A pair of
these units at ss_cold keeps 96% of its current at 0.2 V of Vsd and 98% at 0.3 V, against 87%
and 95% for the old 20 um by 1 um pair (scratch DC runs). gen sits 0.28 V under VDD_PA_REF at
ss_cold.

* Failure: with the wider mirror the spread before trim still reached +17% at ff_hot, and
  code 31 gave only +25.1% there. The generator's hv drain was gen itself, and gen sits at VG
  plus the follower's Vgs, 0.69 V at ff_hot against 1.12 V at ss_cold. At ff_hot the hv
  device had 20 mV of Vds, its lv drain sat at 0.67 V against 0.83 V in the core, and the core
  ran 14% above 200 times I_B. No level shift from a follower fits both corners, because VG
  and the follower's Vgs both fall at ff_hot. Fix: the generator's hv drain hangs from a pmos
  diode 0.5 V under VDD_PA_REF, and a pmos and an nmos mirror sink its current from gen
  against I_B. The sink is cascoded by hv units on the IREF gate.
* Failure: the first mirrors (160 um by 2 um pmos, 26 lv units) put their poles near 10 MHz
  of the loop's crossing and the phase margin fell to 40 to 47 deg
  (``signoff sim signoff/eskel.toml bias_loop`` at the five corners). Fix: a 40 um by 1 um
  pmos pair and a 20 um by 2 um nmos pair. The margin is back to 67 to 69 deg.

The spread before trim at code 16 is now 19.34 to 20.16 mA across the corners
(``make held-codes``).

Comparator (L3)
~~~~~~~~~~~~~~~

The first preamplifier pair loads onto VDD_PA_REF instead of VDD, because the inputs sit
0.4 V under that rail at every corner. Its tail is 26 IREF units, so its current follows no
input. At the ends of 0.95 to 1.25 V of common mode its gain is 4.1 to 7.7 at every corner,
the lowest at ss_hot and 1.25 V (scratch DC runs of the pair). The comparator has two new
ports, NB and VDD_PA_REF.

* Failure: with one stage the trip point spread 3.97 mV sigma over ten mismatch samples at
  ff_hot and 1.2 V, −8.2 to +4.3 mV (``signoff sim design/runs.toml comparator_trip --corner
  ff_hot --at cm=1.2 --samples 10``). Scratch runs with the mismatch of one part switched off
  (mm_ok=0) gave 0.75 mV for the pair and its loads alone and 3.62 mV for the latch alone.
  Fix: a second pair of the same kind, 40 um by 0.5 um with 7 kohm loads, for a gain of 18 to
  50. The same run now gives 1.72 mV sigma, −2.0 to +3.4 mV, and the kick on V_SENSE fell
  from 4.6 to 1.3 mV.

``make comparator-trip`` runs at 0.95 and 1.25 V of common mode at every corner. Each run
approaches the trip point from decision 0 (the replica current rising) and from decision 1
(falling), and bisects six times from each side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Trip from decision 0
     - Trip from decision 1
     - Delay, rising and falling
     - Kick on V_SENSE and V_REF
   * - tt
     - 0.95 V
     - 0.005 mV
     - 0.005 mV
     - 0.46, 0.50 ns
     - 0.73, 0.74 mV
   * - tt
     - 1.25 V
     - −0.007 mV
     - −0.007 mV
     - 0.46, 0.50 ns
     - 0.75, 0.76 mV
   * - ss_cold
     - 0.95 V
     - 0.007 mV
     - 0.007 mV
     - 0.78, 0.83 ns
     - 0.42, 0.43 mV
   * - ss_cold
     - 1.25 V
     - −0.007 mV
     - −0.007 mV
     - 0.79, 0.85 ns
     - 0.44, 0.45 mV
   * - ss_hot
     - 0.95 V
     - 0.007 mV
     - 0.007 mV
     - 0.76, 0.81 ns
     - 0.45, 0.47 mV
   * - ss_hot
     - 1.25 V
     - −0.007 mV
     - −0.007 mV
     - 0.77, 0.83 ns
     - 0.56, 0.59 mV
   * - ff_cold
     - 0.95 V
     - 0.002 mV
     - 0.002 mV
     - 0.30, 0.33 ns
     - 1.14, 1.15 mV
   * - ff_cold
     - 1.25 V
     - 0.008 mV
     - 0.008 mV
     - 0.30, 0.33 ns
     - 1.16, 1.18 mV
   * - ff_hot
     - 0.95 V
     - 0.002 mV
     - 0.002 mV
     - 0.33, 0.35 ns
     - 1.23, 1.26 mV
   * - ff_hot
     - 1.25 V
     - 0.008 mV
     - 0.008 mV
     - 0.33, 0.36 ns
     - 1.28, 1.31 mV

Both approaches bisect to the same 16 uV step, so the latch shows no hysteresis on the
schematic.

Mismatch of the trimmed current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/eskel.toml trim --corner C -j 2`` for each corner, with the replica of
eight lv cells that the trim path was built with. Every row of the trim bench is met at the
five corners. The ±4% goal is not met at every corner, and the cause is below. The replica
was then split (see "Replica split for the mismatch goal").

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, code
     - 30 samples
     - Sigma
     - Before trim, 30 samples
     - Codes
   * - tt
     - 19.78 mA, 15
     - 18.89 to 20.76 mA
     - 2.3%
     - 17.41 to 21.96 mA
     - 10 to 22
   * - ss_cold
     - 19.92 mA, 17
     - 18.90 to 21.03 mA
     - 2.5%
     - 16.96 to 21.69 mA
     - 12 to 25
   * - ss_hot
     - 19.77 mA, 15
     - 19.21 to 20.73 mA
     - 2.3%
     - 17.48 to 21.98 mA
     - 10 to 22
   * - ff_cold
     - 20.10 mA, 16
     - 19.11 to 20.79 mA
     - 2.3%
     - 17.32 to 21.96 mA
     - 10 to 23
   * - ff_hot
     - 19.96 mA, 15
     - 19.15 to 20.89 mA
     - 2.2%
     - 17.74 to 22.12 mA
     - 10 to 22

The lowest sample is the same draw (sample 10) at every corner. To find the dominant
contribution we ran the replica-ratio bench with 30 samples at ss_cold, with the mismatch of
every kit device switched off but one group (scratch copies with mm_ok=0). The figure is the
sigma of the trim target.

.. list-table::
   :header-rows: 1

   * - Mismatch left on
     - Target sigma at ss_cold
   * - everything
     - 2.33%
   * - replica lv cells (8 of 60 um, l 0.13 um)
     - 1.85%
   * - IREF diode, copy, R_S and R_REF
     - 0.67%
   * - core lv cells
     - 0.56%
   * - replica hv
     - 0.15%
   * - core hv
     - 0.10%

The kit draws one length error of 2 nm for each instance, whatever its finger count, and at
l 0.13 um that alone moves a cell by several percent. The replica averages only eight draws.
A scratch replica of 40 cells of 12 um (ng 2, the same 6 um fingers) lowered the target sigma
at ss_cold to 1.44% and the trim at ss_cold (30 samples) to 19.32 to 20.46 mA, sigma 1.5%,
inside ±4%. The replica section was not changed here, because its cells belong to the core.
The comparator (about 0.4%) and the half-LSB quantization (±0.96%) take the rest of the
budget.

Bias loop
~~~~~~~~~

``signoff sim signoff/eskel.toml bias_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity-gain frequency
     - Loop gain at 1 kHz
   * - tt
     - 68.0 deg
     - 10.1 MHz
     - 48.4 dB
   * - ss_cold
     - 68.7 deg
     - 10.5 MHz
     - 40.1 dB
   * - ss_hot
     - 68.8 deg
     - 8.5 MHz
     - 45.6 dB
   * - ff_cold
     - 67.2 deg
     - 12.3 MHz
     - 49.5 dB
   * - ff_hot
     - 66.9 deg
     - 10.2 MHz
     - 51.9 dB

Bench CPU time
~~~~~~~~~~~~~~

One trim run at tt takes 14.4 s of one core (``/usr/bin/time signoff sim
signoff/eskel.toml trim --corner tt --samples 0 -j 1``, two runs in 28.8 s), against 11.6 s
for the previous revision on the same machine and load. It has 5163 points against 4833.
The 150 trim runs of the two mismatch rows (30 samples at each corner) then take about
7 minutes more of CPU time. A held-code run takes
about 14 s, a replica-ratio run 3 s and a comparator-trip run about 100 s.

Package, decoupling and common mode
-----------------------------------

Eskel now has on-chip decoupling on every supply and a damped common mode at the centre taps,
and the small-signal bench runs with the bond wires of the RF benches. Every figure here is
from the schematic. The attempts were scratch copies of eskel.sp with the sizes given, run in
the small-signal deck or in a short transient that holds the trimmed code and starts the RF
from the operating point. Those copies were not kept.

Package
~~~~~~~

benches/lib/package.inc keeps one wire a pin, 1 nH and 0.1 ohm, with no coupling between
wires. VSS has a single wire, so the return of every supply passes 1 nH. A PA package would
normally ground the die through several wires or down-bonds, and we kept the single wire as
the harder case. The small-signal deck now includes package.inc, places eskel on its pads and
puts the supplies and the four ports on the board side.

Stability figures
~~~~~~~~~~~~~~~~~

The small-signal bench prints these figures beside the gain and K.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``mu_min``
     - lower of the differential-mode Edwards-Sinsky mu (``mu_load_min``) and mu'
       (``mu_source_min``) from 0.5 to 12 GHz, each printed with its frequency
     - stability_mu, at least 1
   * - ``cm_out_reflection_max``
     - largest output common-mode reflection from 10 MHz to 12 GHz, with the inputs on their
       50 ohm sources and the output differential mode on its 50 ohm load
     -
   * - ``cm_in_reflection_max``
     - largest input common-mode reflection with the floating 50 ohm load at the output
     -
   * - ``cm_reflection_max``
     - the larger of the two above
     - common_mode_stability, at most 1
   * - ``cm_return_min``
     - smallest distance of the output common-mode reflection from +1
     - printed only

The floating load terminates the output differential mode in its own impedance and leaves
the output common mode open, a reflection of +1. With every other mode on its reference
impedance, the loop that this open closes is exactly the output common-mode reflection, so
the circuit cannot oscillate through it while that reflection stays below 1 at every
frequency. The input common-mode reflection below 1, with the floating load in place, then
holds for any passive common-mode source as well. The limit of 1 is that boundary. We took no
margin off it, because the bond wires alone bring a nearly lossless reflection toward 1 at
12 GHz (0.93 in the final circuit). ``cm_return_min`` shows how close the loop comes to +1 and
so how well the common mode is damped.

The common-mode figures use a second, logarithmic sweep from 10 MHz to 12.1 GHz at 100
points a decade, because the supply loops resonate between 0.15 and 0.5 GHz and the 0.1 GHz
grid of the gain sweep would step over a common-mode peak with a Q of 10.

Common-mode oscillation with the bare package
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bond wires on every pin and no decoupling, the circuit oscillates in common mode.

* A scratch copy of the large_signal deck with extra pad and tap probes, run through
  ``signoff sim`` at ff_cold and ss_hot, did not finish within signoff's 30 minute limit at
  either corner. A transient of the power-up from 0 to 1.8 us with the package was
  stopped after 3 minutes, where the same span with the final decoupling takes 4.6 s. The
  supply and ground wires ring against the little capacitance between the rails on chip,
  with only their 0.2 ohm to damp them, and every logic edge restarts the ringing.
* The short RF transient (code held, RF from the operating point, 12 ns) gave an output of
  -5.1 dBm at tt. VSS bounced by 1.35 V peak to peak, VDD swung from 0.33 to 2.91 V and the
  taps reached 3.82 V. The common-mode output oscillated near 1.25 GHz.
* In the small-signal deck, the output common-mode reflection reached 1.26 at 1.41 GHz (tt),
  and 1.20 to 1.35 at the other corners. The common mode has gain through the VSS wire: the
  core's common-mode current moves on-chip VSS, the driver sees that as gate drive, and its
  tank feeds the core gates.

Decoupling and damping attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row is the scratch small-signal deck at the corner given, with a plain unit meaning a
75 um MIM straight to VSS and a damped unit one behind a resistor. "Out" is the largest output
common-mode reflection, and the tap figure is the peak common-mode impedance at the taps with
the floating load, 1 A shared between the taps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - VDD_PA
     - VDD
     - VDD_PA_REF
     - Out
     - Tap impedance
   * - 1, tt
     - 48 plain
     - none
     - none
     - 9.29 at 2.0 GHz
     - 35 ohm at 2.68 GHz
   * - 2, tt
     - 12 plain, 36 behind 1.5 ohm
     - none
     - none
     - 3.74 at 2.0 GHz
     - 40 ohm at 2.74 GHz
   * - 3, tt
     - 12 plain, 36 behind 1.5 ohm
     - 4 plain, 8 behind 3 ohm
     - 2 plain, 4 behind 5 ohm
     - 0.96 at 12 GHz
     - 25 ohm at 2.78 GHz
   * - 4, ff_cold
     - as 3, and 10 ohm under the tuning MIMs
     - as 3
     - as 3
     - 1.05 at 3.16 GHz
     - 12.3 ohm at 3.0 GHz
   * - 5, ff_cold
     - as 4
     - 12 behind 5 ohm
     - as 3
     - 0.93 at 11.7 GHz
     - 12.6 ohm at 3.07 GHz

* Decoupling VDD_PA alone made the common mode worse. It closes the tap current on chip but
  leaves the driver and the bias rails floating on their own wires against VSS.
* Every supply needs damped decoupling. With plain MIMs only on VDD and VDD_PA_REF the output
  reflection still reached 1.14.
* A plain MIM on VDD shorts the driver tanks' common mode at 3 GHz, and the loop through the
  VSS wire then has gain near the carrier (attempt 4). With every VDD unit behind a resistor
  of 2 to 8 ohm in all, the peak near 3 GHz is gone at ff_cold (1 ohm still left 0.95 there).
  Fix: VDD as attempt 5, which meets the row at every corner (below).
* The tuning MIMs were moved from VSS to a shared node, tune_cm, with 10 ohm to VSS. That node
  carries no differential current, so the differential gain is unchanged (20.37 dB without the
  package, 21.62 dB with it, tt), and the peak common-mode impedance at the taps halves. 5 ohm
  left 14 ohm at 2.87 GHz, and 20 or 40 ohm let it move up to 3.3 to 3.5 GHz at 13 to 17 ohm.
* A lower ground inductance also helps. With VSS at 0.25 nH and no decoupling the output
  reflection was still 1.42, and with the decoupling of attempt 4 it was 0.94 at ff_cold. We
  did not rely on it.

Final network
~~~~~~~~~~~~~

Every MIM unit is 75 um square (about 8.44 pF), repeated as instances. The resistors are
rppd, w 20 um and l 0.5 um for 10 ohm, w 10 um and l 0.5 um for 20 ohm (at tt).

.. list-table::
   :header-rows: 1

   * - Node
     - Plain units
     - Damped units
     - Resistors
     - Capacitance
   * - VDD_PA
     - 12
     - 36, in six groups of 6
     - six of 10 ohm, 1.7 ohm in all
     - 405 pF
   * - VDD
     - 0
     - 12, in four groups of 3
     - four of 20 ohm, 5 ohm in all
     - 101 pF
   * - VDD_PA_REF
     - 2
     - 4, in two groups of 2
     - two of 10 ohm, 5 ohm in all
     - 51 pF
   * - tune_cm
     - the two 40 um tuning MIMs
     -
     - one of 10 ohm
     -

The 66 decoupling units take 0.37 mm² of MIM. The tuning MIMs are unchanged in size.

Small-signal results
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/eskel.toml small_signal --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``,
with the package in the deck. Every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain
     - K
     - mu, mu'
     - Out
     - In
     - Return
   * - tt
     - 16
     - 21.62 dB
     - 188
     - 1.028, 1.249
     - 0.928
     - 0.887
     - 0.418 at 3.31 GHz
   * - ss_cold
     - 21
     - 23.09 dB
     - 168
     - 1.027, 1.242
     - 0.928
     - 0.889
     - 0.419 at 3.39 GHz
   * - ss_hot
     - 17
     - 17.87 dB
     - 304
     - 1.027, 1.276
     - 0.926
     - 0.877
     - 0.413 at 3.16 GHz
   * - ff_cold
     - 15
     - 24.37 dB
     - 131
     - 1.028, 1.234
     - 0.930
     - 0.893
     - 0.411 at 3.47 GHz
   * - ff_hot
     - 7
     - 19.91 dB
     - 225
     - 1.028, 1.255
     - 0.928
     - 0.885
     - 0.404 at 3.24 GHz

* mu and mu' are lowest at 12 GHz at every corner, where the output bond wires make
  \|S22dd\| about 0.97. Without the package mu was 1.13 at 2.2 GHz (tt). The margin is thin
  but set by a reactive reflection, not by gain.
* The gain is 0.9 to 1.4 dB higher with the package, because the input bond wires improve
  the input match (S11dd from -12.2 to -19.3 dB at tt).
* Both common-mode reflections peak at 11.7 GHz, on the bond wires.
* The common mode is not unconditionally stable. The common-mode mu with the differential
  ports on their terminations is 0.44 (ff_cold) to 1.04 (ss_hot), so a source with a
  different common-mode impedance and an output with a common-mode path to ground could
  oscillate. The rows cover the floating load and any passive common-mode source.
* With ideal pads and no package, the gain from VDD_PA to the
  tap common mode is now 2.5 at 2.65 GHz, against 7.0 at 2.59 GHz before, and the peak
  common-mode impedance at the taps fell from 36 to 14 ohm (tt, scratch deck).
  With the package the gain from the board supply to the taps peaks at 1.36 at 0.14 GHz.

Large-signal results
~~~~~~~~~~~~~~~~~~~~

The pad and tap figures come from the scratch copy of large_signal with extra probes only,
run through ``signoff sim`` at ff_cold and ss_hot. psat and efficiency come from the bench
itself (``signoff sim signoff/eskel.toml large_signal --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 2``), and the two agree to 0.001 dB. The bench was not
changed. Before the decoupling the bench cannot finish, so that column is the short RF
transient, which gave the same psat as the bench without the package (21.73 dBm at tt).
Voltages are to board ground, and the pad sits at 1.596 V (ff_cold) and 1.396 V (ss_hot)
before the RF. The steady figures are the last 3 ns of the 12 ns RF window.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold, before
     - ff_cold, after
     - ss_hot, before
     - ss_hot, after
   * - VDD_PA pad, steady
     - 0.23 to 3.07 V
     - 1.542 to 1.556 V
     - 0.31 to 2.43 V
     - 1.361 to 1.373 V
   * - VDD_PA pad, lowest in the first RF period
     - 1.16 V
     - 1.48 V
     - 1.25 V
     - 1.36 V
   * - VDD_PA pad, lowest after the onset
     - 0.18 V
     - 1.386 V
     - 0.27 V
     - 1.277 V
   * - tap peak
     - 4.25 V
     - 3.42 V
     - 3.25 V
     - 2.43 V
   * - VSS pad bounce
     - 1.46 V peak to peak
     - 0 to 0.18 V
     - 1.17 V peak to peak
     - 0 to 0.10 V
   * - VDD pad
     - 0.36 to 3.34 V
     - 1.254 to 1.404 V
     - 0.28 to 2.45 V
     - 1.039 to 1.127 V
   * - psat, drain efficiency
     - -5.4 dBm, 0.4%
     - 22.43 dBm, 45.0%
     - -5.6 dBm, 0.4%
     - 18.57 dBm, 33.3%

After the onset the pad rings with a period of about 2 ns for two periods and settles
within about 6 ns. At tt, ss_cold and ff_hot the bench gives psat 21.01, 20.34 and 21.23 dBm and drain
efficiency 41.1, 41.3 and 39.1%.

* The output bond wires add about 19 ohm of reactance a side at 3 GHz to the load that the
  coils see. psat falls by 0.7 dB at tt and 1.0 dB at ff_cold against the circuit without the
  package, and the tap peak at ff_cold rises from 2.94 to 3.42 V (3.39 V to the VSS pad in
  the short transient). The output network is not yet tuned for the bond wires.
* The dip after the onset is 0.21 V at ff_cold, set by the 405 pF against 2 nH. Halving it
  would take about four times the capacitance.

Trim with the package
~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the trim bench with package.inc in place of no_package.inc, run through
``signoff sim`` beside the trim bench at tt and ff_hot, ends at the same code as the trim
bench: 16 at tt (19.92 mA against 19.96 mA) and 7 at ff_hot (20.12 mA against
20.22 mA). It takes 18.6 s at tt and 19.7 s at ff_hot (7484 and 7614 points), against 13.8 s
and 11.1 s without the package.

CPU time
~~~~~~~~

* small_signal: about 14 s a corner, as before the package, 69 s of CPU for the five
  corners. The trim deck takes most of it.
* large_signal: about 48 s a corner with the package and the decoupling, 240 s of CPU for
  the five corners. Before the decoupling it did not finish in 30 minutes.
* compression at tt (``signoff sim signoff/eskel.toml compression --corner tt``): 284 s with
  106,210 points, op1db 21.38 dBm, on the circuit before the settled sweeps. With the 0.7 V
  sweep it took 272 s at ff_hot (67,212 points, one core).
* The whole .ci/run of this revision, from a fresh clone with an empty HOME, took 665 s on
  this machine's 8 cores (83.6 minutes of CPU), with 150 mismatch trim runs.

Replica split for the mismatch goal
-----------------------------------

The trim runs above left the worst samples at −5.6% (tt) and −5.5% (ss_cold), outside the
±4% goal, with the replica's eight lv cells as the largest contribution. The replica's lv
device is now 40 cells of 12 um (ng 2), one for each core lv cell. ``signoff sim
signoff/eskel.toml trim --corner C --samples 30 -j 7`` (schematic, this revision) then ends
every sample inside the ±4% goal of 19.2 to 20.8 mA at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, code
     - 30 samples
     - Sigma
     - Before trim, 30 samples
     - Codes
   * - tt
     - 19.78 mA, 15
     - 19.38 to 20.45 mA
     -
     -
     -
   * - ss_cold
     - 19.92 mA, 17
     - 19.32 to 20.46 mA
     - 1.5%
     -
     -
   * - ss_hot
     - 19.77 mA, 15
     - 19.36 to 20.48 mA
     - 1.4%
     - 18.21 to 21.46 mA
     - 12 to 21
   * - ff_cold
     - 20.10 mA, 16
     - 19.31 to 20.74 mA
     - 1.7%
     - 18.05 to 21.30 mA
     - 12 to 22
   * - ff_hot
     - 19.96 mA, 15
     - 19.41 to 20.33 mA
     - 1.3%
     - 18.45 to 21.57 mA
     - 11 to 20

The tt and ss_cold rows come from the first run after the split; their sigma and spread
before trim were not kept, and the final signoff run gives them again (README results).
The spread before trim is also narrower than with eight replica cells (18.0 to 21.6 mA against
17.3 to 22.1 mA). Its cause was not looked into: with more instances the fixed seeds give
every device after the replica other draws.

``signoff run`` draws the locked mismatch row's samples at tt only. The project's own row
iq_trimmed_mismatch_corners draws the same 30 fixed-seed samples at the four extreme corners,
so that CI judges them too.

Settled RF figures
------------------

The RF benches now step their drive after DONE and read each level on its last ten periods.

* The cascode bias feed was cut from about 2 kohm to about 140 ohm (5 ns with the 38 pF), and
  each core gate feed from about 5 kohm to about 1.5 kohm (about 36 ns). A 1.2 kohm gate feed
  left 63 deg of phase margin in the VG loop at tt, so 1.5 kohm was kept. With the merged
  trim path the VG loop keeps 64.6 to 69.8 deg at tt, ss_cold and ff_hot (``signoff sim
  signoff/eskel.toml bias_loop --corner tt,ff_hot,ss_cold``).
* large_signal first held 0.35 V of source EMF a side for 40 ns from the onset, then stepped
  to 0.5, 0.6 and 0.7 V with 2 ns edges and 15 to 20 ns holds. psat is the largest output of
  the settled levels, and drain efficiency and PAE are taken at that level. The sweep first
  ran to 1.0 V; see "Top drive and the lv gate bound" for why it ends at 0.7 V.
* A second bench, compression, stepped through thirteen levels with 1 ns edges, holding
  20 ns where the gain expands, because there the gain follows the core bias and the bond
  wires, which settle over 10 to 15 ns. It printed op1db against the small-signal gain and
  against the peak gain. The gain expands by 5.8 to 7.3 dB over the five corners before it
  compresses (compression in the CI run of this revision, ``signoff run
  signoff/eskel.toml`` from .ci/run), so the two op1db figures differ by 1.1 to 1.5 dB.
  large_signal now runs this sweep alone (see "One drive sweep").
* XSPICE lowers trtol from 7 to 1 for the whole circuit when any code model is present,
  which doubled the RF steps. Both RF benches set xtrtol back to 7, and large_signal keeps
  it.
* ``make window-length`` (tt and ss_hot) is recorded under "Settled window (L1)" above.

Drawn core
----------

pa_core is now drawn, and its layout failures, with their causes and fixes, are kept in the
layout notes. Two of them bear on the circuit.

* The schematic's wire-load capacitors left pa_core, because LVS refuses ideal elements.
  The eskel rows of the README table therefore simulate the schematic without them, and the
  extraction holds 15.2 pF of wiring in their place.
* Failure: on the extracted core the differential output reflection exceeded 1 near the
  carrier (K −25 at tt), because about 1 pF of the drawn hv rows couples each tap to its
  own cascode node. Fix: two cross-coupled MIMs of about 0.98 pF, TAP_N to x_p and TAP_P to
  x_n (XCnt_p and XCnt_n), in the schematic and drawn in pa_core. small_signal at tt on the
  extracted core then gives K 281.4 and mu 1.023, and on the schematic with the MIMs K 306.2
  and mu 1.028 (layout notes, "Extracted core in the whole circuit").
* With that fix every eskel row simulates the extracted core. The README table gives the
  figures of the CI run (.ci/run on commit eb2712d).
* Unmet: the stretch row op1db has no figure at ss_hot and ff_hot on the extracted core. The
  drive sweep up to the rated 0.7 V compresses by at most 0.944 and 0.467 dB below the
  small-signal gain there, so the bench finds no 1 dB point; at the other corners
  it gives 21.37 (tt), 20.50 (ss_cold) and 22.63 dBm (ff_cold). With the schematic before
  the neutralization it found the point at all five corners (19.52 dBm at ss_hot). The
  neutralized core has less small-signal gain at the hot corners (15.98 dB at ss_hot against
  17.82 dB), so its large-signal gain stays within 1 dB of it up to the rated drive. No
  attempt has been made; the drive is not raised past 0.7 V because of the lv gate bound.
  The row stays on the pending list.

Real-number model
-----------------

model/eskel_model.sv models the stage at 3.0 GHz by its equations. The input is the
differential amplitude that delivers the input power into 100 ohm, and the output is the
differential amplitude into the 50 ohm load.

* AM-AM: the gain expands from the small-signal gain G_ss by a smooth term
  G(v) = G_ss (1 + (X − 1) s), s = (v/v_x)^n / (1 + (v/v_x)^n), and the expanded output
  u = G(v) v is limited by a Rapp curve, v_out = u / (1 + (u/v_sat)^2p)^(1/2p). A Rapp curve
  alone cannot follow the class-AB stage, whose gain rises by about 7 dB before it
  compresses.
* AM-PM: the output phase moves by k_x degrees per dB of expansion and k_c degrees per dB of
  compression, both dB figures taken from the AM-AM terms.
* Trim: I = k_die (I_0 + I_lsb (code + ROUND/2)), with k_die the die's factor (1 for the
  fitted die).

The model bench (``model``, measure/model_bench.py) runs two block simulations through the
corner's header and netlist: the large_signal drive sweep (13 settled levels from 5 mV to
0.7 V of source EMF a side) and the held-code run (benches/held_codes.sp, every code held
1 us with ROUND low). It fits the AM-AM parameters by least squares on the output power in
dB over the 13 levels, the two AM-PM slopes by linear least squares on the phase change, and
I_0 and I_lsb by a straight line through the 32 codes. The 1 dB compression input is then
interpolated between the transistors' levels, so no level sits on it, and the model is run
in Icarus there. p1db_error_db is the gap between the model's output and the transistors'
OP1dB. The fault driver_tank_in_microhenry (the driver tank entered as 0.75 uH) must pull
the fitted small-signal gain under the own row model_gain of 14 dB.

At tt on the extracted core (``signoff sim signoff/eskel.toml model --corner tt``, this
revision) the fit gave G_ss 20.02 dB, an rms AM-AM error of 0.060 dB, the largest model
error over the 13 levels 0.115 dB, and p1db_error_db 0.037 dB (OP1dB 21.37 dBm from the
transistors, 21.34 dBm from the model). I_0 is 13.54 mA and I_lsb 0.403 mA, and no code
lies more than 0.057 LSB from that line. The run took 397 s of CPU.

* Failure: the first AM-PM form, a phase that grows with r^2/(1 + r^2) of the output over
  its limit, fitted the tt sweep with 18.5 deg rms. The transistors' phase rises by about
  37 deg through the expansion and then falls by 45 deg into saturation, which no
  monotonic form follows. Fix: the phase linear in the expansion and the compression in dB,
  6.4 deg rms. The AM-PM is a record only, so no row depends on it.
* Failure: in the first run of the planted fault driver_tank_in_microhenry the fitted
  small-signal gain read 0.00 dB, because the fit bounded it from 0 to 40 dB while the
  faulty stage loses 18.7 dB. The fault was caught, but with a figure that was not the
  stage's. Fix: the bound is −40 to 60 dB, and a test fits a stage with 18.7 dB of loss. The
  CI run on commit 71c0adc then gave −18.77 dB under the fault.
* Failure: at ss_hot and ff_hot the first ``make model-corners`` run stopped with no record,
  because the bench read the 1 dB input that the sweep never reaches there. Fix: the bench
  prints compression_max_db and the fitted parameters and leaves the comparison out, and a
  test runs the comparison on a sweep with no 1 dB point.
* The expansion term's fitted limit (16.1 dB) lies far above the 7.2 dB of expansion that
  the transistors show, because compression already bends the curve where the expansion
  would still rise. The parameters are a fit, not device figures.

``make model-corners`` runs the model bench at every corner and writes
doc/model_parameters.rst. In its run on this revision the model's error at the 1 dB input was
0.037 dB (tt), 0.001 dB (ss_cold) and 0.010 dB (ff_cold), and the AM-AM fit error 0.046 to
0.060 dB rms at the five corners. At ss_hot and ff_hot the transistors compress by at most
0.944 and 0.468 dB up to the rated drive, so there is no 1 dB input and no error figure
there. The model's fitted small-signal gain runs from 16.50 dB (ss_hot) to 23.29 dB
(ff_cold). ``make model-curves`` draws the model's AM-AM and AM-PM over
46 dB of input power at tt with the transistors' levels (doc/model_curves.png), and
``make trim-histogram`` trims 300 dies through the model's code-to-current relation.

Trim logic
----------

trim_sar gained OUT_OF_RANGE and OVERRIDE_ROUND. OUT_OF_RANGE rises with DONE when all five
decisions agreed, so the code ended at 0 or 31. Under override ROUND follows OVERRIDE_ROUND,
so a tester that writes back the trimmed code with ROUND high gets the trimmed current
exactly. At the release ROUND is cleared and the search restarts from code 16 with DONE low.

The self-checking bench (logic/trim_sar_tb.sv) trims against the model's code-to-current
relation with a comparator that decides with ROUND low 1 ns after STROBE. It runs every target
code, the override at each of the 30 search cycles with codes 0 and 31 and ROUND both ways,
the write-back of every trimmed code, reset at every phase of every bit, and STROBE and DONE
against a reference at every clock step (80,235 checks). The reset test
(logic/trim_sar_reset_tb.sv) asserts RST_N with the clock running and the inputs known and
unknown, and counts unknown outputs.

* A die whose right code is exactly 0 or 31 is flagged OUT_OF_RANGE, because the search
  never compares those codes and cannot tell such a die from one beyond the range. The
  bench keeps the two cases as listed misses (known_misses = 2), and the datasheet states it.
* Failure: with the ROUND clear at release removed, the first bench reported no failure,
  because its comparator reads ROUND low. Fix: ROUND is checked at every cycle, and that
  copy then gives 3,600 failures.
* Failure: Icarus 13's vvp crashed when an automatic task's output argument was an element
  of an automatic real array. Fix: the look-ups go through a scalar.
* Other hand-made faults on scratch copies were all caught, among them a one-flop reset
  synchroniser (2,829 failures), STROBE one phase late (5,175) and DECISION sense swapped
  (198). The planted fault override_release_keeps_code gives 180.

Flow of the trim logic
----------------------

logic/flow/run_flow.sh runs the kit's stock OpenROAD flow on trim_sar (logic/flow/config.mk
and trim_sar.sdc), repaired at the slow and fast corners, and then times the routed result
with OpenSTA at the slow and at the fast Liberty, one corner at a time, with a 5% derate.
The derate is read back by timing the worst path from a register with the derate and then
the same path without it. The SDC bounds DECISION to 50 ns after the clock and the outputs
to 20 ns before the next, and leaves the tester pins and RST_N unchecked for hold, because
they pass through two-flop synchronisers.

The flow places 113 cells (1,903 um² of cells, 21 flip-flops) in a 109 by 109 um block and
runs in about 45 s on two threads. Setup slack is 48.7 ns (slow) and 49.5 ns (fast), hold
slack 0.29 ns (slow) and 0.12 ns (fast), with no detailed-route violation (``signoff sim
signoff/eskel.toml flow --corner tt``).

* Failure: pins on the east and west edges sat beside a power-ring via stack and left a
  Metal3 spacing error that took the router 16 iterations and 147 s. Fix: pins on the north
  and south edges only, and routing then takes 22 s.
* Failure: the first derate read-back timed the worst path again without the derate and
  picked a different path, which read 4.75%. Fix: the same path is timed both ways.
* Both corners use the flow's one nominal parasitic extraction. The slow Liberty is
  characterised at 125 C, beyond the specification's 85 C.

Trim-code histogram through the model
-------------------------------------

``make trim-histogram`` (model/model.mk) records the final trim code and trimmed current of
300 dies, run through the real trim_sar and the model's code to current. It is too long for
CI. At ``MODEL_JOBS=2`` it took 7 min 26 s of wall time and 826 s of CPU, almost all of it in
the transistor samples.

We make it in three steps.

* ``signoff sim signoff/eskel.toml trim --corner tt --samples 30`` runs the trim of 30
  fixed-seed mismatch samples on transistors, with pa_core extracted and the logic
  co-simulated. Each sample's run.log gives iq_pretrim_ma (code 16 with ROUND low, before
  the search), iq_ma and trim_code. A missing or garbled sample, or a trim that did not
  finish, stops the record.
* measure/trim_histogram.py turns each sample into a die factor and a target offset. The
  die factor is iq_pretrim_ma over the model's current at code 16 with ROUND low. The offset
  is iq_ma less the trimmed current that the model's relation gives the same die (the
  highest code whose current with ROUND low is at or below 20 mA, then ROUND high). It holds
  what the model does not carry: the comparator offset, the replica-to-core mismatch and any
  difference between the transistors' DAC and the model's relation. Each is fitted by a
  normal distribution (mean and sample sigma), and 300 dies are drawn from the two
  independently with seed 1.
* model/trim_histogram_tb.sv trims every die in one Icarus run: trim_sar, the model for the
  core and for the replica's view, and a behavioural comparator that decides with ROUND low
  1 ns after STROBE against 20 mA plus the die's offset. The current before trim is read
  under reset.

The model's trim parameters come from the tt record of the model bench
(build/model/corners from ``make model-corners``, else build/signoff/eskel from the CI run)
where one exists, and from the model's defaults otherwise. The record prints which. The run
below used the tt record of ``make model-corners`` on the extracted core (13.540 mA at code 0,
0.4032 mA a code).

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, 30 samples
     - Model, 300 dies
   * - die factor (mean, sigma)
     - 1.0003, 0.0627
     -
   * - target offset (mean, sigma)
     - −0.042 mA, 0.366 mA
     -
   * - current before trim (mean, sigma)
     - 20.00 mA, 1.25 mA
     - 19.87 mA, 1.16 mA
   * - trimmed current (mean, sigma)
     - 19.95 mA, 0.311 mA
     - 19.96 mA, 0.377 mA
   * - trimmed current, range
     - 19.30 to 20.67 mA
     - 18.71 to 20.94 mA
   * - outside 18.8 to 21.2 mA
     - 0
     - 1
   * - OUT_OF_RANGE
     - 0
     - 0
   * - final codes
     - 10 to 22
     - 8 to 26

Every die's code from the logic equals the code of the relation's closed form. One die of
300 ends outside the window, at 18.71 mA. It drew a target offset of −1.17 mA, 3.1 sigma
below the fitted mean. The fitted factor and offset are correlated by −0.195 in the samples, which the
independent draw leaves out.

.. image:: trim_histogram.png

Notes on reading the record:

* The offset is the difference of two quantized currents, the transistors' trim and the
  model's, and the model run adds its own quantization again. The record therefore errs
  wide, and its trimmed sigma (0.377 mA) sits above that of the samples it came from
  (0.311 mA). The one die outside the window is a result of that estimate, not a transistor
  run, and the locked mismatch row stays the figure that gates.
* A first run used the model's earlier defaults (0.30 mA a code against the transistors'
  0.40 mA) and spread the dies over codes 5 to 29. The defaults are now the tt fit.

One drive sweep
---------------

large_signal and compression ran the same kind of sweep and gave the same psat within about
0.01 dB (design review, X15). large_signal now runs compression's sweep alone: thirteen levels from 5 mV to 0.7 V EMF a side, 1 ns edges,
holds of 10 ns (5 and 10 mV), 15 ns (30 and 60 mV), 20 ns (0.1 to 0.16 V, where the gain
expands) and 14 ns above, 207 ns after the onset. Its post prints every figure of both
benches. Where the sweep reaches no 1 dB point it leaves op1db_dbm out and prints
compression_max_db, the largest compression below the small-signal gain. Every stepped record
is read by measure/stepped.py, whose ``levels(path)`` gives each level's drive, input and
output power, both rail powers, the output phase against the input (AM-PM) and its settling.

We ran ``signoff sim signoff/eskel.toml large_signal --corner C`` at tt and ss_hot on the
extracted core, and the four-level deck of the previous revision beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, four levels
     - tt, thirteen levels
     - ss_hot, four levels
     - ss_hot, thirteen levels
   * - psat
     - 21.420 dBm
     - 21.415 dBm
     - 19.403 dBm
     - 19.392 dBm
   * - drain efficiency, PAE
     - 40.82%, 36.00%
     - 40.83%, 36.01%
     - 35.75%, 31.09%
     - 35.74%, 31.07%
   * - op1db, op1db against the peak gain
     -
     - 21.37, 20.27 dBm
     -
     - none, 18.08 dBm
   * - small-signal gain, expansion
     -
     - 20.01 dB, 7.17 dB
     -
     - 16.48 dB, 6.21 dB
   * - compression_max_db
     -
     - 2.42 dB
     -
     - 0.944 dB
   * - settling at psat, largest over the levels
     - 0.002 dB, 0.008 dB
     - 0.003 dB, 0.044 dB
     - 0.003 dB, 0.012 dB
     - 0.005 dB, 0.029 dB
   * - core lv Vgs, hv Vds peaks
     - 1.461, 2.027 V
     - 1.459, 2.023 V
     - 1.307, 1.758 V
     - 1.305, 1.757 V
   * - VDD_PA pad, peak to peak
     - 0.112 V
     - 0.053 V
     - 0.076 V
     - 0.042 V
   * - points
     - 42,587
     - 57,716
     - 30,001
     - 43,270
   * - CPU time, ngspice alone
     - 226 s
     - 300 s
     - 179 s
     - 248 s

* psat moves by 0.004 dB (tt) and 0.011 dB (ss_hot), and the efficiencies by 0.02 points or
  less. op1db at tt and compression_max_db at ss_hot equal compression's figures in the CI
  run (21.37 dBm and 0.944 dB).
* The largest settling is at the expansion levels (0.044 dB at 0.13 V at tt, 0.029 dB at
  0.16 V at ss_hot), where the output still rises by that much from one ten-period window to
  the next at the end of the 20 ns hold. It enters gain_peak_db and so the op1db against the
  peak gain, not psat or the locked op1db.
* The hv Vds peak at tt and the pad swing are lower because the sweep no longer steps from
  no drive to 0.35 V in 2 ns. At tt the four-level deck's hv Vds peak came 6 ns after that
  step and its lowest pad voltage 1.7 ns after it. Every other peak is within 2.4 mV.
* Over the sweep the output phase against the input moves from −113.9 deg at 5 mV to
  −76.5 deg at 0.13 V and −121.8 deg at 0.7 V (tt), and from −125.6 to −88.2 and −109.6 deg
  (ss_hot, at 0.2 V for the middle figure).
* CPU time: the figures above are ngspice alone on one core for each run, two runs at a time,
  with other jobs on the machine. compression at tt took 322 s with 57,716 points, the same
  sweep, so one thirteen-level run costs about what compression did. The two signoff sim
  runs above took 430 s (tt) and 353 s (ss_hot) of user time each, post included, run side by
  side.

First run on a fresh clone
--------------------------

We ran ``make`` in a fresh clone with an empty HOME, before and after the change to its
benches target.

* Failure: on commit e2dfbe3 ``make`` stopped after 61 s with "there is no file
  build/merged/pa_core.spice" at the trim bench, once the logic, flow and transformer benches
  had run. The benches target depended on the logic image alone, so pa_core was never drawn
  or extracted. Fix: the benches depend on the merged extraction, which depends on the GDS.
* Failure: the same target ran each bench in its own ``signoff sim`` call without ``--out``,
  so each bench's records went to build/signoff/eskel.sim.BENCH, and build/signoff/eskel,
  which ``make plots`` reads, held none of them. Fix: every bench goes into one call with ``--out
  build/signoff/eskel``, because every call empties its folder.
* Failure: without ``--samples`` the trim bench drew the 30 mismatch samples of the locked
  mismatch rows at tt, and signoff sim prints nothing until its last run ends. Fix: the
  samples are off unless ``SAMPLES`` is set, and each step prints a line before it starts.
* Failure: on commit f7477f9 ``make SAMPLES=30`` passed ``--samples 30`` to the one call of
  every bench. signoff sim draws the samples for every bench of a call, not only for the rows
  that have them, so after the 30 trim samples it went on to large_signal's, at about 380 s
  each. We stopped it at large_signal's third sample. Fix: the benches call always has
  ``--samples 0``, and with ``SAMPLES`` set the benches of the rows with samples (trim) run in
  a second call into build/signoff/eskel-mismatch.

With these fixes ``make`` and ``make mismatch SAMPLES=30`` passed on their first runs. The README
gives the commit and the time of each step.
