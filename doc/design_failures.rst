Design failures
===============

Each entry gives what failed, its cause and the fix, with the run that showed
it. Entries before the column slice was drawn are from the schematic; later
ones say whether the run simulated the extracted slice.

Bitcell write-trip current at fs
--------------------------------

The first cut of ps_bitcell (pull-down 0.40/0.13, pass gate and pull-up
0.15/0.13) gave a write-trip current of only -8.2 uA at mean + 3 sigma at fs
(10 mismatch samples of the ncurve bench, schematic). The write-trip current between points B and
C of the N-curve grows with the pull-up, and the minimum-width pull-up was too
weak. The cell was resized to pull-down 0.70, pass gate 0.20 and pull-up 0.30
(all L = 0.13 um). A stronger pull-up makes a real write harder, so the write
with one bitline at VSS was checked in a separate sweep at sf before the sizes
were kept.

Header dip on the precharge peak
--------------------------------

A header of 90/0.13 um dipped VDDP by 68 mV on a 2.8 mA, 1.5 ns pulse into
3 pF at tt (unit deck of the header, schematic), above the 50 mV budget. At 125/0.13 um the dip was 49 mV, but the
off current at ff 1.32 V 85 C rose to 0.42 uA. A longer channel cuts the
leakage more than the drive, so the header is 150/0.15 um in 30 fingers: a
49 mV dip at tt and 0.26 uA off at ff (unit decks of the header,
schematic).

Slope measure of the macro bench
--------------------------------

The first macro run at tt gave no figures, because ngspice 45 does not support
the deriv form of .meas. The bitline slope is now taken from two samples
0.1 ns apart around WL rise + 0.5 ns.

Vectors across runs of the sleep bench
--------------------------------------

The first sleep run at tt stopped in its second analysis, because a vector
made with let belongs to the plot of the run before and is not seen after the
next tran. The threshold is now taken again after each run, and each run's
figures are printed at once.

Q lost at wake-up before the wake read
--------------------------------------

In the first sleep run with the hold control (tt), Q showed the power-up word
of the SR latch from about 16 ns, well before the CLK fall of the wake read at
25 ns. HOLD was cleared by SAE, and the clock fall at 15 ns, which comes just
before the release, makes an SAE pulse while VDDP ramps up; CLAMP fell at
15.7 ns, inside that pulse. HOLD is now cleared only by an SAE that follows a
WLEN pulse after CLAMP has fallen (an arm latch on VDD), and the sleep run at
tt keeps the word until 25 ns.

Collapsed operating point at ss
-------------------------------

In the first whole sign-off run, the sleep bench at ss did not finish within
its 20 minutes, and its wake run lost the word held on Q. With VDDP and the
bitlines held at 0 V by .ic, the operating point at 0 C failed gmin and
source stepping and fell back to a transient op, which does not keep the .ic
states of the hold latches. A shunt of 1 TOhm on every node (.option
rshunt=1e12 in the sleep bench) lets the operating point converge. It adds
about 1.5 nA to the power-down current at tt (0.0195 to 0.0205 uA), and the
sleep run at ss now passes in 5.5 CPU-minutes.

Time step in the offset bench
-----------------------------

Two of 150 offset samples (ff seed 11, fs seed 16) stopped with "timestep too
small" on the supply node, at the same time point in every search step. The
transient had a 100 ps maximum step. With a 20 ps step and a 50 ps maximum
step both samples complete (offsets of -3.9 and -1.8 mV) at the same CPU time,
and 30 samples at ff and at fs run clean (sigma 5.28 and 4.72 mV).

Write-through without bitline pull-ups
--------------------------------------

The first ps_wdrv had only pull-downs. In a write, the accessed cell pulled
the undriven bitline down to about 0.8 V, so the amplifier inputs sat at a low
common mode, needed more than 1.4 ns to resolve, and write-through Q came out
wrong (unit deck of the column slice at tt, schematic). Each side now has a
pull-up of two 1.0/0.13 um PMOS in series (enable and data), on only while
WEN is high, which holds the high bitline at VDDP. Both sides are
still off while WEN is low.

Latch pair of the sense amplifier
---------------------------------

