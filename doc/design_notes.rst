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
``make replica-ratio`` gives a ratio of 0.0992 at code 16 at tt, and the trim then lands at
19.95 mA at code 16.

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

The signoff run (``signoff run signoff/eskel.toml``, schematic) now ends its 30 samples
between 19.11 and 20.43 mA. The tightest corner is
ss_cold, which lands at 19.03 mA, 0.23 mA inside the window.

Benches
-------

* The schematics give no junction areas, because the kit's MOS wrappers compute them from
  w and ng when none are given. Wire loads on the RF and bias nets are estimated
  capacitors in each cell.
* d_cosim with Icarus cannot run a second transient in one ngspice session. The
  compression bench therefore steps its drive inside one transient after DONE, and the
  small-signal bench runs two ngspice decks, one for the trim and one for the S-parameters
  with the trimmed code held at the DAC inputs.
* The first compression record read negative input power, because its ammeter source was
  written against the current direction that the measurement expects.
* The class-AB gain expands by about 8 dB before it compresses (doc/compression.png), so
  the compression sweep runs to 1 V a side, past the saturation drive.
* The comparator trip bench first used a 3 um by 9 um resistor unit, not the one of
  pa_core. It now uses pa_core's 2 um by 5.92 um unit.

Design runs
-----------

Each run below is a make target of design/design.mk, run on the design configuration
design/runs.toml with ``make TARGET``. Its printed figures are kept in
build/design/TARGET.txt. All were run on the circuits of this revision.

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
     - 119.7 mA
     - 18.91 dBm
     - 2.29 V
     - 0.78 V
   * - ss_hot
     - 91.4 mA
     - 16.65 dBm
     - 1.98 V
     - 0.65 V

DAC end codes (R3)
~~~~~~~~~~~~~~~~~~

``make end-codes``: the core current with codes 0, 16 and 31 held at the DAC inputs. The
trim can reach 20 mA at every corner, with the least range left at ss_cold (code 31 gives
8% above the target) and ff_hot (code 0 gives 13% below it).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 14.13 mA
     - 19.79 mA
     - 24.78 mA
   * - ss_cold
     - 12.81 mA
     - 17.67 mA
     - 21.65 mA
   * - ss_hot
     - 13.48 mA
     - 18.88 mA
     - 23.57 mA
   * - ff_cold
     - 14.96 mA
     - 20.76 mA
     - 25.88 mA
   * - ff_hot
     - 17.49 mA
     - 23.73 mA
     - 29.20 mA

Replica ratio (R9)
~~~~~~~~~~~~~~~~~~

``make replica-ratio``: at code 16 and tt the core draws 19.79 mA and the replica
1.964 mA, a ratio of 0.0992. V_SENSE sits 2.7 mV above V_REF there.

IREF stepped across one LSB (R5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iref-step``: the trim at tt with IREF from 100 uA to 101.94 uA in quarter-LSB
steps. The target is 200 times IREF, and the DAC and the reference copy both follow IREF,
so the code stays at 16 and the trimmed current tracks the target within 0.35%.

.. list-table::
   :header-rows: 1

   * - IREF
     - Code
     - Trimmed current
     - Target
   * - 100.000 uA
     - 16
     - 19.955 mA
     - 20.000 mA
   * - 100.485 uA
     - 16
     - 20.046 mA
     - 20.097 mA
   * - 100.970 uA
     - 16
     - 20.137 mA
     - 20.194 mA
   * - 101.455 uA
     - 16
     - 20.229 mA
     - 20.291 mA
   * - 101.940 uA
     - 16
     - 20.320 mA
     - 20.388 mA

Saturated power against step size (R8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make psat-tmax``: large_signal at tt as in CI (TMAX 5 ns, 12847 points) and
with a bench-only PWL source that bounds every step in the RF window to 2 ps
(32470 points). psat is 21.730 dBm and 21.728 dBm, and drain efficiency 40.48% and
40.46%. A run at TMAX 2 ps from the start was not made, because its 2.5 million steps over
the trim would take hours. A first attempt was stopped after about two minutes.

Power-up order (S1)
~~~~~~~~~~~~~~~~~~~

``make late-pa``: the trim with VDD_PA and VDD_PA_REF rising from 2 us to 2.5 us, after
RST_N was released at 1.5 us. The first decisions read a comparator without input, and the
search ends at a wrong code at ss_cold and ff_hot while DONE is high. With RST_N released
after the rails (rows startup_vdd_pa_last and iq_trimmed_vdd_pa_last of the signoff run)
every corner ends at the same code as the normal power-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, RST_N early
     - Current, RST_N early
     - Code, RST_N after the rails
     - Current, RST_N after the rails
   * - tt
     - 16
     - 19.96 mA
     - 16
     - 19.95 mA
   * - ss_cold
     - 15
     - 17.15 mA
     - 21
     - 19.03 mA
   * - ss_hot
     - 17
     - 19.31 mA
     - 17
     - 19.31 mA
   * - ff_cold
     - 16
     - 20.93 mA
     - 15
     - 20.26 mA
   * - ff_hot
     - 16
     - 23.92 mA
     - 7
     - 20.22 mA

Comparator trip point (R4)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make comparator-trip``: the comparator with the R_S and R_REF networks and their 5 pF
capacitors, the replica current stepped by 1 mV at V_SENSE and then bisected. The trip
point is the V_SENSE − V_REF at which DECISION changes, approached from decision 0; the
bench does not approach it from decision 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point
     - Delay, rising and falling
     - Kick on V_SENSE and V_REF
   * - tt
     - 0.002 mV
     - 0.52 and 0.56 ns
     - 2.74 and 2.87 mV
   * - ss_cold
     - 0.008 mV
     - 0.99 and 1.05 ns
     - 1.02 and 1.06 mV
   * - ff_hot
     - 0.031 mV
     - 0.37 and 0.40 ns
     - 4.89 and 5.14 mV

Crossings
~~~~~~~~~

``make crossings``: the shortest benches at the process extremes with the opposite supply
ends (ss_cold_high: ss, −40 C, VDD 1.32 V, VDD_PA 1.6 V; ff_hot_low: ff, 85 C, VDD 1.08 V,
VDD_PA 1.4 V), and large_signal at ss_hot_driver (ss, 85 C, VDD 1.32 V, VDD_PA 1.4 V), where
the driver swings most against the lowest cascode gate. Every figure meets its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_driver
   * - phase margin of the VG loop
     - 73.6 deg
     - 77.0 deg
     -
   * - current at codes 0, 16, 31
     - 13.90, 19.34, 23.98 mA
     - 14.90, 20.59, 25.74 mA
     -
   * - comparator trip point
     - 0.012 mV
     - 0.030 mV
     -
   * - trimmed current, code
     - 20.00 mA, 18
     - 19.91 mA, 14
     -
   * - psat, drain efficiency
     - 23.27 dBm, 44.6%
     - 19.76 dBm, 34.9%
     - 19.15 dBm, 31.1%
   * - driver lv drain peak
     - 0.69 V
     - 0.63 V
     - 0.52 V
