Design notes
============

These notes keep each design failure met while building Eskel, with its cause and fix, and
the results of the design runs that sit outside CI. Figures are from the schematic (no
block is drawn yet) and name the command that made them.

Core drive at 3 GHz
-------------------

The plan's half-circuit case (finding R1 of the design review) showed a static cascode gate
passing only about 32 mA of fundamental current at 3 GHz. We reproduced it first, with one
side of lv 2400 um under hv 2400 um, the real two-segment tap load tuned with 4.5 pF and an
ideal 0.5 V gate drive at tt. These runs were scratch decks, built from the same devices as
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

* Fix: the hv cascode of each side is 30 cells of 120 um (one PCell each, ``m=30`` on the
  kit device), and the two hv gates share one node held by a 38 pF MIM. The gate
  resistance seen by each side is then about 1.2 ohm.
* Result: a static cascode bias from VDD_PA_REF through rppd now passes about 100 mA of
  fundamental, so the plan's opposite-tap MIM and adaptive VCAS are both dropped. The
  trim then sees exactly the cascode bias the core runs with.
* The hv width went from 2400 um to 3600 um a side, where the half-circuit runs gave
  18.3 dBm and 30% drain efficiency.

Driver tank
-----------

The first driver resonated at 2.6 GHz with 0 dB of gain, because the hv gate coupling loaded
its tank. With the static cascode the driver only drives the lv gates through 20 pF MIMs.
The tank inductor is 0.75 nH with Q 10, damped by a 1 kohm rppd, and the driver runs 18 mA a
side. The small-signal gain is about 20 dB at tt.

Cascode hold node
-----------------

The adaptive VCAS of attempt 3 held its node with 10 pF behind a 50 kohm bleed, a 2 us time
constant, so the core current was still rising during the trim and the search ended 5% low.
The bleed was cut to 5 kohm, and the node was then removed with the static cascode. Any
bias node that the trim depends on must settle within the 1 us between the rails and the
release of RST_N.

Generator finger width
----------------------

The first VG generator used 6 um fingers against 10 um in the core, and its current at code
16 came out 17% high. Core, replica and generator now use fingers of 6 um (the replica
5.85 um, see below).

Replica drain offset
--------------------

The replica drain sits at V_SENSE, about 1.1 V, against 1.5 V at the core taps, and the
replica carried 2.9% more current than one tenth of the core at equal VG (ratio 9.72 at
code 16). The replica's lv cells are 2.5% narrower, which gives a ratio of 10.02 at tt.

Trim error in the mismatch run
------------------------------

The first mismatch run of the trim ended between 17.4 and 21.7 mA, 18 of 30 samples outside
the 6% window. Two causes were found.

* The comparator's offset reached 20 to 30 mV, about three LSB at V_SENSE, and some
  samples stuck at one decision. A preamplifier ahead of the StrongARM latch, with a gain of
  about four and a wider latch input pair, brought the residual at the end of the search
  under 6 mV.
* The kit draws one absolute length error (2 nm sigma) for every lv instance, however wide.
  At L 0.13 um that alone gave 2.5% sigma between two 468 um devices. The core lv device of
  each side is now 20 cells of 120 um and the replica eight cells of 58.5 um, so the
  replica matches the core's average.

With both fixes the 30 samples ended between 19.30 and 20.84 mA
(``signoff sim signoff/eskel.toml trim --corner tt --samples 30``).

Benches
-------

* d_cosim with Icarus cannot run a second transient in one ngspice session. The
  compression bench therefore steps its drive inside one transient after DONE, and the
  small-signal bench runs two ngspice decks, one for the trim and one for the S-parameters
  with the trimmed code held at the DAC inputs.
* The first compression record read negative input power, because its ammeter source was
  written against the current direction that the measurement expects.
* The class-AB gain expands by about 6 dB before it compresses, so the compression sweep
  runs to 1 V a side, past the saturation drive.