With the latch NMOS at 1.5/0.2 um the offset sigma was 7.7 mV at tt (offset
bench, schematic), above the plan's 4.5 mV. A 10 mV step in series with each
gate showed that 0.6 of the latch NMOS mismatch reaches the input. The latch
NMOS is now 3.0/0.4 um in two fingers and the latch PMOS 1.5/0.3 um, and the
offset sigma is 4.60 mV at tt over 30 samples (same bench).

Systematic offset of the first drawn slice
------------------------------------------

The first drawn column slice gave +6.25 mV of offset with no mismatch at tt
(offset bench on the extracted slice), against the +-1.5 mV of the own row
offset_nominal. The input pair was common-centroid, but the two sides of the
amplifier were not wired alike, and in a StrongARM unequal capacitance on the
drains or the inputs is an offset that every sample shares. Each crossing of
the two sides (the latch crossing, the crossing of the pair's drains and the
input tracks above the quad) now runs on two levels that swap at the centre
line, so both sides see the same neighbours; a VDD line screens the fire
line from the latch crossing and a VSS line screens the input tracks. The
swap leaves inp a little more capacitance on metal3; a 0.25 um stub of the
inn line below its gate contact makes up for it (without it the extracted
slice showed about -1.6 mV). The figures at every corner are in the results
table of the README.

A measure error voided a planted-fault run
------------------------------------------

The first run of the planted fault that keeps every wordline low ended with
an ngspice error in the macro bench's slope measure, which looks for the
wordline's rise; a run that ends in an error is no catch, so the fault
counted as missed although every read was wrong. The slope is now taken by
vector interpolation, and a wordline that never rises takes the last sample,
so the wrong bits are still printed (test macro-3.2 of the bench checks).

Operating point of the macro bench
----------------------------------

The macro bench had no stored words at the start. At tt 1.08 V its operating
point did not converge: Newton failed and gmin stepping did not end (an
op-only copy of the bench, schematic cells and extracted slice). With the 16
stored words of ps_array_preload.inc held by .ic it converged at once. With
the 0.32 um pass gate, the run at tt 1.2 V 85 C then ran past its 20 minutes
(signoff sim of the macro bench at tt), and a copy that stops after the
initial transient solution was still in gmin stepping after 5 minutes. A
shunt of 1 TOhm on every node, as in the sleep bench, with .option noopiter,
found that solution in 80 s; the shunt alone took 2 min 42 s, and .nodeset in
place of .ic converged but lost the stored words.

Write margin at sf
------------------

The own row write_margin (mean - 3 sigma of the bitline write margin over 30
mismatch samples, wordline 70 mV below vdd) read 13.4 mV at sf with the 0.20
um pass gate, against at least 50 mV (signoff sim of the wmargin bench, all
five corners, schematic). The strong pull-up (0.30 um, sized for the
write-trip current) wins against a weak pass gate at slow NMOS and fast PMOS.
A pass gate of 0.26 um gave 50.2 mV at sf, on the limit; 0.32 um gives
89.3 mV at sf, and the cell rows stay met: read SVNM 318.6 mV at fs (from
333.1 mV at 0.26 um) and write-trip current -11.5 uA at ss (same run,
30 samples a corner).

SAE to Q on the extracted slice
-------------------------------

