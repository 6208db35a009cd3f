Extraction and wiring resistance of the drawn core
==================================================

These notes come from a small test layout, from the first drawn pa_core (the layout script
and schematic of the RF layout branch at its revision "Trim block layout at its latest
revision, DRC and LVS clean again"), from hand computations on two floorplans, and from
scratch copies of the circuits with the computed resistances inserted. Those copies, the
test layout and its configuration were kept in a scratch folder and are not in the project.
Every simulation named here ran on one core a run, with --samples 0 unless a sample count is
given.

One device per drawn PCell
--------------------------

Magic extracts one device per finger. We drew a test cell (casc) with the KLayout PCells of
the kit: two lv nmos of w 120u, ng 20, l 0.13u in parallel under two nmosHV of w 120u, ng
20, l 0.45u in parallel, one cap_cmim of 20 um square and one rppd of w 2u, l 5.92u, with a
scratch schematic of the same six devices and a scratch configuration of kind analog.
``signoff extract`` on it took 1 s and wrote:

.. list-table::
   :header-rows: 1

   * - Netlist
     - MOS
     - MIM
     - Capacitors
     - Capacitance
   * - schematic
     - 4
     - 1
     - 0
     - 0
   * - Magic, from ``signoff extract``
     - 80 (w 6u each, no ng)
     - 1
     - 23
     - 99.8 fF
   * - merged (``python3 -m measure.merge_extracted``)
     - 4
     - 1
     - 23
     - 99.8 fF

Magic's parallel merging cannot be reached through signoff. The extraction script that
signoff writes (build/signoff/CELL.extract/cells/CELL/extract.tcl) reads a flattened GDS and
sets ``ext2spice lvs``, ``hierarchy off`` and ``cthresh 0``, and no configuration key
changes it: ``parasitics`` only selects "c" or "rc". The flattening also loses which finger
belonged to which PCell.

So the merge is the project's own, measure/merge_extracted.py. It groups the extracted
MOS fingers by model, length, gate, bulk and the unordered pair of source and drain, and
gives each group the devices that the schematic has on the same terminals. The width and the
drain and source areas and perimeters of a group are shared among those devices in
proportion to their schematic width, each finger's areas going to the side it sits on, and
a device with ``m`` in the schematic keeps ``m``, with the areas of one copy. So the 20 lv
cells of a core side stay 20 devices of ng 20, which keeps their 20 mismatch draws, and the
60 hv cells stay one device with m 60, which keeps the schematic's gate resistance. Every
capacitor, MIM, resistor and floating-node resistor is copied unchanged. A group whose width
differs from the schematic's by more than 1%, a device with no counterpart on either side
and a finger that carries ng (a netlist merged already) all fail.

The merged netlist passes signoff's match as the project's ``extracted`` netlist
(``signoff run CONFIG --only lvs,pex``: "6 devices and 7 ports match", 99.79 fF of wiring),
and also with the two hv cells written as one device with m 2 ("5 devices and 7 ports
match").

Simulation time, on a 3 GHz transient of casc (0.1 ps steps for 10 ns, 100,001 points,
``signoff sim CONFIG tran --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Time
     - Supply current
   * - schematic (--schematic)
     - 5.6 s
     - 3.582 mA
   * - merged
     - 7.0 s
     - 3.593 mA
   * - Magic, one device per finger
     - 91.8 s
     - 3.697 mA

The finger-by-finger netlist is 13 times slower and also reads 3.2% more current than the
schematic, because the kit's model treats 80 single fingers differently from four devices of
20 fingers. The merged one is within 0.3%, which is its wiring capacitance.

Note that with ``extracted`` set, ``signoff extract`` writes the project's netlist to
build/extracted/CELL.spice, not Magic's. The merge must therefore read an extraction made
with the key emptied. We used a variable for the path and emptied it on the command line:

.. code-block:: toml

   [[cell]]
   name = "pa_core"
   extracted = "$merged"

   [vars]
   merged = "build/merged/pa_core.spice"

.. code-block:: sh

   signoff extract signoff/pa_core.toml -D merged=
   python3 -m measure.merge_extracted build/extracted/pa_core.spice \
       --schematic circuits/pa_core.sp --cell pa_core -o build/merged/pa_core.spice

The drawn pa_core went the same way. ``signoff extract`` took 45 s, the merge 0.4 s, and
the merged netlist passed the match as the ``extracted`` netlist (``signoff run CONFIG
--only lvs,pex``: "186 devices and 19 ports match", 15.24 pF of wiring):

.. list-table::
   :header-rows: 1

   * - Netlist of pa_core
     - MOS
     - MIM
     - Capacitors
     - Capacitance
   * - schematic of that revision
     - 143
     - 16
     - 0
     - 0
   * - Magic
     - 4594
     - 16
     - 648
     - 15.24 pF
   * - merged
     - 145
     - 16
     - 648
     - 15.24 pF

The two MOS more than the schematic are the shorted dummies, 128 lv and 110 hv fingers tied
to VSS, merged into one device each, which the match drops.

With pa_core's layout and the merged netlist in a scratch copy of the eskel configuration,
``signoff sim CONFIG trim --corner tt --samples 0`` trimmed to code 15 and 19.777 mA, as on
the schematic, and each simulation took 19 s and 24 s (the two power-up orders, run side by
side) against 14.4 s on the schematic. The command itself took 65 s, because it extracts
and matches the layout first. The same run on Magic's
netlist of one device per finger (layout key alone, -j 1) trimmed to the same code and
19.777 mA, and its first simulation took 666 s, 35 times the merged one. We stopped its
second simulation, so CI must not simulate that netlist.

High-current paths
------------------

The floorplan assumed for each side follows the plan: 60 hv cells in 6 columns by 10 rows
(pitch 19 by 8.5 um, 114 by 85 um) above 20 lv cells in 10 columns by 2 rows of the same
width, with TAP on TopMetal2 to the north. Inside a cell every source and drain strip carries
Metal1 and Metal2 widened to 0.3 um and a Via1 column along its 6 um. Metal3 straps of 2.8
um cross the cell, one on the drains and one on the sources. The drain straps go up through
via islands between Metal4 stripes to TopMetal1 and TopMetal2. The hv sources reach the lv
drains over 30 Metal4 stripes of 1.6 um that run from the hv array down over the lv array.
The lv sources go up the same way as the drains and return on TopMetal2 to VSS pins at the
cell edge. The lv gates are contacted on a poly bar at one end of every cell.

Values at worst case and 85 C are the process specification's maximum sheet and via
resistances with the temperature coefficient of the metal (3400 to 3800 ppm/K) over 60 K.
The specification gives no temperature coefficient for vias and contacts, so we took
3500 ppm/K there too. A bus that collects current evenly along its length counts a third of
its squares.

.. list-table::
   :header-rows: 1

   * - Path, per side
     - Largest terms
     - Typical
     - Worst case, 85 C
     - Budget
   * - drain, TAP to hv drains
     - TopMetal2 feed (8.9 mohm), Via2 (3600 cuts, 6.7 mohm)
     - 20 mohm
     - 42 mohm
     - 0.1 ohm
   * - cascode node, hv sources to lv drains
     - Metal4 stripes (88 mohm), Via3 and Via2 at the lv drains (22 and 20 mohm)
     - 93 mohm
     - 163 mohm
     - none in the plan
   * - source return, lv sources to VSS
     - Via3 and Via4 (1440 cuts a level, 34 mohm), TopVia2 (116 cuts, 23 mohm), Via2 (18 mohm)
     - 48 mohm
     - 112 mohm
     - 0.05 ohm
   * - gate, coupling MIM to lv gates
     - Via1 to Via4 (320 cuts a level, 0.30 ohm), poly contacts (0.06 ohm)
     - 0.20 ohm
     - 0.43 ohm
     - none in the plan

The drain path meets its budget with a margin of 2.4. The source return misses its budget
by a factor of 2.2 at worst case, and the cascode node, which the plan leaves out, is larger
than either. Both are limited by the lv array, whose 20 cells leave little area for the via
stacks of the lv sources and drains, and the cascode node also by the 85 um of Metal4 from
the hv array down to the lv cells.

We inserted the worst-case values as plain resistors in a scratch copy of pa_core.sp (at
the tap, between the hv sources and the lv drains, under the lv sources and in front of the
lv gates, each side) and ran ``signoff sim signoff/eskel.toml large_signal --corner ss_hot
--samples 0`` on the copy, one path at a time and all together:

.. list-table::
   :header-rows: 1

   * - Inserted, per side
     - psat
     - Drain efficiency
     - PAE
   * - none (unmodified circuits)
     - 19.65 dBm
     - 36.67%
     - 32.21%
   * - drain, 42 mohm
     - 19.60 dBm (-0.05 dB)
     - 36.35% (-0.31)
     - 31.91%
   * - cascode node, 163 mohm
     - 19.24 dBm (-0.41 dB)
     - 34.89% (-1.78)
     - 30.42%
   * - source return, 112 mohm
     - 19.27 dBm (-0.37 dB)
     - 35.33% (-1.34)
     - 30.79%
   * - gate, 0.43 ohm
     - 19.59 dBm (-0.06 dB)
     - 36.42% (-0.24)
     - 31.87%
   * - all four
     - 18.77 dBm (-0.88 dB)
     - 33.12% (-3.55)
     - 28.51%
   * - all four, with the cascode node at 119 mohm and the source return at its 50 mohm
       budget (the repairs below)
     - 19.08 dBm (-0.57 dB)
     - 34.28% (-2.39)
     - 29.70%

The costs add up. With all four, ss_hot keeps 2.77 dB over the 16 dBm limit and 8.1 points
over the 25% limit on the schematic, so the budget uses most of the 1 dB of layout margin
in the plan's output power target. Each run took about 175 s of one core.

* The source resistance degenerates the lv devices, and the cascode node resistance adds to
  the drain swing that the lv device must absorb, so these two cost two to three times more
  per ohm than the drain path (3.3 and 2.5 dB/ohm against 1.2 dB/ohm).
* The cascode node can be shortened by placing the lv rows between the hv rows (five hv
  rows, one lv row, five hv rows, one lv row). By the same count its Metal4 term falls from
  88 to 44 mohm at worst case and the path from 163 to 119 mohm. Only the resistance was
  simulated (the last row above), not that floorplan's other changes.
* The lv source and drain via stacks can be enlarged by running Via2 along the whole strip
  under a finger-wide Metal3 (Via2 falls from 18 to 8 mohm) and by spreading the lv cells
  at a wider pitch.

The drawn floorplan
~~~~~~~~~~~~~~~~~~~

The first drawn pa_core places each side in 10 columns of 18 um (180 um), with 6 hv rows
above 2 lv rows at a pitch of 9 um. Each column carries a 7 um drain stripe on Metal3 to
TopMetal1 under a 12 um TopMetal2 finger joined by a 9 um TopMetal2 bar to the north, a 7 um
cascode-node stripe on Metal3 (with Metal4 and Metal5 over the hv rows) running down to the
lv drains, a 7 um VSS stripe on Metal3 over the lv rows and a 1.6 um gate stripe. The lv rows
lie under a VSS plate of Metal4 to TopMetal2, 17.4 um tall, whose pin is on the centre line.
The via counts are those that the layout script prints. With the same worst-case values:

.. list-table::
   :header-rows: 1

   * - Path, per side
     - Largest terms
     - Worst case, 85 C
     - Budget
   * - drain
     - TopMetal2 bar fed at the TAP pin in its centre (30 mohm), Via1 (3600 cuts, 6.7 mohm),
       Via2 (3920 cuts, 6.2 mohm)
     - 58 mohm
     - 0.1 ohm
   * - cascode node
     - Via1 and Via2 at the lv drains (1200 and 1330 cuts, 20 and 18 mohm), the stripes
       (19 mohm)
     - 83 mohm
     - none in the plan
   * - source return
     - VSS plate to the pin on the centre line (45 mohm), Via1 (1320 cuts, 18 mohm), Via2
       (1773 cuts, 14 mohm)
     - 98 mohm
     - 0.05 ohm
   * - gate
     - Via2 from the Metal2 gate straps to the gate stripes (65 cuts, 0.37 ohm), the stripes
       (0.10 ohm)
     - 0.62 ohm
     - none in the plan

The drain path meets its budget and the source return misses it by a factor of 2. The bar
and plate terms assume that the current enters at the pin, so they fall by a factor of 2 to
4 when the coil and ground connections at the level above land along the bar and the plate.
The 65 gate Via2 cuts are the cheapest repair, and the lv rows hold only 6 Via1 cuts on
each strip, which caps the cascode node and the source return.

With these four values inserted in a scratch copy, ``signoff sim signoff/eskel.toml
large_signal --corner ss_hot --samples 0`` gave 18.96 dBm (-0.68 dB), 33.89% drain
efficiency (-2.78 points) and 29.25% PAE, against 19.65 dBm, 36.67% and 32.21% on the
unmodified circuits (188 s).

Sense-branch resistance
-----------------------

The tops of R_S and R_REF join at one point and V_SENSE and V_REF are taken at the
resistor terminals, so only the metal that carries the replica current between the join
point and the V_SENSE tap sets an error. The route assumed is the resistor row at a pitch of
3 um with the four R_S units in its four centre places and the 20 R_REF units placed
symmetrically about them. Metal1 straps 2 um wide join the unit heads at the top and at the
bottom, and the VDD_PA_REF feed and the V_SENSE tap both sit at the row centre. Each R_S unit
carries 0.5 mA, and the top strap also carries 0.1 mA for each of the first R_REF group's
units. The via and head resistance of each unit is the same in both branches, so it
scales R_S and R_REF alike and is left out.

The mean drop over the four units is 0.28 mV at typical and 0.34 mV at the maximum Metal1
sheet resistance (135 mohm/sq at 25 C; less at -40 C), so the sense branch has 0.14 ohm and
0.17 ohm of wiring, under the 0.4 ohm limit. That is 0.09% of R_S.

We inserted the resistance between VDD_PA_REF and the tops of R_S in a scratch copy and ran
``signoff sim signoff/eskel.toml trim --corner ss_cold --samples 0`` (about 19 s a run):

.. list-table::
   :header-rows: 1

   * - Sense-branch wiring
     - Trimmed Iq
     - Code
   * - none (unmodified circuits)
     - 19.921 mA
     - 17
   * - 0.172 ohm, the route above
     - 19.921 mA
     - 17
   * - 0.4 ohm, the limit
     - 19.921 mA
     - 17
   * - 3.0 ohm, 70 um of 2 um Metal2 off the terminals
     - 19.535 mA
     - 16

The 3 ohm case moves the result by one code, 1.9%.

The same run with the 30 fixed-seed mismatch samples (``--samples 30``, 279 s with -j 2 on
the copy and 599 s with -j 1 on the unmodified circuits) gave 19.315 to 20.459 mA with the
0.172 ohm route, the same range as without it. One sample of the 30 (sample 26) trims one
code lower, 19.896 mA against 20.280 mA, because it sat next to a decision. The 0.4 ohm and
3 ohm cases were not run with samples.
