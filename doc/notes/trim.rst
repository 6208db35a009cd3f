Trim path
=========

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
-----------------------------------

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
-------------

Every weight is a number of units with m on the kit device, and each cell's switch units
scale with its current units. Note that copies made with m share one mismatch draw, width
error included, which is pessimistic for the sum of a cell.

* Failure: the first unit DAC had no cascodes. Its units sat at 0.44 to 0.82 V of Vds against
  NB at 0.38 to 0.47 V, and the base cell carried 4% more than its ratio at tt and 7.4% more
  at ff_hot (``signoff sim design/runs.toml replica_ratio`` with the device currents probed).
  The steps stayed uniform but the spread before trim grew. Fix: an hv unit on the IREF gate
  above each cell's switch. I_B at code 16 is now 96.7 to 101.8 uA.
* Failure: with 0.5 us per code, the first step of the held-code run read 0.89 of the mean
  step at ss_hot. The core gates follow VG through their 5 kohm feeds, so the core current
  was still moving. At 1 us per code the smallest step is 0.98 of the mean. The replica's
  gate sits on VG directly, so the trim's own decisions do not wait for this.

``make held-codes`` holds every code for 1 us from 3 us and reads the core current over the
last 60% of each hold. Codes 0 to 31 span −31.8 to −32.3% and +30.0 to +30.8% around code 16.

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
     - 0.982
   * - ss_cold
     - 13.18 mA
     - 19.34 mA
     - 25.14 mA
     - 1.004
     - 0.980
   * - ss_hot
     - 13.56 mA
     - 19.96 mA
     - 26.05 mA
     - 1.011
     - 0.974
   * - ff_cold
     - 13.51 mA
     - 19.90 mA
     - 25.94 mA
     - 1.009
     - 0.987
   * - ff_hot
     - 13.65 mA
     - 20.16 mA
     - 26.38 mA
     - 1.019
     - 0.980

``make held-codes-mismatch`` runs five mismatch samples at ss_cold. Code 16 falls between
16.86 and 20.37 mA, the span stays between −31.4 and −33.0% and between +29.6 and +31.3%, and
the largest step is 1.03 to 1.06 of the mean.

DAC output and VG generator (L5)
--------------------------------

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
---------------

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
-------------------------------

``signoff sim signoff/eskel.toml trim --corner C -j 2`` for each corner. Every row of the trim
bench is met at the five corners. The ±4% goal is not met at every corner, and the cause is
below.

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
---------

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
--------------

One trim run at tt takes 14.4 s of one core (``/usr/bin/time signoff sim
signoff/eskel.toml trim --corner tt --samples 0 -j 1``, two runs in 28.8 s), against 11.6 s
for the previous revision on the same machine and load. It has 5163 points against 4833.
The mismatch row's 150 runs then take about 7 minutes more of CPU time. A held-code run takes
about 14 s, a replica-ratio run 3 s and a comparator-trip run about 100 s.

Other runs on this revision
---------------------------

* ``make iref-step``: the code stays at 15 from 100 to 101.94 uA and the trimmed current
  tracks 200 times IREF within −1.1% (19.78 to 20.16 mA).
* ``make late-pa``: with RST_N released before VDD_PA and VDD_PA_REF, every corner now ends
  between 19.92 and 20.37 mA, at codes 16 or 17. No row covers that order, so the power-up
  order of the datasheet stands.
* ``make crossings`` was not run on this revision.
