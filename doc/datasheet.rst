Eskel datasheet
===============

Eskel is a 3 GHz class-AB power amplifier stage for a transceiver on IHP SG13G2. It
delivers at least 16 dBm into 50 ohm differential through a two-segment step-up
autotransformer and trims its core quiescent current to 20 mA at power-up. The measured
figures, each with the run that made it, are in the results table of the README. pa_core is
drawn, and every figure there is from its merged extraction (the extracted core), with the
other blocks as schematics. Below, "the CI run" is the ``signoff run signoff/eskel.toml`` that
.ci/run made on commit eb2712d, on the extracted core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDD (driver, comparator, bias, DAC buffers, trim logic)
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VDD_PA and VDD_PA_REF
     - 1.4 V
     - 1.5 V
     - 1.6 V
   * - IREF, sourced into the pin
     -
     - 100 µA
     -
   * - CLK of the trim logic
     -
     - 10 MHz
     -
   * - Junction temperature
     - −40 °C
     -
     - 85 °C
   * - Frequency
     -
     - 3.0 GHz
     -

Ports of eskel
--------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN_P, RFIN_N
     - input
     - RF input, terminated on chip by 50 ohm rppd to VSS per side (100 ohm differential)
   * - RFOUT_P, RFOUT_N
     - output
     - RF output into a 50 ohm differential load
   * - VDD
     - supply
     - 1.2 V rail
   * - VDD_PA
     - supply
     - 1.5 V rail to the autotransformer centre taps only, so its current is the core current
   * - VDD_PA_REF
     - supply
     - the same rail as VDD_PA on its own pin, for the replica, VG generator, DAC mirror,
       R_S, R_REF and the cascode bias
   * - VSS
     - ground
     -
   * - IREF
     - input
     - 100 µA reference current
   * - TC4 to TC0, ROUND
     - input
     - trim code and half-LSB cell, from TRIM_CODE[4:0] and ROUND of the trim logic
   * - STROBE
     - input
     - comparator clock from the trim logic
   * - DECISION
     - output
     - high when V_SENSE is below V_REF, that is when the replica current is above its
       target

Ports of the trim logic
-----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz clock
   * - RST_N
     - input
     - reset, asserted low. RST_N must stay low until VDD, VDD_PA, VDD_PA_REF and IREF
       have settled. The benches release it 0.5 µs to 1 µs after the last rail reaches
       its level.
   * - DECISION
     - input
     - from eskel
   * - OVERRIDE_EN, OVERRIDE_CODE[4:0]
     - input
     - tester override of the trim code
   * - OVERRIDE_ROUND
     - input
     - half-LSB cell while the override is in force
   * - TRIM_CODE[4:0], ROUND, STROBE
     - output
     - to eskel
   * - DONE
     - output
     - high once the code holds
   * - OUT_OF_RANGE
     - output
     - high with DONE when all five decisions agreed, that is when the search ended at
       code 0 or 31

In the benches the logic is co-simulated in Icarus through d_cosim, as the subcircuit
trim_logic (benches/lib/trim_logic.inc) with the pins CLK RST_N DECISION OVERRIDE_EN
OVERRIDE_ROUND OC4 OC3 OC2 OC1 OC0 TC4 TC3 TC2 TC1 TC0 ROUND STROBE DONE OUT_OF_RANGE VDD
VSS, in that order.

Power-up and trim
-----------------

While RST_N is low the code is 16, and DONE, ROUND and OUT_OF_RANGE are low. After its
release the trim logic searches the code from the MSB. Each bit is set, the bias settles
for four clock cycles, STROBE is high for one cycle and DECISION is sampled a cycle later.
A high DECISION clears the bit. After bit 0, ROUND and DONE rise and the code holds. A trim
takes 3.2 µs at 10 MHz, including the two-flop reset synchroniser.

OUT_OF_RANGE rises with DONE when all five decisions agreed, which leaves code 0 (every
decision high) or code 31 (every decision low). The die may then lie beyond the range of
the DAC, and the trimmed current can be more than half an LSB from 20 mA. Because the
search never compares code 0 or 31 itself, a die whose correct code is 0 or 31 is flagged
as well. OUT_OF_RANGE is cleared by reset, by the override and by every new search.

