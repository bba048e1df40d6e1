Layout
======

Every block of ps_core except the wiring between blocks is drawn by a Magic
Tcl script in ``layout/`` and signed off on its own: a configuration of kind
analog in ``signoff/`` checks DRC in the kit's KLayout deck, LVS by netgen
against the block's SPICE level, and one row on the extracted block alone at
tt, ss 1.08 V 0 C and ff 1.32 V 85 C. The project's rule script
(``tools/kitrules.tcl``, ``make kitrules``) measures LU.b and the wide-line
spaces of Metal1 to Metal5 and TopMetal2 on every drawn block. The scripts
share their drawing procedures in ``layout/devices.tcl``, and the gates of
the row decoder and the control block are the cells of ``layout/ps_gates.tcl``.
Figures below are from the whole run of revision 17cbd74 (`make test` in
`.ci/run` on a clean clone) unless a run is named.

.. list-table::
   :header-rows: 1

   * - block
     - script
     - width by height
     - area
     - own row
     - worst LU.b
   * - ps_colslice
     - ``ps_colslice.tcl``
     - 9.60 by 20.60 um
     - 197.76 um2
     - slice_decision
     - 6.53 um
   * - ps_bittile
     - ``ps_bittile.tcl``
     - the cell and its tie strap
     - 11.43 um2
     - read_current
     - 2.96 um
   * - ps_array
     - ``ps_array.tcl``
     - 40.30 by 41.50 um
     - 1672.45 um2
     - array_read
     - 19.61 um
   * - ps_rowdec
     - ``ps_rowdec.tcl``
     - 16.55 by 62.52 um
     - 1023.0 um2
     - wordline_rise
     - 7.86 um
   * - ps_ctrl
     - ``ps_ctrl.tcl``
     - 19.00 by 81.15 um
     - 1542.3 um2
     - ctrl_timing
     - 6.89 um
   * - ps_vddp
     - ``ps_vddp.tcl``
     - 20.00 by 191.40 um
     - 3828.0 um2
     - header_dip
     - no N+, not applicable
   * - ps_qholdrow
     - ``ps_qholdrow.tcl``
     - 39.00 by 13.00 um
     - 508.3 um2
     - q_held
     - 2.50 um

The limit of LU.b is 20 um. The areas are signoff's area figures of the
drawn layouts.

Column slice
------------

.. image:: ps_colslice.png
   :alt: ps_colslice layout

The slice is 9.6 by 20.6 um (197.76 um2). Its width is four column pitches of
2.4 um, so the 16 slices tile the 16 columns in four tiers of four, and with
the 4:1 column mux of later work one slice serves four columns.
``layout/ps_colslice.tcl`` draws it with the kit's device generators. The input
pair is two columns of two fingers each, every input taking opposite corners,
with dummy poly around it. Each crossing of the two sides of the amplifier
swaps levels at the centre line, so both sides see the same neighbours; the
systematic offset this leaves is the own row offset_nominal. Its sign-off as a
drawn block, ``signoff/ps_colslice.toml``, checks DRC and LVS and decides a 120
mV split four times, alternating sign, at tt, at ss 1.08 V 0 C and at ff 1.32
V 85 C (row slice_decision). The project's own rule script,
``tools/kitrules.tcl``, measures LU.b and the wide-line spaces on the drawn
slice (``make kitrules``). Its worst LU.b distance is 6.53 um (limit 20 um) and
its worst Metal1 space beside a wide line 0.25 um (limit 0.22 um); no line on
Metal2 or Metal3 is wide enough for the wide-line rule, and Metal4 to
TopMetal2 are not drawn.


Bitcell and array
-----------------

.. image:: ps_array.png
   :alt: corner of ps_array

