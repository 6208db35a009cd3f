Design review
=============

The plan was reviewed before design work, and the cases below were found by working
concrete examples through it. S1 came from a second reading of the plan and the
specification. Each row gives the failing case, its severity, what the
design does about it and the test or run that covers it now. Design runs are make targets
whose results are kept in the design notes with the command that made them. Every figure
below is from the schematic, in the run or test named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With its gate held at VDD_PA the hv cascode passed about 32 mA of fundamental at
       3 GHz against the 80 mA that 16 dBm needs.
     - serious
     - The loss came from the kit's hv model, which puts about 35 ohm in series with the
       gate of every instance. The core's hv devices are 60 parallel cells of 120 um a
       side, and their shared gate node is held by a 38 pF MIM. A static VCAS then passes
       120 mA at tt and 91 mA at ss_hot, so neither the opposite-tap coupling nor the
       adaptive VCAS is used.
     - ``make core-half``; large_signal at every corner; small_signal (K) at every corner
   * - R2
     - The driver's drain peaks near its breakdown at ff_cold with the drive that ss_hot
       needs.
     - serious
     - The saturation drive is set once (a sweep ending at 0.7 V a side from 50 ohm since
       L1). The driver is cascoded by an hv device, so its lv drain peaks under 0.9 V at
       every corner, and the hv drain takes the tank swing.
     - large_signal prints ``driver_vds_peak_v`` at every corner; ``make crossings``
   * - R3
     - A VG diode at the wrong drain voltage made the spread before trim leave the DAC
       range at ff_hot.
     - serious
     - The VG generator is a 1/100 copy of one core side, lv under hv, with its hv gate on
       the cascode bias, closed by a source follower.
     - trim at ff_hot and ss_cold in signoff; ``make held-codes``; bias_loop at every corner
   * - R4
     - Comparator kickback moved the trip point by about 15 LSB.
     - serious
     - Equal 5 pF MIM capacitors on V_SENSE and V_REF, and a resistively loaded preamplifier
       ahead of the StrongARM latch.
     - ``make comparator-trip``; iq_trimmed at every corner
   * - R5
     - The trim error budget did not close at 6%.
     - serious
     - R_S and R_REF come from one 800 ohm rppd unit. A half-LSB cell rounds the result at
       DONE. The core and replica lv devices are split into cells, because the kit draws
       one length error for each instance.
     - iq_trimmed_mismatch (30 samples); ``make iref-step``
   * - R6
     - A shared supply pin read the replica and reference with the core.
     - serious
     - VDD_PA feeds the centre taps only. The replica, generator, DAC mirror and
       resistors sit on VDD_PA_REF.
     - trim prints ``vdd_pa_ma`` and ``vdd_pa_ref_ma``
   * - R7
     - Releasing the tester override left a stale code and a high DONE.
     - serious
     - OVERRIDE_EN passes a two-flop synchroniser, and its release loads code 16, holds
       DONE low and restarts the search.
     - row logic_bench: the override at each of the 30 search cycles with codes 0 and 31,
       released; planted fault override_release_keeps_code
   * - R8
     - Without TMAX the RF benches ran for hours.
     - serious
     - Every transient sets TMAX and prints its point count. The RF drive starts after
       DONE in the same transient. psat with every step in the RF window bounded to 2 ps
       differs by 0.002 dB.
     - point counts in every bench; ``make psat-tmax``
   * - R9
     - "1/N of the core" was ambiguous, which could put the search at code 31.
     - moderate
     - The replica is one tenth of both sides together, its lv device one 12 um cell for
       each core lv cell. The reference copy is 103 units against 104, which offsets the
       replica's lower drain voltage at every corner.
     - ``make replica-ratio``
   * - R10
     - A reversed winding passed a closed form written from the same netlist.
     - moderate
     - The transformer check also reproduces the lossless limit of the published
       two-segment expression, 3.711 ohm.
     - transformer bench; planted fault ``reverse_winding``
   * - O1
     - Equation (1) of the autotransformer paper does not describe its own one-segment
       network.
     - moderate
     - The closed forms are derived from the simulated network. The published equations
       are printed beside them for reference.
     - transformer known-answer tests, with equation (1) kept as a listed miss
   * - S1
     - A trim released while VDD_PA_REF is still down takes its first decisions from a
       comparator without input. It ends at a wrong code with DONE high (17.2 mA at
       ss_cold, 23.9 mA at ff_hot).
     - serious
     - RST_N must stay low until VDD, VDD_PA, VDD_PA_REF and IREF have settled. The port
       table and the datasheet state the rule.
     - rows startup_vdd_pa_last and iq_trimmed_vdd_pa_last at every corner; ``make
       late-pa`` shows the wrong code when RST_N is released first

