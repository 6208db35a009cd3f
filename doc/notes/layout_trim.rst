Trim block layout
=================

The trim block of pa_core (cell pa_core_trim) is drawn by layout/pa_core_trim.py from the
kit's PCells. ``draw_trim(layout)`` returns the cell, and running the file on its own writes
build/gds/pa_core_trim.gds. The block is 307 um wide and 467 um tall, with its origin at its
lower left. It is DRC clean in the kit's KLayout deck, and it matches a subcircuit of the
trim block's devices taken from circuits/pa_core.sp in signoff's LVS.

Floorplan
---------

From south to north the block contains:

* the trim code pins and the DAC buffers (two lv inverters a bit), on a ground tie and an
  n-well tie,
* the lv array: the IREF diode, the reference copy, the DAC base, bits and half-LSB, 264
  units of w 2u l 4u in six rows of 44, with a ring of dummies,
* three rows of DAC switches (w 2u l 0.13u, one per current unit), grouped by bit,
* the hv array: the cascodes of the diode, the copy, every DAC cell and XMngc, 290 units of
  w 3u l 0.45u in ten rows of 29, with a ring of dummies,
* the generator return (XMngd, XMngo), the follower (XMsf) and its bias (XMsfb, 13 lv units
  with dummies), over a channel of their own,
* the kickback MIMs XCks and XCkr (58 um), side by side in the same orientation,
* the DAC output mirror, XMpd XMpd XMpo XMpd XMpd in one row in one n-well,
* the row of 24 rppd units of R_S and R_REF with two dummies at each end.

Cvg and the two Ccomp units are stacked east of the arrays. Every device is placed as a
PCell instance, and the units of one schematic device with ``m`` are identical instances
wired in parallel.

Every net of the arrays has a vertical Metal3 spine at the west edge. Each row of units has
a Metal2 channel above and below it, with one track per net, and each unit drops onto its
track with a Metal1 stub. Units are placed turned by 90 degrees, so the gate of a whole row
is one poly strip, contacted at the west end. The dummies at the row ends have their own
poly segment, grounded through a contact slot, because signoff's LVS drops only dummies
whose terminals are all on one net. Substrate ties run under every lv row and between the
hv rows, well inside the 20 um of LU.b.

Matching
--------

Both arrays are point-symmetric maps from ``cc_assign``, so every group with more than one
unit has its centroid at the array centre (tests/test_layout_trim.py checks it). The
odd units of the reference copy and of the half-LSB share one mirrored pair of slots, so
the copy's centroid is off by 0.02 of a row and the half-LSB sits 1.5 rows and 3.5 columns
from the centre in the lv array.

The resistor row is, from west to east, two dummies, R_REF groups 5 4 3 2 1 5 4 3 2 1, the
four R_S units, groups 1 2 3 4 5 1 2 3 4 5 and two dummies. Every group has two units on
each side of the centre, so R_S and every R_REF group share one centroid. Current flows from
the north terminal to the south one in every unit. The dummies are shorted to VSS.

Sense and reference taps
------------------------

The north terminals of the four R_S units and of the two inner R_REF group-1 units are
joined by one Metal2 plate, and VDD_PA_REF enters at its centre (finding L8). The south
terminals of R_S are joined by a second plate. The replica current enters that plate 4.5 um
east of its centre from the north V_SENSE pin, and the comparator's tap leaves from the
centre through its own via stack on Metal4, to XCks and to the south V_SENSE pin. V_REF is
taken in the same way from the centre of the R_REF output track, to XCkr and to the south
V_REF pin, while the copy's current reaches that track from its west end on a spine of its
own (V_REF_i in the script). Neither tap carries DC current.

Sense branch resistance
-----------------------

The resistance in series with R_S between the point where VDD_PA_REF splits and the
comparator's tap was computed from the drawn widths. We used the maximum sheet and via
resistances of the process specification, raised to 85 C with the metal temperature
coefficients. The specification gives no temperature coefficient for vias, so the Metal2
value (3500 ppm/K) was applied to them too.

.. list-table::
   :header-rows: 1

   * - Part
     - Value used
     - Resistance
   * - Metal1 pad, 3.8 x 4.3 um, fed from the 1.96 um terminal
     - 162.5 mohm/sq
     - 0.119 ohm a unit end
   * - 72 Via1 cuts under each pad
     - 24.2 ohm a cut
     - 0.336 ohm a unit end
   * - Metal2 pad
     - 124.6 mohm/sq
     - 0.047 ohm a unit end
   * - Both ends of four units in parallel
     -
     - 0.251 ohm
   * - Top plate, from its centre to the R_S units
     - one-dimensional plate, 4.3 um wide
     - 0.062 ohm
   * - Bottom plate, from the current entry to the centre tap
     - same
     - 0.000 ohm
   * - Sense branch
     -
     - 0.313 ohm (0.16% of R_S)

