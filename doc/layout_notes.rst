Layout notes
============

pa_core is drawn by layout/pa_core.py and layout/pa_core_trim.py, extracted by Magic through
``signoff extract`` and merged back into the schematic's devices by measure/merge_extracted.py
(``make extracted``). The sections below keep the floorplans, the resistance budgets and each
layout failure with its cause and fix.

pa_core layout
--------------

pa_core is drawn by layout/pa_core.py from the kit's PCells, and ``make layout`` writes
build/gds/pa_core.gds with the top cell pa_core. The trim block (cell pa_core_trim) comes from
layout/pa_core_trim.py, which the script imports and places. ``make layout-png`` draws
doc/pa_core_layout.png. Every figure below is from the revision of these notes.

Floorplan
~~~~~~~~~

The RF part is one array of device rows inside one substrate ring. Each row has its fingers
vertical, its source strap in the lower half and its drain strap in the upper half on
Metal2, and its poly gate strap above the fingers with a Metal2 gate line. The row pitch is
9 um, and a substrate tie runs under every row, so no N+ Activ is more than about 5 um from a
tie (LU.b allows 20 um). The columns are 18 um slots: the P side takes slots 0 to 9, the
centre 10 to 12 and the N side 13 to 22. The N side is the mirror image of the P side about
the centre line, cell for cell and stripe for stripe, and the cut grid is symmetric about
that line, so both sides have equal via counts.

* North: TAP_P and TAP_N on TopMetal2 combs, one 12 um finger over each drain stripe, joined
  by a 6.6 um bar along the north edge. Under them the vcas bar on Metal3.
* North of the bars, on the centre line: the two cascode neutralization MIMs (XCnt_p and
  XCnt_n, 25.5 um square, mirror images). Every x stripe of a side runs on Metal4 and Metal5
  past the north bar into a 7 um bus that forms the bottom plate of its MIM. TAP_N reaches
  the west MIM (x_p) on TopMetal1 under its own bar, and TAP_P the east MIM (x_n) on a
  TopMetal2 strap that rises from its bar and crosses over both MIMs, so the two crossings
  lie on different metals.
* Six hv rows: ten hv cells a side, two replica hv cells (slots 10 and 12) and the
  generator's hv device (slot 11, lowest hv row).
* Two lv rows: ten lv cells a side, twenty replica lv cells in each of slots 10 and 12, and
  the generator's lv device (slot 11, upper lv row).
* VSS plate over the lv rows on Metal4, Metal5, TopMetal1 and TopMetal2, the whole width.
* South of each side: the gate bar (Metal3 to Metal5), the three gate coupling MIMs with
  their top plates joined by a TopMetal2 comb (DRV_P, DRV_N), the vcas bus between the two
  MIM rows, the cascode MIMs and the VSS foot under them. The vcas bus reaches the north
  bar by a Metal3 route outside the ring, and the VSS foot reaches the plate by a TopMetal2
  strip at each outer edge.
* Centre foot: the gate feeds XRg_p and XRg_n on the VG_IN bar, the V_SENSE bar, the
  generator's pmos diode and copy in one NWell, and XRcas.
* The trim block sits under the VSS foot on the centre line, because at 306 by 467 um it is
  far wider than the 55 um between the MIM groups. Its north pins are reached on Metal3
  with Metal4 jogs in a channel of its own between the foot and the block, one level for
  each of V_SENSE, VDD_PA_REF and nd. Its VSS pin rises into the P side's VSS foot.

Each side's column carries these Metal3 stripes, mirrored on the N side.

.. list-table::
   :header-rows: 1

   * - Stripe
     - x in the slot
     - Rows
     - Upper layers
   * - drain (TAP)
     - 0 to 7 um
     - hv
     - Metal4, Metal5, TopMetal1, TopMetal2 finger
   * - hv source and lv drain (x_p, x_n)
     - 7.6 to 14.6 um
     - hv and lv
     - Metal4, Metal5 over the hv rows
   * - vcas
     - 15.2 to 16.8 um
     - hv, to the north bar
     -
   * - lv source (VSS)
     - 0 to 7 um
     - lv, to the bottom tie
     - VSS plate
   * - lv gate (gate_p, gate_n)
     - 15.2 to 16.8 um
     - lv, to the gate bar
     -