The comparator reads the replica and the reference copy, which both run from VDD_PA_REF. A
trim that runs while VDD_PA_REF is still down sees no input, ends at code 0 or 31, and
still raises DONE, with OUT_OF_RANGE. This is why RST_N must be held until every rail has
settled. The design notes record the run that shows it.

Tester override
---------------

OVERRIDE_EN passes a two-flop synchroniser, so the override takes effect on the third
rising CLK edge after OVERRIDE_EN rises. Until then the logic carries on. A search that
ends in those cycles raises DONE for at most two cycles before the override lowers it, so
a tester should read the outputs only after the third edge.

While the override is in force, every rising CLK edge loads OVERRIDE_CODE into TRIM_CODE
and OVERRIDE_ROUND into ROUND. STROBE, DONE and OUT_OF_RANGE are low. OVERRIDE_CODE and
OVERRIDE_ROUND are not synchronised, so they must be stable around the rising CLK edges
while OVERRIDE_EN is high. A tester that writes back a trimmed code with OVERRIDE_ROUND
high gets exactly the trimmed current. With OVERRIDE_ROUND low it gets half an LSB less.

The release also passes the synchroniser. On the third rising edge after OVERRIDE_EN
falls, the code is loaded with 16 and ROUND goes low, so nothing that the tester wrote is
kept. The search then runs from the MSB as after reset, and DONE rises on the 33rd rising
edge after OVERRIDE_EN falls (3.3 µs). DONE stays low from the edge on which the override
takes effect until that search ends. RST_N takes precedence over the override at any
time.

RF drive and reading
--------------------

The RF benches drive each input from a 50 ohm source with a 3.0 GHz sine. RST_N is released
at 1.5 µs, and the drive starts at 5 µs, about 0.3 µs after DONE. The drive is written as
the source EMF of one side; the other side is in antiphase.

* large_signal steps the EMF through thirteen levels from 5 mV to 0.7 V with 1 ns edges. The
  levels hold 10 to 20 ns, the longest where the gain expands, and each is read on its last
  ten periods, after the bias has settled under drive. psat is the largest output of these
  levels, and drain efficiency and PAE are read at that level. In the CI run the largest
  output came at 0.7 V at every corner, with 3.77 to 3.86 dBm delivered into the terminations
  and the driver.
* 0.7 V EMF a side (3.9 dBm available from the two sources) is the largest rated drive. It
  keeps the core lv gate within its 1.6 V bound at the five corners (the CI run, extracted
  core) and at the three supply crossings of ``make crossings`` (schematic; see Device
  stress and the design notes). At 1.0 V the output rose by only 0.1 dB, and the core lv Vgs
  reached 1.62 V at ss, −40 °C with both rails at their maximum (schematic).
* The same sweep gives the output 1 dB compression point against the small-signal gain (the
  row op1db) and against the peak gain. At tt, ss_cold and ff_cold the gain expands by 5.7 to
  7.2 dB before it compresses, and the second figure is 1.0 to 1.2 dB lower (the CI run). At
  ss_hot and ff_hot the sweep compresses by at most 0.94 and 0.47 dB below the small-signal
  gain, so no 1 dB point is printed there, only that largest compression
  (``compression_max_db``). The row op1db is a stretch row and stays on the pending list.
* In the CI run named here, the four levels from 0.35 to 0.7 V and the thirteen levels were
  two benches. The thirteen-level sweep gives psat 0.004 dB under the four-level one at tt
  (design notes, "One drive sweep").

Device stress
-------------

large_signal prints the peak terminal voltages of the core devices and the driver's lv drain
under drive. The table gives the peaks over the whole four-level sweep of the CI run, up to
0.7 V EMF (extracted core, package in the bench), and the bounds used. That sweep stepped from
no drive to 0.35 V in 2 ns, and at tt its hv Vds peak came 6 ns after that step. The
thirteen-level sweep gives peaks within 2 mV of these for the lv devices, the hv Vdb and the
driver at tt, ss_cold and ff_cold, and up to 61 mV lower for the hv Vds and Vdg (ff_cold; the
compression bench of the same run). ``make crossings`` gives the highest lv Vgs,
1.57 V, at ss, −40 °C with both rails at their maximum (design notes, schematic).

