Eskel datasheet
===============

Eskel is a 3 GHz class-AB power amplifier stage for a transceiver on IHP SG13G2. It
delivers at least 16 dBm into 50 ohm differential through a two-segment step-up
autotransformer and trims its core quiescent current to 20 mA at power-up. The measured
figures, each with the run that made it, are in the results table of the README. Every
figure there is from the schematic, since no block is drawn yet.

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
   * - TRIM_CODE[4:0], ROUND, STROBE
     - output
     - to eskel
   * - DONE
     - output
     - high once the code holds

Power-up and trim
-----------------

While RST_N is low the code is 16, and DONE and ROUND are low. After its release the trim
logic searches the code from the MSB. Each bit is set, the bias settles for four clock
cycles, STROBE is high for one cycle and DECISION is sampled a cycle later. A high
DECISION clears the bit. After bit 0, ROUND and DONE rise and the code holds. A trim takes
3.2 µs at 10 MHz, including the two-flop reset synchroniser.

The comparator reads the replica and the reference copy, which both run from VDD_PA_REF. A
trim that runs while VDD_PA_REF is still down sees no input, ends at code 0 or 31, and
still raises DONE. This is why RST_N must be held until every rail has settled. The design
notes record the run that shows it.

OVERRIDE_EN passes a two-flop synchroniser. While it is high, TRIM_CODE follows
OVERRIDE_CODE, ROUND is low and STROBE stays low. Its release loads code 16, lowers DONE
and restarts the search.

Drive level
-----------

The saturated figures are measured with 0.35 V of source EMF a side from 50 ohm, a 3.0 GHz
sine applied after DONE. The available input power is −2.1 dBm, and about −2.5 dBm is
delivered into the termination and driver.

Changes from the published autotransformer design
--------------------------------------------------

The two-segment autotransformer follows "Parallel-Segmented CMOS Step-Up Autotransformer
and Modeling" (H. Ahn, B. C. Son, H. Ryu, O. Lee), whose coils were built and measured in a
65 nm CMOS process.

* Coil loss: the coil here is a lumped network with Lm 0.8 nH, k 0.7 and Q 10 at 3 GHz in
  every winding, with interwinding capacitance and segment coupling. At Q 10 the
  two-segment form presents 5.6 ohm at the tap from a 25 ohm half load, or 7.1 ohm when
  tuned at the tap with 5.5 pF, and passes 87% of the tap power to the load (transformer
  bench of ``signoff run signoff/eskel.toml``, lumped network). The paper's
  lossless two-segment expression gives 3.711 ohm, which the transformer bench reproduces.
* Device stack: the core is sg13_lv under sg13_hv. The tap peaks at 2.3 V at tt in
  ``make core-half`` (schematic), beyond the 1.8 V drain bound of the lv device, so the hv device
  takes the swing.
* Supply: the core runs on its own 1.5 V rail (VDD_PA), and the driver on the 1.2 V
  rail. The replica and reference sit on VDD_PA_REF, so that the trim reads no core current.
