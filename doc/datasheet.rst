Eskel datasheet
===============

Eskel is a 3 GHz class-AB power amplifier stage for a transceiver on IHP SG13G2. A
differential common-source driver on the 1.2 V rail drives a differential cascode core
(sg13_lv under sg13_hv) on the 1.5 V rail, and the core's drains feed both primary segments
of a two-segment step-up autotransformer in parallel. The stage delivers at least 16 dBm
into 50 Ω differential at every corner. At power-up it trims its core quiescent current to
20 mA against a 100 µA reference current, with a 5-bit successive-approximation search
that a production tester can override.

pa_core (the core, its replica, the VG generator and the trim block) is drawn and extracted.
Every transistor figure below comes from the whole circuit with pa_core as its merged
extraction and the other blocks as schematics, each tagged in its table. Model figures are
tagged model.

Summary
-------

.. include:: datasheet_tables.rst

Notes on the table:

* psat is the largest output of the settled drive sweep of large_signal, thirteen levels from
  5 mV to 0.7 V of source EMF a side, and the efficiencies are read at that level.
* The gain expands by 5.7 to 7.7 dB before it compresses, so the 1 dB point is given against the
  small-signal gain (the stretch row op1db) and against the peak gain. At ss_hot and ff_hot
  the sweep up to the rated drive never compresses by 1 dB below the small-signal gain, and the
  table gives its largest compression instead. The stretch row stays on the pending list.
* The small-signal gain peaks above the carrier on the extracted core, so the gain at 3.1 GHz
  is above the gain at 3.0 GHz. Centring the tuning is the next revision of the drawn core.
* K is large at every frequency because the cascodes isolate, and \|Δ\| is given beside it.
  The core's own margin is μ from 2.5 to 3.5 GHz, held to at least 1.1 by an own row. μ over
  0.5 to 12 GHz is set by the bond wires at 12 GHz.
* The mismatch cells are the 30 fixed-seed samples of the trim path at each corner, after
  trim and, for the same samples, at code 16 before trim.
* The LSB comes from the model bench, which runs at tt in CI. Its value at every corner is in
  the model's parameter table below.
* Quiescent currents are read after DONE with no drive. VDD carries the driver, the
  comparator, the bias, the DAC buffers and the trim logic. VDD_PA_REF carries the replica, the
  VG generator, the DAC mirror, R_S, R_REF and the cascode bias.

Plots
-----

The plots are drawn by ``make plots`` (doc/plots.py) from the records of the same run as the
summary table. Each title names the netlists simulated and the commit.

.. image:: large_signal.png

.. image:: small_signal.png

.. image:: trim_codes.png

.. image:: trim_mismatch.png

The layout picture is drawn from the GDS by ``make layout-png``:

.. image:: pa_core_layout.png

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
   * - Carrier frequency
     -
     - 3.0 GHz
     -
   * - RF source EMF a side, 50 Ω source
     -
     -
     - 0.7 V (3.9 dBm available)
   * - Load, floating between RFOUT_P and RFOUT_N
     -
     - 50 Ω
     -

Corners
-------

Every row of the specification is simulated at these five corners. The kit's resistor,
capacitor and bipolar corners follow the MOS corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistor and capacitor
     - VDD
     - VDD_PA
     - Temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 1.5 V
     - 27 °C
   * - ss_cold
     - slow
     - worst case
     - 1.08 V
     - 1.4 V
     - −40 °C
   * - ss_hot
     - slow
     - worst case
     - 1.08 V
     - 1.4 V
     - 85 °C
   * - ff_cold
     - fast
     - best case
     - 1.32 V
     - 1.6 V
     - −40 °C
   * - ff_hot
     - fast
     - best case
     - 1.32 V
     - 1.6 V
     - 85 °C

Absolute maximum ratings
------------------------

No run has been made beyond the operating conditions. The ratings are therefore the device
bounds that the stress rows judge, with the supplies and drive at which those rows are met.
large_signal prints the peak of each terminal pair over the whole drive sweep, on both sides,
and the summary table gives them at every corner.

.. list-table::
   :header-rows: 1

   * - Voltage
     - Bound
     - Source of the bound
   * - core lv Vgs and Vgd
     - 1.6 V
     - the kit's lv model card, VGS_MAX and VGD_MAX
   * - core lv Vds, driver lv Vds
     - 1.8 V
     - 90% of the lv BVDSS of at least 2.0 V in the kit's process specification
   * - core hv Vds and Vdg
     - 3.0 V
     - the kit's hv model card, VDS_MAX and VGD_MAX
   * - core hv Vdb
     - 5.3 V
     - the hv BVDSS of at least 5.3 V in the kit's process specification
   * - VDD, VDD_PA, VDD_PA_REF
     - the operating maximum
     - rows met there
   * - RF source EMF a side
     - 0.7 V
     - rows met there