The script keeps every routing rectangle from Metal2 up with its net, stops on any two nets
that touch on one layer, and cuts vias wherever one net overlaps itself on two adjacent
layers.

Drain and source paths
~~~~~~~~~~~~~~~~~~~~~~

Drawn widths and cut counts of one side (both sides are equal). The cut counts are printed
by ``make layout``.

.. list-table::
   :header-rows: 1

   * - Level
     - Drain path (TAP_P)
     - hv source to lv drain (x_p)
     - Source return (VSS)
   * - contacts
     - 10,200
     - 11,220 hv, 3,400 lv
     - 3,740
   * - Metal1
     - 600 strips of 0.26 um
     - 660 hv, 200 lv strips
     - 220 strips
   * - Via1
     - 3,000
     - 3,300 hv, 1,000 lv
     - 1,100
   * - Metal2
     - six straps of 2.6 by 178.9 um
     - eight straps of 2.6 um
     - two straps of 2.6 um
   * - Via2
     - 3,920
     - 5,320
     - 1,680
   * - Metal3
     - ten stripes of 7 um (70 um)
     - ten stripes of 7 um
     - ten stripes of 7 um
   * - Via3, Via4
     - 13,720 each
     - 13,720 each
     - 3,920 and the plate's
   * - TopVia1, TopMetal1
     - 3,795, ten stripes of 7 um (70 um)
     -
     - plate, 17.4 um by the whole width
   * - TopVia2, TopMetal2
     - 598, ten fingers of 12 um and the north bar
     -
     - plate, 17.4 um

At 160 mA a side, a Via1 of the drain path carries 0.05 mA and one of the source return
0.15 mA, against 0.4 mA. The TopMetal1 of the drain path (70 um) is six times the 11 um
that the current needs.

Series resistance of one side, worked by hand from the drawn widths, the cut counts and the
process specification's maximum sheet and cut resistances, with the metals taken to 85 C by
their temperature coefficients (the typical values in brackets). Current entering along a
strap or stripe is counted at one third of the run.

.. list-table::
   :header-rows: 1

   * - Path
     - Worst case
     - Budget
   * - TAP to hv drain fingers
     - 29 mohm (16 mohm)
     - 100 mohm, met
   * - hv source to lv drain (x node)
     - 80 mohm (49 mohm)
     - none given; in series with the drain path
   * - lv source fingers to the VSS plate
     - 52 mohm (27 mohm)
     - 50 mohm, not met at worst case
   * - along the VSS plate to the outer end of the side
     - 31 mohm (20 mohm)
     - counted against the same 50 mohm

Via1 dominates the lv paths: one Via1 column fits on each 0.51 um lv strip, and five fit
in each half of the 6 um finger, so the 20 lv cells of a side have 1,100 source cuts
(18 mohm) and 1,000 drain cuts (20 mohm). Where the eskel level ties the VSS plate to its
pad also decides the last row of the table. The large_signal run at ss_hot with the drawn
floorplan's resistances inserted (L9) is under "The drawn floorplan" below: −0.68 dB.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC (kit's KLayout deck, one thread)
     - ``signoff run signoff/pa_core.toml --only drc``
     - PASS, 0 errors, 50 s
   * - LVS (Magic and netgen)
     - ``signoff run signoff/pa_core.toml --only lvs``
     - PASS, 48 s
   * - extraction and merge
     - ``make extracted``
     - 4,594 MOS fingers, 18 MIM and 652 capacitors (15.47 pF) from Magic; 145 MOS, 18 MIM
       and the same 652 capacitors after the merge, against 143 MOS and 18 MIM in the
       schematic
   * - planted fault rref_unit_open
     - ``signoff run signoff/pa_core.toml --only faults``
     - caught by LVS (8 rppd in the layout against 5), 95 s

