pa_core layout
==============

pa_core is drawn by layout/pa_core.py from the kit's PCells, and ``make layout`` writes
build/gds/pa_core.gds with the top cell pa_core. The trim block (cell pa_core_trim) comes from
layout/pa_core_trim.py, which the script imports and places. ``make layout-png`` draws
doc/pa_core_layout.png. Every figure below is from the revision of these notes.

Floorplan
---------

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
----------------------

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
pad also decides the last row of the table. The large_signal run at ss_hot with these
resistances inserted (L9) has not been run.

Results
-------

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
   * - extraction
     - ``signoff extract signoff/pa_core.toml``
     - 46 s; build/extracted/pa_core.spice holds 4,641 device lines and 648 capacitors

The cell is 536.9 by 718.9 um (pa_core.area_um2 = 385,980 in the LVS run), of which the RF
part takes 536.9 by 237 um (127,000 um2) and the trim block and its channel the rest.
psat_extracted has not been run: the extracted netlist has one device per finger (L7), and
its run time has not been measured.

Layout failures
---------------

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
-----------

* The cascode MIMs are three under the P side and two under the N side. vcas carries no
  differential current, but the two sides' common-mode loads differ by that unit.
* The trim block placed under the MIM rows makes V_SENSE, VDD_PA_REF and nd 140 to 155 um
  long. The sense branch resistance (L8) is for the trim block and the extraction to judge.