The bitcell (``layout/ps_bitcell.tcl``) is 2.40 by 2.57 um (6.17 um2), with
the schematic's sizes (pull-down 0.70, pass gate 0.32, pull-up 0.30, L 0.13
um); four columns fill the slice's width, so the 16 slices still stand in
four tiers. It tiles mirrored in x and y; BL and BLB run on Metal2, the
wordline's poly is contacted in every cell to a Metal3 strap, VSS is a
Metal3 rail and VDD a Metal1 rail shared by mirrored rows. The n-well runs
along the rows, so the well and substrate ties sit in a tie column 0.95 um
wide at each end of every row (the plan's strap rows do not fit a 2.4 um
cell; see the design review). The array (``layout/ps_array.tcl``) is 40.30 by
41.50 um (1672.45 um2); the picture shows its lower left corner with the
tie column. The bit tile (cell and ties, 11.43 um2) and the array each pass
DRC and LVS in their own configurations, with one row each: read_current
of the tile's cell, at least 44 uA (50.27 uA at ss 1.08 V 0 C), and array_read, words 0 and 15
read through columns 0 and 15 of the extracted array with no wrong output
and no lost cell (0 at every corner). The rule script's worst LU.b distance is 2.96 um
in the tile and 19.61 um in the array (limit 20 um).

Extracted wiring (Magic, signoff's extraction of ps_array) against the
typed loads it replaced:

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - typed before
   * - bitline, edge columns (BL0, BL15)
     - 9.32, 9.31 fF
     - 5.12 fF
   * - bitline, inner column (BL7)
     - 8.65 fF
     - 5.12 fF
   * - wordline, edge rows (WL0, WL15)
     - 12.02 fF
     - 7.68 fF
   * - wordline, inner rows (WL7, WL8)
     - 14.24 fF
     - 7.68 fF


With the drawn array, column 15's bitline (tier 3) first fell to vdd/2 in
0.344 ns at tt, past bitline_fall; the passing bitlines now spread over
each slice's width and the wordline driver's pull-up is 4.0 um, and the
design-failure notes give the attempts.


Row decoder
-----------

.. image:: ps_rowdec.png
   :alt: ps_rowdec layout

ps_rowdec (``layout/ps_rowdec.tcl``) holds sixteen row slices of one row
pitch each, mirrored in pairs like the array's rows, and below them the two
2-to-4 predecoders in eight more rows of the same pitch. A row slice is a
bus of Metal2 tracks (the predecode lines, WLEN and the supplies), the
NAND3, the wordline driver, the clamp and a Metal1 to Metal3 step to the
wordline pin. Each WL pin sits on Metal3 at the right edge at the y of the
array's own WL pin, so the two blocks abut. The inputs (A0 to A3 with their
complements, WLEN, CLAMP) and the supplies leave on Metal2 at the lower edge,
towards the control block. Its width is 16.55 um, over the 16 um aimed,
because the bus holds 13 tracks.

The gate cells (``layout/ps_gates.tcl``) are one row pitch high: ps_nand2
and ps_nand3 4.10 um wide, ps_wldrv 4.40 um and ps_wlclamp 1.30 um. They pass
DRC only in rows mirrored in pairs, because the n-well must continue past
their upper edge and ps_wldrv and ps_wlclamp carry no substrate tie of their
own (the NAND cells do).

Its row, wordline_rise, is the time from WLEN at vdd/2 to the addressed
wordline at 90 % of vdd for words 0 and 15, the later of the two, with each
wordline loaded by 16 schematic bitcells on precharged bitlines and its
strap's wiring typed from Magic's extraction of the array (12.0 fF on rows
0 and 15, 14.2 fF on the others). A second row over vdd/2 in a read, or any
row over vdd/10 while CLAMP is high, fails the figure. The 90 % point is
used because the 50 % points moved only from 0.184 to 0.249 ns at ss 1.08 V
0 C with a pull-up four times weaker. The limit is 0.32 ns.

Control block
-------------

.. image:: ps_ctrl.png
   :alt: ps_ctrl layout

ps_ctrl (``netlist/ps_ctrl.sp``, ``layout/ps_ctrl.tcl``) holds what ps_core
instantiates for control: the PD latch, the 21 input latches, ps_phase, the
write-enable gate and the hold control on VDD. From the bottom up it has
the latches in eight rows of three (D0 to D15, then WE, A0 and A1, then A2,
A3 and PD, with two slots empty), ps_phase in four rows on a 0.51 um grid,
and a column of nine rows of the gate cells with its own Metal2 bus (the
second row is empty). The latches' middle rail is tied to VDD. In ps_phase
the front row breaks its VDDP rail for the latch enable on VDD, and the
fourth row holds the wake-up gating on VDD (the detector, RDY and the NAND
that makes CLK_N), with VDDP brought in on a stub of its rail as the
detector's gate. Metal3 straps run across the cells and
Metal4 trunks between the rows. The inputs and HDR_OFF enter on Metal3 at
the lower edge. SAE, PRE_N, WEN, HOLD and
the latched data leave at the right edge, towards the slices (D0_Q, D3_Q,
D6_Q, D9_Q, D12_Q and D15_Q on Metal2, the others on Metal3), and the
latched address, WLEN and CLAMP at the upper edge on Metal3, towards the row
decoder. The upper pins do not line up with the row decoder's lower pins,
so the assembly needs a jog between the two blocks. The supplies run up
three Metal2 straps at the left edge.