These figures are from the revision that draws the neutralization MIMs. The cell is 536.9
by 757.9 um (pa_core.area_um2 = 406,920 in the LVS run), of which the RF part and the
neutralization MIMs take the north 536.9 by 276 um and the trim block and its channel the
rest. psat_extracted and every eskel row are judged on the merged extraction in CI; their
figures are in the README.

The planted fault (tests/faults/rref_unit_open.patch, applied by signoff to a copy) removes
the Metal2 drop of one R_REF unit to its series track, so its group of four holds three.
Such a miss changes R_REF and with it the trim target. LVS catches it by the device and
net counts; no simulation of the faulty layout was run.

Layout failures
~~~~~~~~~~~~~~~

Each figure is from the kit's deck on the script's output, by ``signoff run
signoff/pa_core.toml --only drc`` or by its run_drc.py on a copy of the cell (with
``--no_density``), and from ``signoff run signoff/pa_core.toml --only lvs``.

* The first test cell (one lv cell of w 120u ng 20, one hv cell, one MIM and one rppd) had
  one error class, LU.b, because nothing tied the substrate. Fix: a tie under every row and
  a ring around the array.
* 162 Cnt.g, Cnt.h and M1.c errors on the first array: the 0.16 um gate contact over the
  outer lv finger (0.13 um) overhung the poly gate strap and its Metal1 bar by 15 nm. Fix:
  the strap and the bar run 0.1 um past the outer fingers.
* 18 CntB.a1 and M1.c1 errors at the ring: the contacts of the ring's sides overlapped the
  contacts of the row ties where they cross and merged into bars. Fix: the ring's sides
  leave out their contacts at each tie.
* Two Slt.c.TM2 errors: each drain plate on TopMetal2 was 179 by 58 um, over the 30 um that
  needs slits. Fix: the comb of 12 um fingers. The drive and cascode MIMs' TopMetal2 is a
  comb from the start.
* The first cut pass put no Via2 on the 0.4 um gate lines, because the global cut grid
  missed such narrow overlaps. Fix: an overlap that holds no grid line gets one centred line
  of cuts.
* One M2.c1 and one V1.c1 error: the last Via1 of the NWell tie sat past its rail. Fix: the
  loop bound.
* 22 Pin.f_M3 errors: the 1 um pin squares were wider than the 0.6 um stubs that carry the
  trim block's south ports. Fix: pin squares inside the stub.
* The two sides had 3,795 and 3,740 TopVia1 (and 621 and 598 TopVia2), because the cut grid
  started at the origin. Fix: the x grid is symmetric about the centre line.
* LVS refused the schematic's ideal wire-load capacitors (Cw_tap_p and eight more). They
  left circuits/pa_core.sp in a commit of their own, and the extraction's capacitance
  replaces them.
* LVS then found no label for TAP_P and TAP_N, and none for the trim block's ports before the
  block was placed. Fix: labels on the TopMetal2 north bars and on Metal3 stubs at the trim
  block's pins.
* With the first placed revision of the trim block LVS reported V_SENSE and V_REF shorted. A
  metal-only net extraction of pa_core_trim alone (KLayout, Metal1 to TopMetal2 with their
  vias and labels) found the two labels on one net, so the short was inside that block, and
  its next revision has none.
* LVS then counted 15 hv and 37 lv device groups against 14 and 36, with one net too many:
  the two replica columns had separate x_rep nets. Fix: a Metal4 bar over the second hv row
  joins them.

Open points
~~~~~~~~~~~

* The cascode MIMs are three under the P side and two under the N side. vcas carries no
  differential current, but the two sides' common-mode loads differ by that unit.
* The trim block placed under the MIM rows makes V_SENSE, VDD_PA_REF and nd 140 to 155 um
  long. The sense branch resistance (L8) is for the trim block and the extraction to judge.