Second review
-------------

The built schematic and the layout plan were reviewed a second time, by reading the
netlists and by short runs on scratch copies, and the mismatch row was widened to every
corner. Every finding is below with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The RF figures were read 2 to 12 ns after the drive started, while vcas and the core
       gates were still recovering with 100 to 120 ns time constants, and the one fixed drive
       of 0.35 V sat below saturation.
     - serious
     - The cascode bias feed is about 140 ohm (5 ns) and each core gate feed about 1.5 kohm.
       large_signal steps its drive from 0.35 to 0.7 V after a 40 ns first level, reads
       each level on its last ten periods, and takes psat as the largest settled output,
       with efficiency and PAE at that drive. 0.7 V is the largest drive that keeps the core
       lv gate within its bound at every supply crossing.
     - psat, drain_efficiency and pae at every corner; large_signal prints op1db against
       the small-signal and the peak gain; ``make window-length`` at tt and ss_hot, recorded
       in the design notes
   * - L2
     - The reference copy's cascode gate sat on VDD_PA_REF, so the trim target moved by
       about ±4% across corners before any mismatch.
     - serious
     - IREF enters a stacked hv and lv diode. The hv diode's gate is the cascode bias of the
       copy and of every DAC cell, so their drains sit at the diode's voltage at every corner
       and supply end. The replica's drain offset is nulled by a copy of 103 units against
       104, a ratio that holds at every corner.
     - ``make replica-ratio`` at every corner and both supply ends; iq_trimmed at every
       corner; iq_trimmed_mismatch at tt and the own row iq_trimmed_mismatch_corners at the
       four extreme corners
   * - L3
     - The comparator's nmos preamplifier lost its gain at 1.23 V of input common mode, and
       offsets of 4 to 8 LSB put 29 of 120 mismatch samples outside the window.
     - serious
     - The preamplifier loads sit on VDD_PA_REF, its tails are IREF units, and a second
       stage of the same kind follows. The trip point stays within 0.01 mV at 0.95 and
       1.25 V of common mode at every corner, and the offset is 1.7 mV sigma at ff_hot.
     - ``make comparator-trip`` at both common-mode ends and every corner, from both
       decisions; iq_trimmed_mismatch and iq_trimmed_mismatch_corners
   * - L4
     - The DAC weights were scaled widths, and one step at ff_cold was 2.2 LSB.
     - serious
     - The IREF diode, the reference copy, every DAC weight, the base and the half-LSB cell
       are one lv unit under one hv unit, in one family that the layout will draw as one
       array. bias takes NB from pa_core. The largest step is at most 1.02 of the mean step.
     - ``make held-codes`` (all 32 codes at every corner) and ``make held-codes-mismatch``
   * - L5
     - The DAC output mirror had 0.29 V of headroom at ss_cold, and code 31 gave only
       +22.5% over code 16.
     - serious
     - A four-to-one pmos mirror of wide units in weak inversion, and a VG generator whose
       hv drain hangs from a pmos diode, so codes 0 to 31 span −31.9 to +30.0% or more at
       every corner.
     - ``make held-codes`` and ``make held-codes-mismatch`` (ss_cold)
   * - L6
     - Four MIMs exceeded the largest MIM of the layout rules.
     - serious
     - Every MIM is made of equal units of at most 75 um square, repeated as instances.
     - DRC of the drawn pa_core in ``signoff run signoff/pa_core.toml``
   * - L7
     - Magic extracts one device per finger, about 4,600 MOS against 143 in the schematic,
       which would take CI to hours.
     - serious
     - measure/merge_extracted.py merges the fingers back into the schematic's devices and
       keeps every capacitor. signoff's match accepts the merged netlist as the project's
       extraction.
     - pex and lvs of signoff/pa_core.toml; the merge's tests; psat_extracted and every
       eskel row at every corner on the merged extraction
   * - L8
     - The sense branch had no resistance budget, and 3 ohm moved the trim by one code.
     - moderate
     - V_SENSE and V_REF are taken at the resistor terminals, and the tops of R_S and R_REF
       join at one point. The branch is 0.17 to 0.31 ohm at worst case by hand.
     - trim at ss_cold with 0.172 ohm inserted, 30 samples, recorded in the layout notes
   * - L9
     - The high-current paths had no resistance budget.
     - serious
     - The drain path is 29 to 58 mohm at worst case, within 0.1 ohm. The source return is
       over its 50 mohm budget.
     - large_signal at ss_hot with the drawn resistances inserted (−0.68 dB), recorded in
       the layout notes; the source return is pending
   * - L10
     - A planted circuit fault that only refits the model cannot fail model_agreement,
       because the model is fitted to the faulty circuit too.
     - moderate
     - The circuit fault is aimed at the model's fitted small-signal gain, which the own
       row model_gain holds to the specification's 14 dB.
     - fault driver_tank_in_microhenry (the driver tank entered in microhenry) must fail
       row model_gain
   * - L11
     - K was large only because the cascodes isolate, mu was 1.13, and no bench had a
       package or judged the common mode.
     - serious
     - The RF benches have a bond wire of 1 nH and 0.1 ohm on every supply, ground and RF
       pin. small_signal prints mu beside K and the common-mode reflections with the
       floating 50 ohm load.
     - rows stability_mu and common_mode_stability at every corner
   * - L12
     - The centre taps had no decoupling, the common mode resonated 13% below the carrier,
       and with the package the circuit oscillated in common mode.
     - serious
     - Damped on-chip decoupling on VDD_PA (405 pF), VDD (101 pF) and VDD_PA_REF (51 pF),
       and the tap tuning MIMs meet at a node with 10 ohm to VSS that damps only the common
       mode.
     - large_signal prints the VDD_PA pad swing at every corner; common_mode_stability
   * - L13
     - ngspice lowercased the absolute d_cosim image path, so a checkout whose path has a
       capital letter broke the small-signal bench.
     - moderate
     - The small-signal command links the image into its run folder and names it by a
       relative path.
     - one run of small_signal from a checkout under /tmp/CapCheck/Eskel, recorded in the
       design notes
   * - L14
     - Only the driver's lv drain was printed among the device peaks.
     - moderate
     - large_signal prints the core's hv Vds, Vdg, lv Vds and Vgs peaks, the tap peak and
       the driver's lv drain at every corner.
     - large_signal at every corner, ``make crossings``; the bounds and the hv
       drain-to-bulk reasoning are in the datasheet
   * - L15
     - DONE fell when the override took effect, not at its release as the datasheet said,
       and ROUND stayed low under override, so a written-back code gave half an LSB less.
     - moderate
     - OVERRIDE_ROUND sets ROUND under override, and the datasheet states when DONE falls
       and rises.
     - row logic_bench: write-back of every trimmed code with OVERRIDE_ROUND high and low