.. list-table::
   :header-rows: 1

   * - Voltage
     - Bound
     - Source of the bound
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - core lv Vgs
     - 1.6 V
     - kit model card
     - 1.46 V
     - 1.50 V
     - 1.31 V
     - 1.56 V
     - 1.38 V
   * - core lv Vgd
     - 1.6 V
     - kit model card
     - 1.42 V
     - 1.47 V
     - 1.25 V
     - 1.52 V
     - 1.49 V
   * - core lv Vds
     - 1.8 V
     - 90% of the lv BVDSS of at least 2.0 V (process specification)
     - 0.80 V
     - 0.62 V
     - 0.64 V
     - 0.98 V
     - 0.98 V
   * - core hv Vds
     - 3.0 V
     - kit model card
     - 2.03 V
     - 1.96 V
     - 1.76 V
     - 2.28 V
     - 2.05 V
   * - core hv Vdg
     - 3.0 V
     - kit model card
     - 1.32 V
     - 1.24 V
     - 1.14 V
     - 1.65 V
     - 1.43 V
   * - core hv Vdb
     - 5.3 V
     - hv BVDSS of at least 5.3 V (process specification); see below
     - 2.78 V
     - 2.53 V
     - 2.34 V
     - 3.17 V
     - 2.98 V
   * - driver lv Vds
     - 1.8 V
     - as core lv Vds
     - 0.69 V
     - 0.54 V
     - 0.57 V
     - 0.81 V
     - 0.83 V

The hv model card gives VDB_MAX 1.6 V beside VDS_MAX 3.0 V. With its source on the bulk, an hv
device at its own VDS_MAX would already break that 1.6 V, so the card's value is not the bound
of the hv drain junction. That junction is bounded by its breakdown, which the process
specification's hv BVDSS of at least 5.3 V includes. The cascode's drain sits on the tap and
its bulk on VSS, so its Vdb is the tap voltage: 3.17 V at ff_cold, 2.1 V under 5.3 V. The
hot-carrier stress of the device follows Vds, which stays within 3.0 V.

Before the cascode neutralization was drawn, the extracted core reached an lv Vgd of 1.62 V
at ff_cold and 1.64 V at ff_hot at the 0.7 V drive (large_signal of ``signoff run
signoff/pa_core.toml`` in .ci/run on the revision that added the layout). With it, the peaks
in the table are within every bound at the five corners.

The kit's model libraries have a switch, SWSOA, that makes the models report a passed bound.
It stays at its default, off, in every bench here. No row judges the stress: the peaks above
were compared with the bounds in this table when this table was written.

Package and decoupling
----------------------

