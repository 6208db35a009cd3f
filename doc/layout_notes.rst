Layout notes
============

pa_core holds the core, the replica, the VG generator and the trim block. layout/pa_core.py
draws it from the kit's PCells and places the trim block (cell pa_core_trim) drawn by
layout/pa_core_trim.py. ``make layout`` writes build/gds/pa_core.gds, ``make layout-png``
draws doc/pa_core_layout.png and ``make extracted`` merges Magic's extraction back into the
schematic's devices. The cell is 536.9 by 757.9 um. The RF part and the neutralization MIMs
take the north 276 um, and the trim block and its channel the rest.

signoff/pa_core.toml judges the drawn cell, and signoff/eskel.toml simulates it as its merged
extraction in every eskel row. The CI run (``signoff run signoff/pa_core.toml`` in .ci/run
on commit 71c0adc) gave:

=============================  ==========================================================
Check                          Result
=============================  ==========================================================
DRC, kit's KLayout deck        no violation, 70 s on one thread
LVS, Magic and netgen          188 devices and 19 ports match, 49 s
extraction                     15.47 pF of wiring in 652 capacitors, 44 s
psat_extracted                 19.39 dBm (ss_hot) to 22.73 dBm (ff_cold), at least 16 dBm
planted fault rref_unit_open   caught by LVS, 8 rppd in the layout against 5
=============================  ==========================================================

The planted fault (tests/faults/rref_unit_open.patch) removes the Metal2 drop of one R_REF
unit to its series track, so its group of four holds three. That changes R_REF and the trim
target, and LVS catches it by the device and net counts.

Floorplan
---------

The RF part is one array of device rows inside one substrate ring, mirror symmetric about
the vertical centre line. The columns are 18 um slots, the P side in slots 0 to 9, the centre
in 10 to 12 and the N side in 13 to 22, each side the mirror image of the other cell for cell
and stripe for stripe. The cut grid is symmetric about the centre line, so both sides have
equal via counts. From north to south:

* the two neutralization MIMs on the centre line, north of the tap bars,
* TAP_P (west) and TAP_N (east) as TopMetal2 combs, over the vcas bar on Metal3,
* six hv rows, ten hv cells a side, two replica hv cells (slots 10 and 12) and the
  generator's hv device (slot 11, lowest hv row),
* two lv rows, ten lv cells a side, twenty replica lv cells in each of slots 10 and 12 and
  the generator's lv device (slot 11, upper lv row), under the VSS plate,
* under each side the gate bar, the three gate coupling MIMs with their top plates joined
  by a TopMetal2 comb (DRV_P, DRV_N), the vcas bus and the cascode MIMs over the VSS foot,
* in the centre foot the gate feeds on the VG_IN bar, the V_SENSE bar, the generator's pmos
  diode and its copy in one NWell, and the cascode feed,
* the trim block on the centre line under the VSS foot, because at 307 by 467 um it is far
  wider than the 55 um between the MIM groups.

Rows and stripes
~~~~~~~~~~~~~~~~

Each row has its fingers vertical, its source strap in the lower half and its drain strap in
the upper half on Metal2, and its poly gate strap above the fingers with a Metal2 gate line.
The row pitch is 9 um, and a substrate tie runs under every row, so no N+ Activ is more than
about 5 um from a tie (LU.b allows 20 um). Each column carries these Metal3 stripes,
mirrored on the N side.

=================================  ===============  ================  ==========================
Stripe                             x in the slot    Rows              Upper layers
=================================  ===============  ================  ==========================
drain (TAP)                        0 to 7 um        hv                Metal4 to TopMetal1, and a
                                                                      TopMetal2 finger
hv source and lv drain (x_p, x_n)  7.6 to 14.6 um   hv and lv         Metal4, Metal5 over hv
vcas                               15.2 to 16.8 um  hv, to the bar
lv source (VSS)                    0 to 7 um        lv, to the tie    VSS plate
lv gate (gate_p, gate_n)           15.2 to 16.8 um  lv, to gate bar
=================================  ===============  ================  ==========================