Third review
------------

The drawn and extracted core was reviewed a third time, after a clean-clone CI run, by
reading the configuration, the netlists and the logic and by runs on scratch copies. The
findings that the layout revision takes are marked "not built yet" and stay on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - The locked mismatch row had no corners list, so its samples ran at tt only, and a
       pending row blamed the tool for it.
     - serious
     - The locked row now lists the five corners. The own row for the extreme corners and
       the pending row went.
     - row iq_trimmed_mismatch, 30 samples at every corner
   * - X2
     - The spread before trim was printed by the trim bench but shown nowhere.
     - serious
     - The locked stretch row iq_pretrim_mismatch prints the same samples' current at code
       16 before the search, beside the trimmed row. The README's table and the datasheet's
       summary carry both, and a datasheet plot shows every sample before and after trim.
     - row iq_pretrim_mismatch at every corner; the datasheet summary and mismatch plot,
       generated from the CI run
   * - X3
     - The stability rows were set by the bond wires at 12 GHz, not by the core.
     - serious
     - small_signal prints the lower of mu and mu' from 2.5 to 3.5 GHz, the core-band
       common-mode reflection, and \|Delta\| beside K. The own row core_band_mu holds that mu to
       at least 1.1 at every corner.
     - row core_band_mu at every corner; planted fault neutralization_own_side, with each
       neutralization MIM on its own side's cascode node, caught by that row
   * - X4
     - The small-signal gain peaks about 10% above the carrier on the extracted core.
     - moderate
     - Not built yet: the tuning re-centred and band-edge gain rows.
     - not built yet (pending)
   * - X5
     - Device voltages are printed but not judged.
     - moderate
     - Own rows on the large_signal peaks at every corner: core lv Vgs and Vgd at most
       1.6 V, lv Vds and driver Vds at most 1.8 V, hv Vds and Vdg at most 3.0 V. The
       datasheet gives the bounds and their sources.
     - rows core_lv_vgs_peak, core_lv_vgd_peak, core_lv_vds_peak, core_hv_vds_peak,
       core_hv_vdg_peak and driver_vds_peak at every corner
   * - X6
     - The trim block returns its current through one 2 um Metal3 strap.
     - moderate
     - Not built yet: the strap widened and doubled, the south stub joined.
     - not built yet (pending)
   * - X7
     - The replica's lv devices are not drawn as the core's cell.
     - moderate
     - Not built yet.
     - not built yet (pending)
   * - X8
     - The lv source return has two untried remedies.
     - moderate
     - Not built yet: the third recorded attempt.
     - pending row source-return-resistance
   * - X9
     - Nothing keeps chip fill off the RF core.
     - low
     - Not built yet: the kit's no-fill layers.
     - not built yet (pending)
   * - X10
     - Antennas are not checked by signoff.
     - low
     - Not built yet: an own command bench with the kit's antenna deck.
     - not built yet (pending)
   * - X11
     - The coil model is about 1.1 dB less lossy than the reference paper's measured coil.
     - moderate
     - Q 10 stays the specification's. The transformer bench prints the minimum insertion
       loss of both forms, and the datasheet sets it beside the paper's measured figures
       with the reason. At ss_hot with the coil at Q 3 the drain efficiency falls to 18.8%,
       below the specification's 25%, and the datasheet says so.
     - transformer bench (loss_min_one_segment_db, loss_min_two_segment_db); ``make
       coil-q``, recorded in the datasheet and the design notes
   * - X12
     - ``make`` failed on a fresh clone and was silent for minutes on a built tree.
     - serious
     - ``make`` draws and extracts pa_core first, runs every bench at one corner (tt unless
       CORNER is given) with no mismatch samples unless SAMPLES is given, prints each step
       and ends with a summary. ``make plots`` draws from that run or says what it lacks.
     - ``make`` and ``make plots`` in a fresh clone with an empty HOME, timed in the README
   * - X13
     - A trim that ran out of range still raised DONE, an unknown DECISION went unreported,
       and the override could not set ROUND.
     - moderate
     - OUT_OF_RANGE is set with DONE when all five decisions agree, OVERRIDE_ROUND sets ROUND
       under override, DONE is low under override and until the restarted search ends, and
       the logic bench counts an unknown DECISION at a sampling edge or an unknown
       OVERRIDE_EN as a failure. A die whose right code is exactly 0 or 31 is also flagged,
       because the search never compares those codes. The bench keeps those two cases as
       listed misses.
     - rows logic_bench and logic_reset; fault override_release_keeps_code; a pytest test
       runs the bench with unknown inputs driven and expects its two failures
   * - X14
     - Plot titles and notes did not match the run they named.
     - moderate
     - The plots and the datasheet's summary are drawn from one run's records, and each
       title names the netlists in that run's cell files and its commit. The design and
       layout notes are rewritten as the current design block by block, with the failures in
       one table.
     - reading; doc/plots.py and doc/datasheet_tables.py with their tests
   * - X15
     - large_signal and compression simulated the same drive sweep. On the extracted core
       compression's 0.7 V level gave psat within 0.011 dB of large_signal's at all five
       corners, and the two benches took about 1,300 s of CPU a CI run.
     - low
     - One stepped bench, large_signal, from 5 mV to the rated 0.7 V, prints psat, drain
       efficiency, PAE, op1db against both gains and the stress peaks. The row op1db reads
       large_signal.op1db_dbm.
     - large_signal at every corner in both configurations; the tt and ss_hot runs and their
       CPU time in the design notes