With the drawn slice in the macro, SAE to Q read 0.859 ns at tt (signoff sim
of the macro bench at tt, extracted slice), against the 0.8 ns of the stretch
row sae_to_output; the schematic had read 0.769 ns. Waveforms of the read of
word 0 at 30 ns split it into 415 ps from SAE to the StrongARM output
crossing vdd/2, 290 ps through the buffers, the SR latch and the output
inverter of the slice, and 170 ps through the Q hold latch into 10 fF. The
slowest bit is the one whose Q falls: both the SR latch and the hold latch
raise their inner node through a series PMOS pair. Three attempts, each
timed by .meas on the saved waveforms of a copy of the macro bench at tt with
the extracted slice
(reads at 30, 40 and 50 ns, bits 0 and 15, crossings interpolated, so a
little above the bench's own figure):

1. SAE driver 4.0/2.0 um with 1.2 um NAND gates before it, Q hold latch input
   1.2/0.8 um and output 2.0/1.0 um: 0.805 ns. The driver alone gave
   0.823 ns and the hold latch alone 0.851 ns.
2. Attempt 1 with the slice's NOR pull-ups widened from 0.8 to 1.2 um,
   tried by editing the extracted netlist: 0.788 ns. Seventeen picoseconds
   did not pay for redrawing the slice, so it was not drawn.
3. SAE driver 6.0/3.0 um with 1.8 um NAND gates, Q hold latch input
   1.8/0.8 um and output 2.0/1.0 um: 0.767 ns. Kept; the bench's own figure
   is 0.759 ns at tt (signoff sim of the macro bench at all its corners),
   with read power 353.5 uW at tt against 333.8 uW before.

Planted precharge fault not caught
----------------------------------

The first circuit fault planted for function_typical fed the precharge gate
of ps_phase CLK where it needs CLK_N. The macro run at tt read every word
right (0 wrong bits; read power 418 uW against 354 uW, bitline slope
-13 mV/ns against -706 mV/ns at tt 1.08 V), so function_typical does not see
it. It stayed planted, as a listed miss, until the macro bench took the
bitline's fall where it moves. The own row bitline_fall (wordline 50 % to
the falling bitline at vdd/2, at most 0.3 ns at tt) now holds it: the
patched macro reads 0.691 ns against 0.192 ns clean (ngspice at tt on the
run deck of signoff sim of the macro bench, with the patched ps_phase
netlisted into it).

Sleep bench probes after extraction
-----------------------------------

The first sleep runs with the extracted slice gave no figures at any corner
(signoff sim of the sleep bench): the bench read the amplifier inputs as
xcore.xcol0.xsense.inp and .inn, the hierarchical names of the schematic, and
the Magic extraction is flat with nodes named xsense_inp and xsense_inn. The
bench and its known-answer test now use the extracted names, and the rerun met
every sleep row at all five corners.


Sleep bench runs after d_cosim
------------------------------

The sleep bench first kept its three runs (entry, wake-up, power-down
current) with ps_pmseq co-simulated in each. The second run stopped with
"This VVP simulation has already run and can not be reused" (signoff sim of
the sleep bench at tt, extracted slice): Icarus runs once in an ngspice
process, so a `reset` between transients loses the sequencer. The bench is
now one transient in the order a product sees: reset asleep from the
collapsed state, settled with the clock stopped, twenty clock periods for
the power-down current, the wake-up read, a second read and the entry.

d_cosim outputs before the first event
--------------------------------------

In a small plain-ngspice deck of d_cosim around an inverter written for the
purpose (no block of the macro in it), the outputs of d_cosim stayed at 0
until the first input event, and adc_bridge and d_cosim each delayed every
event by a default of 1 ns. A sequencer that reset puts asleep would then
hold the header closed on a collapsed VDDP for the start of each run. The
wrapper hands CLAMP and HDR_OFF over inverted, and kit inverters in
transistors turn them back, so the outputs read asleep from time 0. Both
bridges and d_cosim take 1 ps delays, and the handover bridge 60 ps edges.

Sleep checks between sparse samples
-----------------------------------

The single sleep run takes steps of up to 2 ns, so that its 1 us of settling
costs little. Its known-answer test then passed a wrong wake-up word: the
read window was 0.4 ns wide and held no sample. The read windows are now
2.4 ns wide, and the comparison of the routed ps_pmseq with its logic
interpolates each node at the check time. The same test found that a `let`
named like a node (clamp_routed) hides that node's vector in ngspice.

Header flop of ps_pmseq without a set
-------------------------------------

The first ps_pmseq cleared its header flop on a release and had no set, so a
power-up reset with PD high and no clock fall left HDR_OFF unknown (252
unknown samples in the reset test of seq_sim). Yosys builds a flop with both
an asynchronous set and clear from several flops and a mux, which can
glitch, so the header flop is now the kit's set-reset flop, placed by name
under synthesis; the reset test reads 0 unknown outputs with the clock
running and stopped.

Model block runs under a slow wordline
--------------------------------------