The RF benches place eskel behind one bond wire a pin, 1 nH and 0.1 ohm with no coupling
between wires, on VDD, VDD_PA, VDD_PA_REF, VSS and each RF pin; the RF sources, the load and
the supplies sit on the board side of the wires. VSS has a single wire, so every return
passes 1 nH. A package with lower ground inductance only helps (design notes, "Package,
decoupling and common mode"). The trim bench ties the pads directly.

Eskel carries its own decoupling, in 75 µm MIM units (about 8.44 pF each):

.. list-table::
   :header-rows: 1

   * - Rail
     - Capacitance
     - Damping
   * - VDD_PA
     - 405 pF
     - 12 units plain, 36 behind six 10 ohm rppd (1.7 ohm in all)
   * - VDD
     - 101 pF
     - 12 units behind four 20 ohm rppd (5 ohm in all)
   * - VDD_PA_REF
     - 51 pF
     - 2 units plain, 4 behind two 10 ohm rppd (5 ohm in all)

The two tap tuning MIMs meet at one node with 10 ohm to VSS, which damps the tap common mode
without touching the differential mode. The board must still decouple each rail at its pin.
Over the four-level drive sweep the VDD_PA pad swings 0.08 to 0.14 V peak to peak
(large_signal, ``vdd_pa_pad_pp_v``, the CI run). At tt most of it came in the first 2 ns
after the step from no drive to 0.35 V. The thirteen-level sweep, whose steps are smaller, gives 0.053 V at tt
and 0.042 V at ss_hot (design notes, "One drive sweep").

The output common mode is stable with the floating 50 ohm load and any passive common-mode
source at the input (rows stability_mu and common_mode_stability). It is not unconditionally
stable in common mode: an output with a common-mode path to ground needs its own check.

IREF pin
--------

IREF enters a stacked hv and lv diode in pa_core, so the pin sits at the lv diode's Vgs plus
one hv Vgs: 1.18 V at tt, 1.32 V at ss_cold, 1.27 V at ss_hot, 1.09 V at ff_cold and 1.04 V at
ff_hot (schematic). The reference source must hold 100 µA from 1.04 V to 1.32 V. At ss, 1.32 V
is 0.08 V under VDD_PA_REF at its 1.4 V minimum, so a source on VDD_PA_REF would keep only
0.08 V of headroom there. The source needs a rail above VDD_PA_REF. The benches use an ideal
source.

Real-number model
-----------------

model/eskel_model.sv models the stage at 3.0 GHz for system simulation: input amplitude, trim
code and ROUND in, output amplitude, gain, output phase and core current out. Its AM-AM form
is a gain expansion followed by a Rapp limit, its AM-PM follows the expansion and the
compression in dB, and its core current is a straight line in the code. The parameters below
are fitted by the model bench to the extracted core's drive sweep and held-code currents at
each corner (``make model-corners`` on commit 71c0adc's circuits, outside CI). The CI run
compares the model at tt only, where it is within 0.037 dB of the transistors at the 1 dB
compression input. At ss_hot and ff_hot the transistors never compress by 1 dB up to the rated
drive, so there is no comparison point.

.. include:: model_parameters.rst

Blocks and their ports
----------------------

Each block is one subcircuit in circuits/.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - eskel
     - RFIN_P RFIN_N RFOUT_P RFOUT_N VDD VDD_PA VDD_PA_REF VSS IREF TC4 TC3 TC2 TC1 TC0 ROUND
       STROBE DECISION
   * - pa_core
     - TAP_P TAP_N DRV_P DRV_N VG_OUT VG_IN IREF NB TC4 TC3 TC2 TC1 TC0 ROUND V_SENSE V_REF
       VDD_PA_REF VDD VSS
   * - bias
     - NB NBD VDD VSS
   * - driver
     - RFIN_P RFIN_N OUT_P OUT_N NBD CASB VDD VSS
   * - comparator
     - INP INN STROBE DECISION NB VDD_PA_REF VDD VSS
   * - autotransformer1, autotransformer2
     - TAP CT OUT

pa_core holds the core, the replica, the VG generator, R_S and R_REF, the IREF diode, the
reference copy and the trim DAC, which share one family of unit devices. NB, the gate of the
IREF diode, feeds bias and the comparator's tails.

Changes from the published autotransformer design
--------------------------------------------------

The two-segment autotransformer follows "Parallel-Segmented CMOS Step-Up Autotransformer
and Modeling" (H. Ahn, B. C. Son, H. Ryu, O. Lee), whose coils were built and measured in a
65 nm CMOS process.

* Coil loss: the coil here is a lumped network with Lm 0.8 nH, k 0.7 and Q 10 at 3 GHz in
  every winding, with interwinding capacitance and segment coupling. At Q 10 the
  two-segment form presents 4.63 ohm at the tap from a 25 ohm half load (5.60 ohm from
  50 ohm), or 7.14 ohm when tuned at the tap with 5.48 pF, and passes 87% of the tap power to
  the load (transformer
  bench of ``signoff run signoff/eskel.toml``, lumped network). The paper's
  lossless two-segment expression gives 3.711 ohm, which the transformer bench reproduces.
* Device stack: the core is sg13_lv under sg13_hv. The tap peaks at 2.3 V at tt in
  ``make core-half`` (schematic), beyond the 1.8 V drain bound of the lv device, so the hv device
  takes the swing.
* Supply: the core runs on its own 1.5 V rail (VDD_PA), and the driver on the 1.2 V
  rail. The replica and reference sit on VDD_PA_REF, so that the trim reads no core current.