Trim block layout
-----------------

The trim block of pa_core (cell pa_core_trim) is drawn by layout/pa_core_trim.py from the
kit's PCells. ``draw_trim(layout)`` returns the cell, and running the file on its own writes
build/gds/pa_core_trim.gds. The block is 307 um wide and 467 um tall, with its origin at its
lower left. It is DRC clean in the kit's KLayout deck, and it matches a subcircuit of the
trim block's devices taken from circuits/pa_core.sp in signoff's LVS.

Floorplan
~~~~~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~

The north terminals of the four R_S units and of the two inner R_REF group-1 units are
joined by one Metal2 plate, and VDD_PA_REF enters at its centre (finding L8). The south
terminals of R_S are joined by a second plate. The replica current enters that plate 4.5 um
east of its centre from the north V_SENSE pin, and the comparator's tap leaves from the
centre through its own via stack on Metal4, to XCks and to the south V_SENSE pin. V_REF is
taken in the same way from the centre of the R_REF output track, to XCkr and to the south
V_REF pin, while the copy's current reaches that track from its west end on a spine of its
own (V_REF_i in the script). Neither tap carries DC current.

Sense branch resistance
~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~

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
~~~~~~

DRC is the kit's deck on one thread:

.. code-block:: sh

   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/pa_core_trim.gds --topcell=pa_core_trim --mp=1 --no_density

It reports no violations on the full rule set and the maximal set (about 18 s). LVS was
run with a scratch analog configuration naming pa_core_trim and a subcircuit of its devices
copied from circuits/pa_core.sp (``signoff run CONFIG --only lvs``), and it passes. Neither
the scratch configuration nor the subcircuit is kept.

Layout failures
~~~~~~~~~~~~~~~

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
~~~~~~~~

* No layout-level simulation of the block. Its capacitance comes with the extraction of
  pa_core.
* The block leaves room to be compacted, chiefly west of the kickback MIMs and east of the
  resistor row.

Extraction and wiring resistance of the drawn core
--------------------------------------------------

These notes come from a small test layout, from the first drawn pa_core (the layout script
and schematic of the revision before the two layout scripts were joined), from hand computations on two floorplans, and from
scratch copies of the circuits with the computed resistances inserted. Those copies, the
test layout and its configuration were kept in a scratch folder and are not in the project.
Every simulation named here ran on one core a run, with --samples 0 unless a sample count is
given.

One device per drawn PCell
~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~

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
^^^^^^^^^^^^^^^^^^^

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
~~~~~~~~~~~~~~~~~~~~~~~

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

Extracted core in the whole circuit
-----------------------------------

The eskel configuration carries pa_core's layout key, so every eskel row, the mismatch
samples included, simulates the merged extraction of the drawn core (``make extracted``).
It got the key only after the failure below was fixed.

Failure: the extracted core was not stable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the key was set, small_signal was run at tt on a scratch copy of the eskel
configuration with the key (``signoff sim CONFIG small_signal --corner tt -j 1``, 64 s):

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic (CI run)
   * - gain at 3 GHz
     - 20.93 dB
     - 21.14 dB
   * - K, lowest
     - −25.0 at 2.8 GHz
     - 194.8
   * - mu, lowest
     - −9.63 at 2.8 GHz
     - 1.028
   * - common-mode reflection, largest
     - 0.942 at 11.7 GHz
     - 0.928

* The differential output reflection \|S22dd\| reached 1.017 to 1.020 from 2.8 to 3.0 GHz,
  while S12dd stayed under 0.0003, so the output port itself showed negative resistance.
  psat_extracted was met at every corner, but the stability rows would have failed.
* The largest couplings of the extraction at the core are TAP_P to x_p and TAP_N to x_n,
  1.04 pF each, TAP to vcas, 0.38 pF, and vcas to x, 0.29 pF. A capacitance across the hv
  cascode feeds the drain current back through a device whose current lags its gate by
  about 56 ps (design notes, "Core drive at 3 GHz"). By hand, that gives the drain a shunt
  conductance of about −ω²·C·τ, −20 mS for 1 pF at 3 GHz, which is enough to push \|S22dd\|
  over 1. This is an estimate and was not run.
