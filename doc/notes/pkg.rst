Package, decoupling and common mode
===================================

Eskel now has on-chip decoupling on every supply and a damped common mode at the centre taps,
and the small-signal bench runs with the bond wires of the RF benches. Every figure here is
from the schematic. The attempts were scratch copies of eskel.sp with the sizes given, run in
the small-signal deck or in a short transient that holds the trimmed code and starts the RF
from the operating point. Those copies were not kept.

Package
-------

benches/lib/package.inc keeps one wire a pin, 1 nH and 0.1 ohm, with no coupling between
wires. VSS has a single wire, so the return of every supply passes 1 nH. A PA package would
normally ground the die through several wires or down-bonds, and we kept the single wire as
the harder case. The small-signal deck now includes package.inc, places eskel on its pads and
puts the supplies and the four ports on the board side.

Stability figures
-----------------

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
---------------------------------------------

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
-------------------------------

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
-------------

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
--------------------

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
  |S22dd| about 0.97. Without the package mu was 1.13 at 2.2 GHz (tt). The margin is thin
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
--------------------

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
---------------------

A scratch copy of the trim bench with package.inc in place of no_package.inc, run through
``signoff sim`` beside the trim bench at tt and ff_hot, ends at the same code as the trim
bench: 16 at tt (19.92 mA against 19.96 mA) and 7 at ff_hot (20.12 mA against
20.22 mA). It takes 18.6 s at tt and 19.7 s at ff_hot (7484 and 7614 points), against 13.8 s
and 11.1 s without the package.

CPU time
--------

* small_signal: about 14 s a corner, as before the package, 69 s of CPU for the five
  corners. The trim deck takes most of it.
* large_signal: about 48 s a corner with the package and the decoupling, 240 s of CPU for
  the five corners. Before the decoupling it did not finish in 30 minutes.
* compression at tt (``signoff sim signoff/eskel.toml compression --corner tt``): 284 s with
  106,210 points, op1db 21.38 dBm. It was not run at the other corners.