With the planted slow wordline driver, the model bench (signoff sim at tt on
a patched copy; schematic blocks with the extracted slice) stopped in its
bitline-capacitance run (ngspice: non-increasing PWL time points), because
the current ramp of that run lasts as long as the wordline's turn-on, 1.19
ns, and the deck held it only to 2 ns. The hold now follows the ramp. The
model's slope then read 0. It was taken after the read's loop, which ends
when the wordline is off, and only for the first read; with the slow driver
the wordline went off after SAE had already counted that read. It is now
taken at the second crossing.
With the fault the model follows the column (t_half 0.438 ns against 0.445
ns), as it should, and the macro's bitline_fall row catches the fault.

Bitcell n-well across a 2.4 um column
-------------------------------------

The plan put the bitcell's ties in strap rows across the array, which needs
the n-well to run down each column. In a cell 2.4 um wide, a well holding
both pull-ups, with its enclosure of their diffusion and its space to the
N+ of the pull-downs and pass gates on both sides (NWell rules in section
5.1 of "SG13G2 Open Source Layout Rules"), does not fit. The well now runs
along the rows, in bands that two mirrored rows share, and the ties sit in
a tie column 0.95 um wide at each end of every row. The widest N+ distance
to a substrate tie is then 19.61 um in the array (limit 20 um of LU.b,
`make kitrules`), and the array is 40.30 by 41.50 um, of which the cells
take 38.40 by 41.12 um. The design review records the change.

Stored words of the extracted array
-----------------------------------

Magic's extraction of the drawn array is flat, so the storage node of cell
r, c is xcR_C_q, not xcR_C.q as in the schematic array. With the old names,
the .ic lines of ps_array_preload.inc and the probes of the sleep bench's
retention check named no node of the extracted array. `netlist/ps_array.tcl`
now types the extracted names, the tile benches use xcell_q and xcell_qb,
and the retention check reads the extracted nodes (the sleep measure's tests
were updated to match). The array's own bench reads words 0 and 15 through
columns 0 and 15 from the stored words and checks the read cells by these
names, so a wrong name stops its run.

The README's first command without the drawn blocks
---------------------------------------------------

On a fresh clone, `make` stopped with "SIGNOFF ERROR: schematic of
ps_colslice: there is no file build/lvs/ps_colslice.spice", because the
default target built the netlists and not the drawn slice that the macro's
configuration reads. `make` now builds the netlists, the drawn blocks, the
flow and the co-simulation before the macro run. `tools/buildcheck.tcl`, run
by CI before the tests, asks make which files the first command and `make
test` would consider, and fails if a file that a configuration names is not
among them.

The stock flow under make -j
----------------------------

`make -j4 netlists layout flow cosim` on a fresh clone stopped in the flow
with "No rule to make target ... 2_1_floorplan.sdc": the jobserver of the
project's make reached the stock flow's own make, whose steps then ran side
by side and out of order. `flow/run.tcl` now clears MAKEFLAGS, MFLAGS and
MAKELEVEL before it starts the flow, and the same command on a fresh copy
built the routed netlist (35 s).

Tier-3 bitline fall with the drawn array
----------------------------------------

With the extracted array in the macro, column 15 (tier 3) read its bitline
fall to vdd/2 in 0.344 ns at tt, against 0.3 ns for bitline_fall; column 0
read 0.218 ns (macro at tt, `signoff sim signoff/periphsense.toml macro
--corner tt`, extracted array and slice). The drawn bitline carries 9.3 fF of
wiring instead of the typed 5.12 fF, the run to tier 3 was typed at 16.41 fF,
and the slopes of the two columns put about 30 fF on column 0's bitline, of
which some 19 fF are the slice's own (the amplifier input through its
isolation, the precharge and write-driver drains). The attempts below are
ngspice runs of a copy of the macro run's deck at tt with the loads or
device widths edited, on the same extracted array and slice.

1. The passing lines spread over the 9.6 um of a slice at the widest pitch
   each tier leaves, from a Magic extraction of 20.6 um of 0.2 um Metal5
   lines over the Metal4 sheet with their neighbours: 3.24 fF a tier at a
   1.6 um pitch over tier 0, 2.89 fF at 2.4 um over tier 1, 2.71 fF at 4.8
   um over tier 2; tier 3's run falls from 16.41 to 11.28 fF. Column 15:
   0.305 ns.