The lv model card also gives VDS_MAX 1.6 V. The lv drain peaks stay under 1 V, within both
bounds. The hv card gives VDB_MAX 1.6 V beside VDS_MAX 3.0 V. An hv device with its source on
the bulk would break that 1.6 V at its own VDS_MAX, so the card's VDB_MAX is not the bound
of the hv drain junction, which the process specification bounds by its breakdown. The
cascode's drain sits on the tap and its bulk on VSS, so its Vdb is the tap voltage. The
hot-carrier stress of the device follows Vds.

The kit's model libraries have a switch, SWSOA, that makes the models report a passed bound.
It stays at its default, off, in every bench. The tightest margin is the core lv Vgs at
ff_cold, which rests on the neutralization MIMs. Before they were drawn, the extracted core
reached an lv Vgd of 1.62 V at ff_cold (large_signal in the CI run of the revision that added
the layout).

Ports of eskel
--------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN_P, RFIN_N
     - input
     - RF input, terminated on chip by 50 Ω rppd to VSS per side (100 Ω differential)
   * - RFOUT_P, RFOUT_N
     - output
     - RF output into a 50 Ω differential load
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

RFOUT DC level
~~~~~~~~~~~~~~

Each output is the end of an autotransformer secondary whose other end is the centre tap on
VDD_PA. The outputs therefore sit at VDD_PA, and the load in every bench floats between them.
A load with a DC path to ground must be coupled through a DC block, because otherwise it draws
its current from VDD_PA through the coil.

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
     - reset, asserted low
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

The rails and the reference must settle before the search starts:

1. VDD and IREF rise.
2. VDD_PA and VDD_PA_REF rise, in either order with each other.
3. RST_N is released once every rail has settled. The benches release it 0.5 µs to 1 µs
   after the last rail reaches its level, and the own rows startup_vdd_pa_last and
   iq_trimmed_vdd_pa_last run the trim with VDD_PA and VDD_PA_REF rising last.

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

The comparator reads the replica and the reference copy, which both run from VDD_PA_REF, so a
search that starts before VDD_PA_REF has settled takes its first decisions from a comparator
without input. In ``make late-pa`` (RST_N released at 1.5 µs, VDD_PA and VDD_PA_REF rising
from 2 to 2.5 µs, schematic) the present circuit still ended at code 16 or 17 at every
corner, but an earlier revision ended at wrong codes at ss_cold and ff_hot in the same run.
No row covers that order, so RST_N must be held until every rail has settled.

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

RF drive
--------

The RF benches drive each input from a 50 Ω source with a 3.0 GHz sine. RST_N is released at
1.5 µs and the drive starts at 5 µs, about 0.3 µs after DONE. The drive is written as the
source EMF of one side, with the other side in antiphase. large_signal steps the EMF through
thirteen levels from 5 mV to 0.7 V with 1 ns edges. The levels hold 10 to 20 ns, longest
where the gain expands, and each is read on its last ten periods.

0.7 V EMF a side is the rated drive. It keeps the core lv gate within its 1.6 V bound at the
five corners (rows core_lv_vgs_peak and core_lv_vgd_peak) and at the supply crossings of
``make crossings`` (schematic). Driven up to 1.0 V in that run at ss, −40 °C with both rails
at their maximum, the output rose by only 0.08 dB and the core lv Vgs reached 1.617 V.

Package and decoupling
----------------------

The RF benches place eskel behind one bond wire a pin, 1 nH and 0.1 Ω with no coupling
between wires, on VDD, VDD_PA, VDD_PA_REF, VSS and each RF pin. The RF sources, the load and
the supplies sit on the board side of the wires. VSS has a single wire, so every return
passes 1 nH. A package with lower ground inductance only helps. The trim bench ties the pads
directly.

Eskel carries its own decoupling, in 75 µm MIM units (about 8.44 pF each):

.. list-table::
   :header-rows: 1

   * - Rail
     - Capacitance
     - Damping
   * - VDD_PA
     - 405 pF
     - 12 units plain, 36 behind six 10 Ω rppd (1.7 Ω in all)
   * - VDD
     - 101 pF
     - 12 units behind four 20 Ω rppd (5 Ω in all)
   * - VDD_PA_REF
     - 51 pF
     - 2 units plain, 4 behind two 10 Ω rppd (5 Ω in all)

The two tap tuning MIMs meet at one node with 10 Ω to VSS, which damps the tap common mode
without touching the differential mode. The board must still decouple each rail at its pin.

The output common mode is stable with the floating 50 Ω load and any passive common-mode
source at the input (rows stability_mu and common_mode_stability). It is not unconditionally
stable in common mode, so an output with a common-mode path to ground needs its own check.

IREF pin
--------