The script keeps every routing rectangle from Metal2 up with its net, stops on two nets that
touch on one layer, and cuts vias wherever one net overlaps itself on adjacent layers.

Tap combs and neutralization MIMs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each tap is a TopMetal2 comb of 12 um fingers, one over each drain stripe, joined by a 6.6 um
bar along the north edge. A plate would need slits (Slt.c.TM2). The drive and cascode MIMs'
TopMetal2 is a comb too, with 6 um between its 12 um fingers. The cascode comb's north finger
runs on into the vcas bus, because a slot under 5 um beside a TopMetal2 line wider than 5 um
over a run of more than 50 um breaks TM2.bR. The kit's KLayout deck checks TM2.bR only
between separate shapes, so its DRC, and signoff's, passes such a slot inside one shape.

XCnt_p and XCnt_n (25.5 um square, mirror images) sit north of the bars. Every x stripe of a
side runs on Metal4 and Metal5 past the north bar into a 7 um bus that forms the bottom plate
of its MIM. TAP_N reaches the west MIM (x_p) on TopMetal1 under its own bar, and TAP_P the
east MIM (x_n) on a TopMetal2 strap that rises from its bar and crosses over both MIMs, so
the two crossings lie on different metals. The coupling that they cancel lies mostly inside
the device rows, and the design notes give the electrical side ("Core and neutralization").

Trim block
----------

pa_core_trim is 307 by 467 um with its origin at its lower left, and running
layout/pa_core_trim.py on its own writes build/gds/pa_core_trim.gds. From south to north it
holds the trim code pins and the DAC buffers, the lv array (the IREF diode, the reference copy
and the DAC, 264 units of w 2 um, l 4 um in six rows of 44), three rows of DAC switches grouped
by bit, and the hv array (their cascodes and XMngc, 290 units of w 3 um, l 0.45 um in ten rows
of 29), each array inside a ring of dummies. Above them come the generator return (XMngd,
XMngo), the follower and its bias, the kickback MIMs XCks and XCkr side by side in the same
orientation, the DAC output mirror (XMpd XMpd XMpo XMpd XMpd in one n-well) and the row of 24
rppd units of R_S and R_REF with two dummies at each end. Cvg and the two Ccomp units are
stacked east of the arrays.

Every net of the arrays has a vertical Metal3 spine at the west edge, and each row of units has
a Metal2 channel above and below it with one track per net, reached by a Metal1 stub from each
unit. Units are turned by 90 degrees, so the gate of a whole row is one poly strip contacted at
its west end. The dummies at the row ends have their own poly segment, grounded through a
contact slot, because signoff's LVS drops only dummies whose terminals are all on one net.
Substrate ties run under every lv row and between the hv rows.

Matching
~~~~~~~~

Both arrays are point-symmetric maps from ``cc_assign``, so every group of more than one unit
has its centroid at the array centre (tests/test_layout_trim.py checks it). The odd units of
the reference copy and of the half-LSB share one mirrored pair of slots, so the copy's
centroid is off by 0.02 of a row, and the half-LSB sits 1.5 rows and 3.5 columns from the
centre of the lv array.

The resistor row is, from west to east, two dummies, R_REF groups 5 4 3 2 1 5 4 3 2 1, the
four R_S units, groups 1 2 3 4 5 1 2 3 4 5 and two dummies. Every group has two units on each
side of the centre, so R_S and every R_REF group share one centroid. Current flows from north
to south in every unit, and the dummies are shorted to VSS.

Sense and reference taps
~~~~~~~~~~~~~~~~~~~~~~~~