2. As 1, with the wordline driver's pull-up at 3.0 um instead of 2.0 um:
   0.294 ns.
3. As 1, with the pull-up at 4.0 um and the pull-down at 1.5 um: 0.291 ns,
   and 0.288 ns with the row NAND3's pull-downs at 1.35 um as well. The
   same deck at tt and 85 C (the row read_access_hot) did not finish in 30
   minutes with the pull-up in two fingers of 2.0 um, nor with 3.5 um in two
   fingers, while 3.0 um in two fingers and 4.0 um in four fingers of 1.0 um
   each finished in about 9 minutes. With four fingers and the pull-down
   kept at 1.0 um, column 15 reads 0.289 ns at tt.

The third in four fingers is kept, without the NAND3 change (3 ps for three
more wide devices in every row). The wordline rises in about 0.1 ns; the
rest of the fall is the cell current into the bitline's capacitance, so a
stronger driver gains little more. The whole run's figure is in the
README. A pass gate of 0.40 um would give 0.275
ns (0.263 ns with the 3.0 um pull-up), but the drawn cell has no room for it
at a 2.4 um pitch (the pass-gate strip would meet the pull-down's gate), and
every cell row would have to be proved again; the margin of bitline_fall is
3 % until then.

SAE to Q with the typed wiring
------------------------------

The stretch row sae_to_output (at most 0.8 ns at tt) read 0.759 ns in the
whole run before the array was drawn, and 0.875 ns once ps_core typed its
wiring and the macro simulated the extracted array (macro at tt); the whole
run of this revision reads 0.883 ns. A stretch row
gates nothing, so `signoff` prints the miss as a note; signoff/pending
lists it under a key of the project's own. Runs of a copy of the macro
run's deck at tt:

- With the typed SA_Q wiring taken out (diagnostic only): 0.813 ns, so the
  SA_Q lines cost about 62 ps and something else about 54 ps.
- With the SAE driver of ps_phase at 9.0 / 4.5 um instead of 6.0 / 3.0 um
  (attempt 1): 0.865 ns.
- With the Q hold latch's output stage at 3.0 / 1.5 um instead of 2.0 / 1.0
  um (attempt 2): 0.883 ns, slower, because its larger gates load the
  latch node.
- With the hold latches beside their slices in four tiers, which the plan
  for the Q hold row allows, so that SA_Q is 5 um long and the Q lines
  carry the run to the pins (attempt 3): 0.841 ns.

None meets 0.8 ns, and none is kept: the slice's output buffer (1.2 / 0.6
um in the drawn slice) drives SA_Q, and the drawn Q hold row decides where
the latches sit. The row stays in signoff/pending with 0.883 ns, and the
best attempt's 0.841 ns, until the Q hold row is drawn.

Macro operating point at ss with the extracted array
----------------------------------------------------

The first whole run with the drawn array failed: the macro bench at ss 1.08
V 0 C did not finish in its 20 minutes (`make test` on a clean clone, 38 min
2 s in all). Its log showed that the operating point alone had taken 13
minutes in gmin stepping, which the bench enters at once (noopiter) with a 1
TOhm shunt on every node. Runs of that corner's deck with the transient cut
to 0.5 ns found the operating point by source stepping instead (gminsteps=0)
in 28 to 128 s at every corner of the macro's rows, while the deck as it
was still ran in gmin stepping. The bench now steps the sources; the next
whole run passed, with each macro run at 7.2 to 8.0 min (14.8 min at ff
1.08 V).

Rule failures of the drawn periphery
------------------------------------

The first cuts of the row decoder, the control block, the header block and
the hold row failed the kit's DRC deck in ways that recurred (``signoff run``
on each block's configuration):