Its row, ctrl_timing, is the time from the fall of WLEN to the rise of SAE
through 50 % in the third cycle, with SAE, PRE_N and WEN loaded by sixteen
slices (3.15, 2.26 and 3.38 fF a slice, the charge one schematic slice draws
as the pin rises at tt) and the 14.36 fF spine each, WLEN by 16 schematic
NAND3 inputs and 10 fF, and the other outputs by the typed loads of ps_core.
SAE must rise only after the wordline enable has fallen, so the bound is at
least 150 ps. The inputs change 0.3 ns after each clock rise, both ways, and
the figure fails outright if a latched output moves more than 20 % of vdd
towards an input that changed after the rise (a hold failure), if an SAE
pulse lies outside 1220 to 2970 ps, or if an edge is missing.

Each latch has one LE strap at its bottom and one LE_N strap at its top,
2.7 um apart, and each signal has one Metal4 trunk, LE at the block's left
edge and LE_N 12 um to its right. The first cut ran LE and LE_N side by side
at 0.45 um pitch and failed the macro (see the design-failure notes). HOLD
leaves from a ps_wldrv of its own in the top row of the gate column, beside
the hold latch's NAND2, because the latch alone released the sixteen hold
latches too slowly at ss.

Header and decap
----------------

.. image:: ps_vddp.png
   :alt: ps_vddp layout

ps_vddp (``netlist/ps_vddp.sp``, ``layout/ps_vddp.tcl``) is the header with
the VDDP decap. The header is the kit PMOS in 30 fingers of 5 um (150 um),
turned so that its fingers run across to the VDDP rail on the block's right
edge, with well ties above and below it. The decap is six MIM plates of
11.25 by 30 um (2025 um2 in all, the 45 um square of the schematic before
it was drawn, about 3 pF), stacked beside the header, because the kit's
generator takes no plate side above 30 um and the block is 20 um wide. The
plates' bottom plate (VSS, Metal5) drops to a Metal3 VSS rail on the left
edge, and their top plate (VDDP, TopMetal1) to the VDDP rail through a
TopMetal1 spine. HDR_OFF and VDD leave at the lower edge on Metal2. Beside
the header, the plates make the block 191.4 um tall, taller than the core's
left column: the assembled core puts them over the row decoder and the
control block (see the design review).

Its row, header_dip, is VDDP's lowest point below its settled level when a
triangular current standing for the precharge of 16 bitlines (2.8 mA scaled
with vdd, 16 times 55 fF times vdd of charge) is drawn through the header.
The bound is 10 to 55 mV. In block runs at tt on copies of the block, a
header of half the width read 68.3 mV, and an unloaded run reads 0. The dip
is set by the header: halving the decap moved it only from 40.2 to 43.5 mV
at tt in the same kind of run, because the pulse is 0.75 ns long.

Q hold row
----------

.. image:: ps_qholdrow.png
   :alt: ps_qholdrow layout

ps_qholdrow (``netlist/ps_qholdrow.sp``, ``layout/ps_qholdrow.tcl``) places
the sixteen ps_qhold latches in one row at the 2.4 um column pitch, on VDD
only. Each latch has its clocked input inverter in the upper half and the
output inverter, its feedback and the HOLD_N inverter in the lower half,
with a VDD rail and well ties between the halves and substrate ties along
both long edges. SA_Q pins are on Metal2 at the upper edge and Q pins below
them at the lower edge, both at x = 2.4 i + 0.30 to 0.50 um, so the
assembly jogs each slice's Q (x = 1.38 to 1.58 um within its 9.6 um) to its
latch. HOLD enters on Metal3 at the left edge, towards the control block.

Its row, q_held, drives SA_Q from sources that follow VDDP, takes 0x5a5a
while HOLD is low, closes HOLD and collapses VDDP to 0 V, and counts the
wrong Q bits in the taking window and after the collapse; at most 0.