The north terminals of the four R_S units and of the two inner R_REF group-1 units are joined
by one Metal2 plate, and VDD_PA_REF enters at its centre (L8). The south terminals of R_S are
joined by a second plate. The replica current enters it 4.5 um east of its centre from the
north V_SENSE pin, and the comparator's tap leaves from the centre through its own via stack
on Metal4 to XCks and the south V_SENSE pin. V_REF is taken the same way from the centre of
the R_REF output track, while the copy's current reaches that track from its west end on a
spine of its own (V_REF_i in the script). Neither tap carries DC current.

The pins are labelled Metal3 rectangles placed from the tables ``NORTH_PINS`` and
``SOUTH_PINS`` in the script. The north edge has VSS, VDD, nd, VDD_PA_REF (12 um wide) and
V_SENSE, which takes the replica's drain current. The south edge has VSS, VDD, IREF, NB,
VG_OUT, V_REF, V_SENSE and the trim code and ROUND. The two V_SENSE pins are one net, and the
south one is the comparator's Kelvin tap, so pa_core's V_SENSE port must be taken from it.
The same holds for V_REF. The block alone is checked with the kit's deck:

.. code-block:: sh

   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/pa_core_trim.gds --topcell=pa_core_trim --mp=1 --no_density

Supplies and grounds
--------------------

* VSS. A plate of Metal4, Metal5, TopMetal1 and TopMetal2, 17.4 um tall and the whole width,
  lies over the lv rows. Under each side's cascode MIMs a VSS foot reaches it by a TopMetal2
  strip at each outer edge. The trim block's VSS pin rises into the P side's foot. Inside the
  block the return runs on one 2 um Metal3 strap joined to VSS at its north end only, about
  18 mV at the IREF diode's source by hand, and its fix is pending (trim-block-ground).
* vcas. The bus between the two MIM rows of each side reaches the north bar by a Metal3 route
  outside the ring.
* VDD_PA_REF, V_SENSE and nd reach the trim block's north pins on Metal3, with Metal4 jogs in
  a channel between the foot and the block, one level for each net.
* VDD_PA is not in pa_core. It reaches the core only through the coils at the taps.

Extraction and the merge of fingers
-----------------------------------

signoff extracts pa_core with Magic, capacitance only, one device per finger, from a flattened
GDS, and no configuration key reaches Magic's own parallel merging. measure/merge_extracted.py
therefore merges the fingers back into the schematic's devices. It groups the MOS fingers by
model, length, gate, bulk and the unordered pair of source and drain, and gives each group the
devices that the schematic has on the same terminals. Width, areas and perimeters are shared in
proportion to the schematic widths, each finger's areas going to the side it sits on, and a
device with ``m`` keeps ``m`` with the areas of one copy. The 20 lv cells of a core side
therefore stay 20 devices with their 20 mismatch draws, and the 60 hv cells one device with m
60, which keeps the schematic's gate resistance. Every capacitor, MIM and resistor is copied
unchanged. A group more than 1% from the schematic's width, a device with no counterpart and a
finger that already carries ng all fail.