.. list-table::
   :header-rows: 1

   * - block
     - rule
     - cause
     - fix
   * - ps_rowdec
     - pSD.i, 96 places
     - the well tie sat 0.27 um above the pull-up, inside the 0.30 um of pSD
       that the kit grows around a PMOS gate
     - tie moved to 0.40 um, pull-up lowered
   * - ps_rowdec
     - M1.c1, Cnt.b
     - NMOS end contacts had no Metal1 overhang on two sides; tie cuts of
       mirrored rows were 0.14 um apart
     - Metal1 0.05 um past the cuts; cuts 0.09 um from the cell edge
   * - ps_rowdec
     - M1.b, M2.b, M3.d
     - a via pad 5 nm wider than the VDDP strap; predecoder output stacks of
       mirrored rows 0.10 um apart; a short Metal3 wordline stub
     - strap 0.24 um wide; stacks raised; stub lengthened
   * - ps_ctrl
     - M1.d, Cnt.e, pSD.j in the latch
     - poly contacts, Metal1 pads and the NMOS too close
     - NMOS edge moved up to 0.50 um, larger via pads
   * - ps_ctrl
     - NW.a, NW.b, NW.c, NW.e
     - the well reached only 0.20 um past the PMOS at row ends, and gate
       wells touched at corners
     - the well runs 0.15 um past each cell edge, and one well covers the
       gate column
   * - ps_ctrl
     - M2.b, M3.b, V1.b, M3.d
     - supply straps 0.15 um apart, two VDD vias at one shared edge, short
       strap ends and pins
     - strap pitch 0.50 um, one via an edge, longer straps and 0.5 um pins
   * - ps_vddp
     - M1.b, TV1.d
     - the HDR_OFF via pad 0.14 um from the first source finger; the TopVia1
       strip 0.3 um from the spine's ends
     - via moved below the fingers; strip shortened
   * - ps_qholdrow
     - NW.e, M1.d, Cnt.g1
     - well ties 0.1 to 0.2 um from the well ends; six small isolated pads
       a latch; tie contacts 0.07 um from the input PMOS's pSD
     - ties pulled in to 0.3 um; pads enlarged; the upper half moved up
       0.1 um (height 13.0 um)

Wordline crossing the clamp rail in the row decoder
---------------------------------------------------

The first LVS of ps_rowdec shorted every wordline to CLAMP: the Metal1 to
Metal3 step of the wordline was placed over the CLAMP rail by a wrong
offset. The step now sits 0.8 um to the right of the rail.

ACCESS taken from the wrong side of the PD latch
------------------------------------------------

The first LVS of ps_ctrl did not match, because the ACCESS trunk tapped the
PD latch's Q strap. ACCESS is the latch's QB, as in ps_core before the
block was drawn; the trunk now taps the QB strap.

Wordline-rise figure blind to a weak driver
-------------------------------------------

The row decoder's first row took the wordline at 50 % from WLEN at 50 %.
With the driver's pull-up cut to one finger of four (the planted slip), it
moved only from 0.184 to 0.249 ns at ss 1.08 V 0 C (``signoff run`` of
ps_rowdec on a patched copy), because a smaller pull-up also unloads the
NAND3. The figure now ends at 90 % of vdd: 0.244 ns, and 0.423 ns with the
slip, against a limit of 0.32 ns.

Stale netlists and layouts in block runs
----------------------------------------

Twice a block run judged an old file. The LVS source of ps_vddp was not
rebuilt after the decap became six plates, and LVS passed against the
single 45 um plate, because it compares the MIM's area only. The control
block's latch and phase drawings were first split into files of their own
that the GDS rule did not list, so an edit left a stale GDS. The LVS source
is rebuilt by make from its netlist, and the control block is one script.

Control testbench past its time in a fault run
----------------------------------------------

The control block's testbench took 43 s alone and passed its 2 minutes
with nine simulations running side by side. Its largest step is now 50 ps
(19 s, the same figure within 0.01 ps) and its limit 5 minutes.

Latch enables and SAE pulse of the drawn control block
------------------------------------------------------