The centre tap reads the mean of the four terminal voltages, whatever the point where the
replica current enters the plate, so the bottom plate adds nothing. The Via2 and Via3 cuts
at the supply entry carry the current of R_S and R_REF together and add equally to both,
and the tap wires carry none, so neither enters the branch. At typical sheet and via
resistance the branch is about 0.16 ohm.

R_REF has the same pads, and each of its units also has a Metal2 run of 2 to 21 um to its
Metal3 track through 48 Via2 cuts. Each series node joins its south track to its north track
through four Metal4 and Metal5 links of about 40 um. The same worst-case count gives 4.85 ohm
in series with R_REF, 0.49% of its 1000 ohm. The ratio of R_REF to R_S therefore rises by
about 0.33% at the worst case, which raises the trimmed current by the same fraction.

Both were then inserted in a trim run at ss_cold. A scratch copy of the project had
0.313 ohm in series with the top of R_S and 4.85 ohm in series with the top of R_REF, as
ideal resistors in circuits/pa_core.sp, and ran ``signoff sim signoff/eskel.toml trim
--corner ss_cold`` beside an unchanged copy. Neither copy was kept.

.. list-table::
   :header-rows: 1

   * - Row at ss_cold
     - Schematic
     - With the wiring resistance
   * - iq_trimmed
     - 19.921 mA
     - 19.921 mA (same code)
   * - iq_trimmed_mismatch, 30 samples
     - 19.315 to 20.459 mA
     - 19.315 to 20.536 mA

Pins
----

The pins are labelled Metal3 rectangles, 1 um tall at the south edge and 2 um tall at the
north edge, drawn from the tables ``SOUTH_PINS`` and ``NORTH_PINS`` in the script (x of the
pin centre in the cell's own coordinates).

.. list-table::
   :header-rows: 1

   * - Edge
     - Pin
     - x (um)
     - Width (um)
   * - north
     - VSS, VDD
     - 1.0, 3.6
     - 2.0
   * - north
     - nd
     - 16.3
     - 0.6
   * - north
     - VDD_PA_REF
     - 150.5
     - 12.0
   * - north
     - V_SENSE (replica current)
     - 159.5
     - 3.0
   * - south
     - VSS, VDD
     - 1.0, 3.6
     - 2.0
   * - south
     - IREF, NB, VG_OUT, V_REF, V_SENSE
     - 5.5, 6.7, 7.9, 9.1, 10.3
     - 0.6
   * - south
     - TC4, TC3, TC2, TC1, TC0, ROUND
     - 47.3, 53.3, 59.3, 65.3, 71.3, 77.3
     - 0.6

The two V_SENSE pins are one net. The north pin takes the replica's drain current, and the
south pin is the comparator's Kelvin tap, so pa_core's V_SENSE port must be taken from the
south pin. The same holds for V_REF.

Checks
------

DRC is the kit's deck on one thread:

.. code-block:: sh

   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/pa_core_trim.gds --topcell=pa_core_trim --mp=1 --no_density

It reports no violations on the full rule set and the maximal set (about 18 s). LVS was
run with a scratch analog configuration naming pa_core_trim and a subcircuit of its devices
copied from circuits/pa_core.sp (``signoff run CONFIG --only lvs``), and it passes. Neither
the scratch configuration nor the subcircuit is kept.

Layout failures
---------------

Gate contacts without Metal1
   The first DRC run reported 140 contacts under Cnt.h, M1.c and M1.c1, all at the west
   gate pads of the lv rows. The Metal1 pad had been sized for the Via1 cuts, while the
   contacts fill the whole 4 um poly pad. The pad now covers every contact. Shown by the
   DRC command above.

North pins on the resistor track
   The first LVS run reported V_SENSE and VDD_PA_REF shorted. The north pin rectangles
   started exactly at the top edge of the highest Metal3 track of the resistor row, so both
   touched it. The pins now sit 0.6 um clear of it. Shown by ``signoff run CONFIG --only
   lvs``.

One pin width for both edges
   LVS then reported V_SENSE and V_REF shorted. The south V_SENSE pin took the 3 um width
   meant for the north one, and it bridged the V_REF, V_SENSE and V_REF_i spines. Each edge
   now has its own width table. Found with a KLayout connectivity pass over the metal and
   via layers, which listed one net for both labels.

Series nodes of R_REF open
   LVS counted six rppd devices against two. Each series node joined the south terminals of
   one group on a south track and the north terminals of the next group on a north track,
   and nothing joined the two tracks. Each node now has four Metal4 and Metal5 links, one
   over each unit that the node feeds.

Dummies kept by LVS
   LVS then found one extra hv and one extra lv device, with their gates on IREF and NB and
   their sources and drains on VSS. The dummies shared the gate strip of their row, and
   signoff drops only dummies with every terminal on one net. The dummy segments are now
   split off and grounded, and the spare slots inside the arrays were removed by sizing
   each array to its unit count exactly (6 x 44 and 10 x 29).

Not done
--------

* No layout-level simulation of the block. Its capacitance comes with the extraction of
  pa_core.
* The block leaves room to be compacted, chiefly west of the kickback MIMs and east of the
  resistor row.