With the ``extracted`` key set, ``signoff extract`` writes the project's netlist, so the merge
reads an extraction made with the key emptied (the Makefile's ``extracted`` target):

.. code-block:: sh

   signoff extract signoff/pa_core.toml -D merged=
   python3 -m measure.merge_extracted build/extracted/pa_core.spice \
       --schematic circuits/pa_core.sp --cell pa_core -o build/merged/pa_core.spice

Magic gives 4,594 MOS fingers, 18 MIM and 652 capacitors (15.47 pF), and the merge 145 MOS,
18 MIM and the same capacitors, against 143 MOS and 18 MIM in the schematic. The two extra
devices are the shorted dummies, 128 lv and 110 hv fingers on VSS, which the match drops. A
trim run takes about 20 s on the merged netlist against 14.4 s on the schematic.

Wiring resistance
-----------------

The extraction has no resistance, so the high-current paths are summed by hand from the drawn
widths and the cut counts that ``make layout`` prints. We take the process specification's
maximum sheet and cut resistances and raise the metals to 85 C by their temperature
coefficients (3400 to 3800 ppm/K over 60 K). The specification gives none for vias and
contacts, so 3500 ppm/K is used there too. Current that enters along a strap or stripe is
counted at one third of the run. Drawn widths and cuts of one side:

=========  ==========================  ==========================  ==========================
Level      Drain path (TAP_P)          hv source to lv drain       Source return (VSS)
=========  ==========================  ==========================  ==========================
contacts   10,200                      11,220 hv, 3,400 lv         3,740
Metal1     600 strips of 0.26 um       660 hv, 200 lv strips       220 strips
Via1       3,000                       3,300 hv, 1,000 lv          1,100
Metal2     six straps, 2.6 by 178.9    eight straps of 2.6 um      two straps of 2.6 um
Via2       3,920                       5,320                       1,680
Metal3     ten stripes of 7 um         ten stripes of 7 um         ten stripes of 7 um
Via3, 4    13,720 each                 13,720 each                 3,920 and the plate's
TopMetal1  ten stripes of 7 um                                     plate, 17.4 um tall
TopMetal2  ten 12 um fingers, bar                                  plate, 17.4 um tall
=========  ==========================  ==========================  ==========================

TopVia1 and TopVia2 on the drain path have 3,795 and 598 cuts. At 160 mA a side a Via1 of
the drain path carries 0.05 mA and one of the source return 0.15 mA, against 0.4 mA, and the
70 um of drain TopMetal1 is six times the 11 um that the current needs.

=========================================  =================  ================  ===============
Path, one side                             Worst case, 85 C   Typical           Budget
=========================================  =================  ================  ===============
TAP to the hv drain fingers                29 mohm            16 mohm           100 mohm, met
hv source to lv drain (x node)             80 mohm            49 mohm           none
lv source fingers to the VSS plate         52 mohm            27 mohm           50 mohm
along the VSS plate to the outer end       31 mohm            20 mohm           the same 50
=========================================  =================  ================  ===============

Source return
~~~~~~~~~~~~~

The source return is 52 mohm to the plate and 83 mohm to the outer end of a side against the
50 mohm budget of the layout plan, and it stays on the pending list
(source-return-resistance). Via1 dominates the lv paths. One Via1 column fits on each 0.51 um
lv strip, five cuts in each half of the 6 um finger, so the 20 lv cells of a side have 1,100
source cuts (18 mohm) and 1,000 drain cuts (20 mohm). Where eskel ties the plate to its pad
decides the last term. Per ohm, the source return costs 3.3 dB of psat at ss_hot, the x node
2.5 dB and the drain path 1.2 dB, because source resistance degenerates the lv devices and
x-node resistance adds to the swing that the lv device must absorb. Two attempts are
recorded, each a hand sum and a large_signal run at ss_hot with the worst-case values
inserted as resistors in a scratch copy of pa_core.sp (schematic otherwise).

Attempt 1, the floorplan of the layout plan (each side 60 hv cells in 6 by 10 above 20 lv
cells, the hv sources reaching the lv drains over 85 um of Metal4, the lv sources returning on
TopMetal2 to pins at the cell edge), before anything was drawn:

====================================================  ==================  ======  ======
Inserted, per side                                    psat (dBm)          Drain   PAE
                                                                          eff.
====================================================  ==================  ======  ======
none                                                  19.65               36.67%  32.21%
drain, 42 mohm                                        19.60 (−0.05 dB)    36.35%  31.91%
x node, 163 mohm                                      19.24 (−0.41 dB)    34.89%  30.42%
source return, 112 mohm                               19.27 (−0.37 dB)    35.33%  30.79%
gate, 0.43 ohm                                        19.59 (−0.06 dB)    36.42%  31.87%
all four                                              18.77 (−0.88 dB)    33.12%  28.51%
all four, x node 119 mohm, source return 50 mohm      19.08 (−0.57 dB)    34.28%  29.70%
====================================================  ==================  ======  ======

The source return was limited by Via3 and Via4 (1,440 cuts a level, 34 mohm), TopVia2 (116
cuts, 23 mohm) and Via2 (18 mohm). The last row took the x node as it would be with the lv
rows between the hv rows, and the source return at its budget. Each run took about 175 s of
one core.

Attempt 2, the first drawn pa_core, with VSS taken at one pin on the centre line: the source
return was 98 mohm, from the plate to the pin (45 mohm), Via1 (1,320 cuts, 18 mohm) and Via2
(1,773 cuts, 14 mohm). The drain path was 58 mohm, the x node 83 mohm and the gate path
0.62 ohm (65 Via2 cuts from the gate straps, 0.37 ohm). With all four inserted large_signal
at ss_hot gave 18.96 dBm (−0.68 dB), 33.89% drain efficiency (−2.78 points) and 29.25% PAE,
against 19.65 dBm, 36.67% and 32.21% on the unmodified circuits (188 s).

The third attempt will try the remedies not yet drawn. These are a single Via1 column at the
pitch that the rules allow for a single column, and the substrate tie 1 um below each lv row's
source strips as a second source exit. The hand sum and the ss_hot run are then repeated.

Sense branch resistance
~~~~~~~~~~~~~~~~~~~~~~~

The tops of R_S and R_REF join at one point and V_SENSE and V_REF are taken at the resistor
terminals, so only the metal between the join and the V_SENSE tap that carries the replica
current sets an error. With the same worst-case values, at each end of a unit the Metal1 pad
(3.8 by 4.3 um at 162.5 mohm/sq) gives 0.119 ohm, its 72 Via1 cuts (24.2 ohm a cut) 0.336 ohm
and the Metal2 pad (124.6 mohm/sq) 0.047 ohm. Both ends of four units in parallel make 0.251
ohm, and the top plate from its centre to the R_S units adds 0.062 ohm, so the sense branch is
0.313 ohm, 0.16% of R_S. The centre tap reads the mean of the four terminal voltages wherever
the replica current enters the bottom plate, which therefore adds nothing. The cuts at the
supply entry carry the current of R_S and R_REF together and add equally to both. At typical
values the branch is about 0.16 ohm. R_REF has the same pads, plus a Metal2 run of 2 to 21 um
to its track through 48 Via2 cuts for each unit and four Metal4 and Metal5 links of about 40 um
at each series node, 4.85 ohm in all (0.49% of 1 kohm). The ratio of R_REF to R_S, and with it
the trimmed current, therefore rises by about 0.33% at the worst case.

Trim runs at ss_cold (``signoff sim signoff/eskel.toml trim --corner ss_cold``) on scratch
copies with ideal resistors in series with the tops of R_S and R_REF:

==================================================  ================  ===================
Inserted                                            Trimmed Iq, code  30 samples
==================================================  ================  ===================
none                                                19.921 mA, 17     19.315 to 20.459 mA
0.313 ohm on R_S and 4.85 ohm on R_REF, as drawn    19.921 mA, 17     19.315 to 20.536 mA
0.172 ohm on R_S, the route planned before drawing  19.921 mA, 17     19.315 to 20.459 mA
0.4 ohm on R_S, the planned limit                   19.921 mA, 17     not run
3.0 ohm on R_S, 70 um of 2 um Metal2                19.535 mA, 16     not run
==================================================  ================  ===================

Three ohm moves the trim by one code (1.9%). With the planned 0.172 ohm, one sample of 30
(sample 26) sat next to a decision and trimmed one code lower, 19.896 against 20.280 mA.

Open points
-----------

* vcas carries no differential current, but with three cascode MIM units under the P side and
  two under the N side the common-mode loads of the two sides differ by one unit.
* The block leaves room to be compacted, chiefly west of the kickback MIMs and east of the
  resistor row, which would also shorten the 140 to 155 um north routes.
* The drawn core revision on the pending list takes the trim-block ground, the replica cells,
  the source return, no-fill and antennas, and the band centre.