The first macro run at tt with every block extracted (``signoff sim
signoff/periphsense.toml macro --corner tt``) read 68 wrong bits, although
the control block had passed its own row. The latches did not close before
the inputs changed at CLK rise + 0.3 ns: LE_N rose 0.67 ns after CLK at tt
(1.03 ns at ss 1.08 V 0 C) against 0.19 ns on the schematic with 20 fF
typed, so A0_Q followed the next address. LE and LE_N ran side by side on
the latches' Metal3 straps and as neighbouring Metal4 trunks, with 65.4 fF
between them of 105.8 and 135.6 fF in all, and complementary lines see such
coupling twice. The extracted wiring on the delay chain (1 to 4 fF on
nodes driven by 0.15 um devices up to 1.4 um long, about 120 ps a
femtofarad) also stretched the SAE pulse from 1.86 to 2.38 ns at tt.

Each latch now has one LE and one LE_N strap 2.7 um apart and each signal
one trunk (coupling 6.3 fF, LE 38 fF and LE_N 51 fF in all); the LE
pull-down of ps_phase is 2.0 um (was 1.5) and the LE_N pull-up 4.0 um in
two fingers (was 2.0), and the last stage of the delay chain is 0.6 um long
(was 1.4). On the extraction LE_N now rises 0.21 ns after CLK at tt and
0.31 ns at ss, and the pulse is 1.82 ns at tt (0.98 to 1.04 times the
first schematic's over the three corners). The block's row, ctrl_timing,
now changes the inputs after each rise and fails on a hold failure or a
pulse outside 1220 to 2970 ps; on the first extraction it failed at every
corner.

Wake-up read at ss with the drawn hold row
------------------------------------------

The first whole run with every block extracted missed wake_read at ss alone
(4 wrong Q bits). The word read was right, but late: a rerun of that run's
sleep deck at ss showed Q settling 7.51 ns after R', where the testbench
looks for it from 7.5 ns. The held word is let go only when HOLD falls
after the wake-up read's SAE, and HOLD, driven by the NAND2 of the hold
latch through the sixteen hold latches and their extracted line, took
1.5 ns to fall at ss. HOLD now has a ps_wldrv of its own (its 1.0 um
pull-down) fed from the latch's other node, so the latch node carries one
gate and the line is driven hard; the logic is unchanged, because set and
reset of that latch are never low together.

Wake-up read after a late power-down release
--------------------------------------------

With PD released 1.0 ns before the rise R' at ss 1.08 V 0 C, the read at R'
returned a wrong word (9 wrong bits in a run of the t_wake testbench on
revision 7ce850c, from the collapsed state, with every block extracted).
VDDP was back at 1043 mV at R', but the bitlines had reached only 164 mV,
because the precharge gate waits on the delay chain, which had not settled
after the ramp, and LE was at 0.6 V, because it came from VDDP. The input
latches and the PD latch sit on VDDP, so they closed at R' before they had
resolved, and the wordline then rose late onto bitlines that had never been
precharged. The access at R' depended on VDDP and the periphery recovering
within the low phase, and the datasheet's t_wake of 3.0 ns only hid it.

The latches and their enable now sit on VDD. LE is held high while HDR_OFF
is high, so the latches stay open through power-down and a running clock
moves no charge, and they close at R' however far VDDP has come back. In
ps_phase a detector on VDD (WAIT, then RDY) holds the clock of the phase
generator in the low phase and d4 and d6 high until VDDP passes about half
of VDD, so precharge runs, SAE stays low and the amplifier inputs follow the
bitlines; the wordline then rises late in the high phase of R' and the read
is right. On the extraction at ss the read at R' is right with the release
0.3 ns before R', when VDDP is at 87 mV at R'. A first cut without the d6
hold also read right, but the SAE that the ramp made closed the isolation,
and the amplifier inputs started the read from 0.4 V, 0.2 V apart
(schematic ps_ctrl, ss).

The first cut gated CLK with RDY in an AND gate ahead of the old clock
inverter, which put two more stages before SAE. The read access at ss
rose from 7.33 to 7.54 ns (macro at ss, extracted), past the 7.5 ns at which
the sleep and wake testbenches look for the word, and the wake testbench
read 2 and 4 wrong bits at ss in the reads that follow the wake-up. The
gate is now a NAND that gives CLK_N itself, in place of the clock inverter,
and the old inverter turns CLK_N into the wordline gate's clock, so SAE is
where it was and only the wordline path has one more stage; WLEN fall to SAE
rise in ctrl_timing fell from 255 to 178 ps at ff_hot (at least 150).