* Attempt 1: the TAP fingers on TopMetal2 narrowed from 12 um to 7 um, so they no longer
  cover the x stripes, and the x stripes on Metal4 and Metal5 moved 2 um away from the drain
  stack. DRC and LVS stayed clean, but TAP to x fell only from 1.04 to 0.98 pF, and K rose
  from −25.0 to −10.5 (mu −7.90) in the same small_signal run. Most of the coupling is
  therefore inside the device rows (the Metal1 and Metal2 of 1,200 hv fingers a side), not
  in the stripes. The change was not kept.
* Two scratch copies of the merged netlist, run in the same small_signal bench at tt,
  confirmed the cause. With the two TAP to x capacitors deleted, K was 195.1 and mu 1.027
  (gain 20.13 dB). With them kept and neutralized by 0.98 pF from each tap to the other
  side's x node (TAP_N to x_p, TAP_P to x_n), K was 292.0 and mu 1.023 (gain 19.70 dB).
* Fix: that neutralization, as two cross-coupled MIMs of 25.5 um (XCnt_p and XCnt_n in
  circuits/pa_core.sp), drawn north of the tap bars ("Floorplan" above). DRC and LVS pass
  (``signoff run signoff/pa_core.toml --only drc,lvs``, 80 s).

Runs on the drawn neutralization
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run is ``signoff sim signoff/eskel.toml BENCH --corner CORNER`` on the eskel
configuration with pa_core's layout key, so pa_core is the merged extraction and the other
blocks are schematics. The schematic column is the same bench with ``--schematic``, which
simulates pa_core's schematic with the two MIMs and no row coupling.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Extracted core
     - Schematic with the MIMs
   * - small_signal, tt
     - gain at 3 GHz
     - 19.66 dB
     - 20.25 dB
   * - small_signal, tt
     - K, lowest
     - 281.4
     - 306.2
   * - small_signal, tt
     - mu, lowest
     - 1.023
     - 1.028
   * - small_signal, tt
     - common-mode reflection, largest
     - 0.947
     - 0.938
   * - large_signal, ss_hot
     - psat, drain efficiency, PAE
     - 19.40 dBm, 35.75%, 31.09%
     - not run
   * - large_signal, ff_cold
     - psat; lv Vgs and Vgd peaks
     - 22.74 dBm; 1.558 and 1.516 V
     - not run
   * - large_signal, ff_hot
     - psat; lv Vgs and Vgd peaks
     - 21.94 dBm; 1.385 and 1.488 V
     - not run
   * - trim, tt, 30 mismatch samples
     - trimmed Iq
     - 19.777 mA (code 15); samples 19.296 to 20.666 mA
     - 19.777 mA (code 15), CI run before the MIMs

* On the extracted core the differential gain peaks at 21.99 dB at 3.30 GHz, with its 3 dB
  band from 3.0 to 3.6 GHz (Sdd21 of the tt small_signal run). Against the extraction
  before the MIMs, the neutralized core has 1.3 dB less gain at 3 GHz (20.93 dB, unstable)
  and 0.5 dB less psat at ss_hot (19.93 dBm in the CI run of that revision).
* Without neutralization the lv Vgd peaked at 1.62 V (ff_cold) and 1.64 V (ff_hot) on the
  extracted core, over the 1.6 V bound of the kit's card. With the MIMs the peaks at
  ff_cold and ff_hot are under the bound (table above). Why the MIMs lower them was not
  looked into.
* Run time on one core a run: a trim run takes about 20 s on the merged extraction (32 runs
  in 243 s with -j 3, beside a large_signal run) against 14.4 s on the schematic, and a
  large_signal run about 294 s (ff_cold). The whole of CI with every eskel row on the
  extracted core is timed in the README.