IREF enters a stacked hv and lv diode in pa_core, so the pin sits at the lv diode's Vgs plus
one hv Vgs: 1.18 V at tt, 1.32 V at ss_cold, 1.27 V at ss_hot, 1.09 V at ff_cold and 1.03 V at
ff_hot (``make replica-ratio`` on commit 67d31c6, schematic, code 16 held). The supply ends of
that run give the same figures, because the pin hangs from IREF alone. The reference source
must hold 100 µA from 1.03 V to 1.32 V. At ss, 1.32 V is 0.08 V under VDD_PA_REF at its 1.4 V
minimum, so the source needs a rail above VDD_PA_REF. The benches use an ideal source.

Real-number model
-----------------

model/eskel_model.sv models the stage at 3.0 GHz for system simulation: input amplitude, trim
code and ROUND in, output amplitude, gain, output phase and core current out. Its AM-AM form
is a gain expansion followed by a Rapp limit, its AM-PM follows the expansion and the
compression in dB, and its core current is a straight line in the code. The parameters below
are fitted by the model bench to the extracted core's drive sweep and held-code currents at
each corner (``make model-corners``, outside CI, on commit 71c0adc, whose circuits differ from
those of the summary's commit in one comment only). CI
compares the model with the transistors at tt only, at the 1 dB compression input (row
model_agreement). At ss_hot and ff_hot the transistors never compress by 1 dB up to the rated
drive, so there is no comparison point there.

.. include:: model_parameters.rst

.. image:: model_curves.png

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
IREF diode, feeds the bias block and the comparator's tails.

Changes from the published autotransformer design
--------------------------------------------------

The two-segment autotransformer follows "Parallel-Segmented CMOS Step-Up Autotransformer and
Modeling" (H. Ahn, B. C. Son, H. Ryu, O. Lee; published in Korean, title in translation),
whose coils were built in a 65 nm CMOS process on 3.4 µm copper and measured on wafer.

Coil loss
~~~~~~~~~

The coil here is the specification's lumped network: Lm 0.8 nH, k 0.7 and Q 10 at 3 GHz in
every winding, with interwinding capacitance and segment coupling. The transformer bench
(lumped network, ``signoff run signoff/eskel.toml``) computes its minimum insertion loss as
the inverse of the maximum available gain, as the paper does:

.. list-table::
   :header-rows: 1

   * - Form
     - Minimum insertion loss, this network at Q 10
     - Measured in the paper (Section III)
     - Resistance from 50 Ω, this network
     - Measured in the paper
   * - one segment
     - 0.51 dB
     - 1.21 dB
     - 7.37 Ω
     - 9.5 Ω
   * - two segments
     - 0.42 dB
     - 1.54 dB
     - 5.60 Ω
     - 6.1 Ω

The network is about 1.1 dB less lossy than the measured coil, and it reverses the measured
order of the two forms. Q 10 is the specification's. The measured coil has a lower Q at 3 GHz
(its loss needs a Q of about 2.7 in this network), and SG13G2's TopMetal2 is 3.0 µm thick,
thinner than the paper's 3.4 µm copper. A drawn coil in this kit is therefore likely to be
lossier than the network, and the figures in this datasheet hold for Q 10 only.

We ran the whole circuit at ss_hot, the corner with the least margin, with the coil at Q 5 and
Q 3 (``make coil-q``, extracted core, circuits of commit e410b83, outside CI):

.. list-table::
   :header-rows: 1

   * - Coil Q
     - psat
     - Drain efficiency
     - PAE
   * - 10 (CI run)
     - 19.39 dBm
     - 35.7%
     - 31.1%
   * - 5
     - 18.20 dBm
     - 26.9%
     - 23.2%
   * - 3
     - 16.66 dBm
     - 18.8%
     - 15.9%

At Q 5 psat and drain efficiency still meet their rows at ss_hot. At Q 3 psat is still above
16 dBm, but the drain efficiency falls below the specification's 25%, so a coil with the
measured loss would miss the efficiency row at ss_hot. Only large_signal was run at the lower
Q, so the gain and stability rows were not checked there.

Tap impedance
~~~~~~~~~~~~~

With a 25 Ω half load (each side of the 50 Ω floating load), the two-segment form at Q 10
presents an impedance with a real part of 4.63 Ω at the tap. Tuned at the tap by a shunt
5.48 pF, it becomes a resistance of 7.14 Ω, which is the load that each core half sees, and
87% of the tap power reaches the load (0.59 dB). In eskel the tap tuning is the hv drain
capacitance with a 40 µm MIM from each tap to a common node. The paper's lossless
two-segment expression gives 3.711 Ω from 50 Ω, which the transformer bench reproduces.

Device stack and supply
~~~~~~~~~~~~~~~~~~~~~~~

* Device stack: the core is sg13_lv under sg13_hv. The tap peaks at 2.3 V at tt in
  ``make core-half`` (schematic), beyond the 1.8 V drain bound of the lv device, so the hv
  device takes the swing.
* Supply: the core runs on its own 1.5 V rail (VDD_PA) and the driver on the 1.2 V rail. The
  replica and the reference copy sit on VDD_PA_REF, so that the trim reads no core current.
