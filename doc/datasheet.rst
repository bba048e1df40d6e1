periphsense datasheet
=====================

periphsense is a 16-word by 16-bit 6T SRAM macro on IHP SG13G2, built from
1.2 V sg13_lv MOS only, for the sample buffer of a duty-cycled wearable
biosignal hub. Each column is read by a StrongARM latch sense amplifier
whose untrimmed input-referred offset has a sigma of 5.0 mV at tt and 5.8 mV
at ff, the worst corner (30 fixed-seed samples of the extracted slice in the
whole run). In
power-down a PMOS header cuts the periphery rail VDDP while always-on NMOS
wordline clamps on VDD keep the array's data, and the first read after
wake-up returns the stored word with no dummy cycle. A power-mode sequencer
in standard cells (ps_pmseq) orders the clamps and the header from a single
power-down request.

Every figure below names the run that made it and its view. Every block of
ps_core is drawn (column slice, bit tile, array, row decoder, control block,
header with its decap, Q hold row); a run simulates each drawn block in it
as its Magic extraction (wiring capacitance, no wiring resistance), and
ps_core types only the wiring between blocks. "Extracted" means, in the
macro, decode and sleep benches, ps_core with every block extracted, and
in the offset, model and slice benches the extracted slice; "tile" means
the extracted bit tile; "schematic" means a run with no drawn block in it;
"model" means the real-number SystemVerilog model. "Whole run" is `make
test` (the sign-off run of CI) of revision 17cbd74, unless a figure says
otherwise. Figures from an earlier
revision say so: "the previous revision" is the one with the array and
slice drawn and the row decoder, control block, header and hold row still
schematic.

Block diagram
-------------

::

   PD  RST_N  CLK  A[3:0]  WE  D[15:0]                              Q[15:0]
    |    |     |     |      |    |                                    ^
   +v----v-----v-+  +v------v----v------------------------------------+---+
   | ps_pmseq    |  | ps_core                                            |
   | kit cells   |  |  ps_inlatch x21, PD latch -> ACCESS   ps_qhold x16 |
   | on VDD      |  |  ps_phase: WLEN, PRE_N, SAE, LE       (VDD)        |
   |  CLAMP -----+->|  ps_rowdec, ps_wlclamp x16 (VDD)                   |
   |  HDR_OFF ---+->|  ps_header VDD -> VDDP, 3 pF MIM on VDDP           |
   +-------------+  |  ps_array 16 x 16 ps_bitcell (VDD)                 |
                    |  ps_colslice x16: precharge, write driver,         |
                    |  isolation + StrongARM + SR latch                  |
                    +----------------------------------------------------+

The phases, decoders and column slices are on VDDP. The array, the input
latches with their enable, the wake-up gating, the wordline clamps, the Q
hold latches and ps_pmseq are on VDD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, always on; 0 to 85 C
   * - CLK
     - in
     - clock, 100 MHz at most, 50 % duty; an access starts at the rising edge
   * - A[3:0]
     - in
     - word address; its setup and hold are not characterised on this
       revision (see the note on A, WE and D under
       Timing)
   * - WE
     - in
     - 1 writes D to the addressed word; its setup and hold are not
       characterised on this revision (see the note on A, WE and D under
       Timing)
   * - D[15:0]
     - in
     - write data; its setup and hold are not characterised on this
       revision (see the note on A, WE and D under
       Timing)
   * - Q[15:0]
     - out
     - the word read, or the word written (write-through); valid after the
       CLK fall, held to the next one and through power-down
   * - PD
     - in
     - power-down request, changed only while CLK is low
   * - RST_N
     - in
     - asynchronous reset of ps_pmseq, active low; puts the macro asleep

Inputs are expected through 1 kOhm with 100 ps edges and Q drives 10 fF in
every testbench.

Operation
---------

An access takes one clock period. At the CLK rise the input latches close,
precharge stops and the addressed wordline rises. In a read, the cell
discharges BL or BLB close to full swing while CLK is high. In a write, the
write driver pulls one bitline to VSS. At the CLK fall the wordline falls
and SAE rises as a pulse of about 1.5 ns: the PMOS isolation cuts the
amplifier inputs from the bitlines, the StrongARM resolves into its SR
latch, and Q follows through the hold latch. Precharge runs while CLK is
low, and the isolation reopens when SAE falls, so the amplifier inputs
precharge with the bitlines. SAE fires in writes too, so Q shows the word
written.

::

   CLK    ____/''''''''''''''''''''\______________________/''''''
   A,WE,D XXX| valid |XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX| valid
   WL     _____/''''''''''''''''''''\_______________________/''''
   BL/BLB '''''\____________________/'''''''''''''''''''''''''\__
   SAE    ____________________________/''''''''\_________________
   Q      ==== previous word ============X== new word ===========
              R                    R+5 ns                R+10 ns

The amplifier inputs lose their common mode while the StrongARM resolves,
because the floating gates of the 5 um by 0.5 um input pair follow the
tail. The read below (extracted, `make plots`, run `signoff sim waveform
--corner tt`, one column with its bitline load) shows them falling from
1.2 V and 0.47 V to 0.46 V and 0.13 V during the decision and overshooting
to 1.38 V when the isolation reopens. The sense amplifier's figures in the
model are taken from runs of the slice, not from an ideal comparator.

.. image:: read_waveform.png

Power modes
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - event
     - when
     - what happens
   * - PD rises
     - while CLK is low, before the rise R
     - ps_core's PD latch stops the access at R; the access before R
       completes and stays on Q
   * - CLAMP rises
     - from R (ps_pmseq takes PD at R)
     - the Q hold latches close, every wordline is clamped to VSS, the write
       drivers are blocked
   * - HDR_OFF rises
     - at the CLK fall after R
     - VDDP collapses; ps_pmseq stops its own clock
   * - PD falls
     - while CLK is low, at least t_wake before the rise R'
     - HDR_OFF falls at once; VDDP, the bitlines and the amplifier inputs
       recover; the input latches, open through power-down, close at R'
   * - CLAMP falls
     - at R' (clock to output of ps_pmseq)
     - the access at R' is the wake-up read; it waits in precharge until
       VDDP is back; Q keeps the held word until its CLK fall
   * - RST_N low
     - at any time
     - CLAMP and HDR_OFF rise at once (asleep); RST_N is released while CLK
       is low, and a release with PD low acts as a PD release, with the same
       t_wake

::

   CLK     _/''\__/''\__/''\__/''\____ stopped ____/''\__/''\__
   PD      ____/''''''''''''''''''''''''''''''''\_______________
   CLAMP   ________/'''''''''''''''''''''''''''''''''''\________
   HDR_OFF ___________/'''''''''''''''''''''''''''\____________
   VDDP    '''''''''''''\____ collapsed ________/''''''''''''''
                   R                             |<t_wake>| R'

The input latches, the PD latch and their enable LE are on VDD. LE is held
high while HDR_OFF is high, so the latches are open through power-down, a
running clock moves no charge from VDD, and they close at R' however far
VDDP has come back. A detector on VDD in ps_phase (WAIT) watches VDDP once
the header has closed. Until VDDP passes about half of VDD, RDY holds the
phase generator's clock in the low phase and its delay chain in the state of
the low phase, so precharge runs, SAE stays low and no wordline rises while
the bitlines and the amplifier inputs come up with VDDP. When RDY rises, in the
low phase or in the high phase of R', the access at R' starts as after a
normal rising edge.

ps_pmseq drives CLAMP and HDR_OFF each from one flop. CLK reaches one plain
AND gate of the kit and nothing else, and that gate's enable changes only
while CLK is low, so while asleep no flop or clock buffer switches on the
raw clock. The header flop is the kit's set-reset flop: reset sets it, and a
legal release (PD low with RST_N high) clears it at once, so HDR_OFF cannot
pulse when PD rises again just after R'. The sequencer is taken through the
kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5 %
derate, with 0.35 pF on HDR_OFF (the header's 150 um by 0.15 um gate) and
0.05 pF on CLAMP.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - parameter
     - value
     - corner
     - run and view
   * - read access, CLK rise to Q valid
     - 7.35 at 0 C, 7.36 at 85 C ns (limit 8 ns)
     - ss 1.08 V, 0 C and 85 C
     - whole run, macro bench, extracted
   * - SAE to Q valid
     - 0.869 ns (stretch limit 0.8 ns, not met)
     - tt
     - whole run, macro bench, extracted
   * - wordline 50 % to bitline at vdd/2 (t_half)
     - 0.289 ns on column 15 (tier 3), 0.203 ns on column 0
     - tt
     - whole run, macro bench, extracted
   * - setup of A, WE, D to the CLK rise
     - not characterised on this revision; the earlier figures fail on it
     - \-
     - see the note on A, WE and D below
   * - hold of A, WE, D after the CLK rise
     - not characterised on this revision; the earlier figures fail on it
     - \-
     - see the note on A, WE and D below
   * - PD window
     - from 0.5 ns after the CLK fall to t_wake before the rise
     - all
     - the sequencer's constraints, met in the flow (setup slack
       0.473 ns, hold slack 0.160 ns at the slow and fast
       corners with 5 % derate)
   * - t_wake, PD (or RST_N) release to the CLK rise R'
     - 1.0 ns
     - all
     - wake_read, wake_late_reset and wake_late_sleep at every corner
       with the release at t_wake, whole run, extracted, with ps_pmseq
       co-simulated; the routed ps_pmseq's release delay; `make twake`

The setup and hold sweep (`make timing`, run at ss and ff on an earlier
revision, before the array was drawn, and not rerun since) searches each pin
class by bisection in eight steps of 3.9 ps, with both data edges, over the
real latch, phase, decoder and write-enable path. A setup passes when the
latch settles to the new value and the addressed wordline (or WEN) is up at
the CLK fall with no other wordline above vdd/2; a hold passes when the old
value stays. Its figures for ps_core's own PD latch, which was on VDDP on
that revision and is on VDD now, are below; the PD window above is wider
because ps_pmseq takes PD at the same rise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - corner
     - PD setup / hold (ps), `make timing`, earlier revision, schematic
   * - ss
     - 175.8 / -70.3
   * - ff
     - 78.1 / -23.4

A, WE and D: every macro testbench changes A, WE and D 0.35 ns after the
CLK rise. On this revision an address change 155 ps before the rise at ss
writes the old word instead of the new one, an address change 0.7 ns before
the rise from word 0 to word 15 writes other words, and a change of A, WE
and D 16 ps after the rise at ff loses the write. These cases were run
outside the project's testbenches, at ss 1.08 V 0 C and ff 1.32 V 85 C,
with every block of ps_core extracted, the inputs through 1 kOhm with
100 ps edges and 10 fF on each Q; no testbench of this revision repeats
them.

t_wake is set by ps_pmseq. From the PD release to the fall of HDR_OFF into
the header gate, its routed netlist in kit transistors takes 768 ps at ss
(hdr_release_ps of the sleep testbench, whole run; 359 to 768 ps over the
five corners). With t_wake at 1.0 ns the header has closed before R' at
every corner, so the input latches close at R' as in any cycle. ps_core
itself reads right after later releases. `make twake` sweeps the release
time by bisection over runs of the t_wake testbench at ss and sf from the
collapsed state, with ps_pmseq's logic in Icarus through d_cosim (no cell
delays) and its output stages in kit transistors, and every block extracted.
A negative time is a release after R', which leaves CLAMP high at R' and the
read there undone. Every run is listed, failures too:

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - corner
     - right (release before R')
     - wrong
   * - ss
     - 1.1, 0.3, 0.2 ns
     - -0.5, -0.1, 0.1 ns
   * - sf
     - 1.1, 0.3, 0.1 ns
     - -0.5, -0.1, 0.0 ns

The read is right for a release 0.2 ns before R' at ss and 0.1 ns at sf,
with VDDP still below 0.12 V at R' (`make twake`, run on the circuit of
revision 17cbd74). A release at R' itself or after it is wrong because
ps_pmseq takes PD at R'. The sleep testbench releases PD at t_wake from the
collapsed state at every corner, and the wake testbench releases RST_N and
then PD 1.0 ns before the rise, once from the collapsed state and once after
300 ns asleep; every read is right at every corner in the whole run. At R'
after the release at t_wake (sleep testbench, whole run, extracted):

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 26 22

   * - corner
     - VDDP at R' (mV)
     - BL0 at R' (mV)
     - amplifier inputs at R' (mV)
     - PD to HDR_OFF, routed ps_pmseq (ps)
   * - tt
     - 1171
     - 1051
     - 910, 876
     - 490
   * - ss
     - 1029
     - 173
     - 321, 243
     - 768
   * - ff
     - 1316
     - 1313
     - 1314, 1313
     - 359
   * - sf
     - 1044
     - 848
     - 511, 455
     - 629
   * - fs
     - 1034
     - 719
     - 476, 410
     - 609

At ss, HDR_OFF falls 768 ps after the release, 232 ps before R'. By R'
VDDP is at 1029 mV but BL0 only at 173 mV and the amplifier inputs near
0.3 V, so the read at R' starts from bitlines that are still charging; the
word read is right and no cell changes at every corner (wake_read,
wake_late_reset and wake_late_sleep). Why the bitlines lag VDDP this far
was not examined on a waveform.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run and view
   * - active power, tt, 100 MHz, reads alternating a checkerboard word and its inverse
     - 448.7 uW (limit 600 uW)
     - whole run, macro bench, extracted
   * - the same, 100 / 50 / 25 / 10 MHz
     - 335.7 / 167.9 / 83.9 / 33.6 uW
     - model, `make model-records` on an earlier revision, before the
       array was drawn (energy a read from the model's block runs at tt;
       leakage left out)

Active power by block
~~~~~~~~~~~~~~~~~~~~~

`make power` runs the macro bench's sequence at tt with a current probe on
every supply pin of ps_core's blocks (tools/power.tcl, signoff sim of the
power bench). The table is from the previous revision (extracted array and
slice, every other block schematic, 399.8 uW in all) and was not rerun with
the drawn control block and row decoder; active power is 448.7 uW in the
whole run. The power script now groups the control block's extraction as
one block. Each
block's current is averaged over the read window of active_power (four
reads, 30 to 70 ns), and its energy is taken over one read and over the
write cycle (80 to 90 ns). The blocks add up to the supply current to within
0.0001 %. The sixteen slices are one flat extraction, so a second run puts
the slice's schematic hierarchy in its place (power_split) and the slice's
current is shared out in that run's proportions; those three rows are
marked "scaled". Energy is from the supply at vdd; the header's own loss
(8.39 uW) falls into the blocks on VDDP.

.. list-table:: Active power by block, tt 1.2 V 27 C, 100 MHz (make power on the previous revision)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - block
     - power uW
     - share
     - energy a read fJ
     - energy a write fJ
   * - array, 16 x 16 cells (VDD)
     - 0.04
     - 0.0 %
     - 0.4
     - 128.1
   * - input latches (21) and PD latch
     - 6.42
     - 1.6 %
     - 64.2
     - 8.3
   * - clock inverter and ps_phase
     - 68.90
     - 17.2 %
     - 689.0
     - 692.3
   * - predecoders, row drivers and clamps
     - 17.82
     - 4.5 %
     - 178.2
     - 64.1
   * - write-enable gate
     - 0.00
     - 0.0 %
     - 0.0
     - 214.9
   * - column slices (16), of which:
     - 273.47
     - 68.4 %
     - 2734.7
     - 3396.4
   * - \- precharge, scaled
     - 75.47
     - 18.9 %
     - 754.7
     - 721.5
   * - \- write drivers, scaled
     - 0.00
     - 0.0 %
     - 0.0
     - 671.0
   * - \- sense amplifiers and SR latches, scaled
     - 198.00
     - 49.5 %
     - 1980.1
     - 2003.9
   * - Q hold row and hold control (VDD)
     - 33.19
     - 8.3 %
     - 331.9
     - 331.7
   * - header and VDDP decap
     - -0.01
     - 0.0 %
     - -0.1
     - -2.6
   * - total
     - 399.84
     - 100 %
     - 3998.4
     - 4833.1

The array draws almost nothing from VDD: a read's bitline charge comes back
through the precharge on VDDP, so it is counted there. Write energy
includes the write driver's and the write-enable gate's share of the write
cycle.

Why active power rose. The same power bench, run on the revision with every
block schematic (320e4e5) and on the revision with the extracted slice
(2f94d37), reads 271.31 and 353.54 uW, the active_power of those revisions
to the digit. From 271.3 to 353.5 uW (+82.2 uW): the sense amplifiers and SR
latches +43.5 uW (150.0 to 193.5 uW: the drawn slice's wiring and junctions
on their internal nodes, the larger hold latch's input), ps_phase and the
clock inverter +17.2 uW (39.7 to 56.9 uW: the faster SAE driver and the
extracted slices' SAE, PRE_N and WEN loads), precharge +10.7 uW (42.7 to
53.4 uW: the extracted bitline and amplifier-input wiring), the Q hold row
+10.4 uW (22.7 to 33.1 uW: the larger hold latch) and the row path +1.0 uW
(the wider pass gate on each wordline). From 353.5 to 399.8 uW (+46.3 uW)
with the drawn array and the typed wiring between blocks: precharge +22.1
uW (the array's 9.3 fF bitlines and the runs to the tiers), ps_phase +12.0
uW (SAE, PRE_N, WEN, LE and LE_N wiring), the row path +5.7 uW (the drawn
wordlines, the predecode wiring and the stronger wordline driver), the
sense amplifiers +4.5 uW and the input latches +1.7 uW. The change of each
block is measured; its cause is read from what changed between the
revisions, not run one change at a time.

Which block to cut first. The sense amplifiers with their SR latches and
output buffers take half of every read (1980 fJ, 124 fJ a column). Their
input pair is sized by the offset rows, so the cut goes to the charge that
each cycle puts back on their internal nodes and on the SR latch and its
output buffer; this run does not split the amplifier's share further.
ps_phase (17 %, mostly the SAE and PRE_N lines across sixteen slices) is
next, then the precharge (19 %), which the bitline capacitance sets.

Power-down current, PD high and the sequencer asleep, averaged over twenty
clock periods at 100 MHz after settling with the clock stopped, with the
routed ps_pmseq in kit standard-cell transistors on VDD (whole run, sleep
bench, extracted; the limit is 2 uA at ff 1.32 V 85 C):

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - corner
     - supply current
     - of which ps_pmseq
   * - tt 1.2 V 27 C
     - 0.0409 uA
     - 2.8 nA
   * - ss 1.08 V 0 C
     - 0.0027 uA
     - under 1 nA
   * - ff 1.32 V 85 C
     - 1.610 uA
     - 149 nA
   * - sf 1.08 V 0 C
     - 0.0108 uA
     - under 1 nA
   * - fs 1.08 V 85 C
     - 0.272 uA
     - 19 nA

At ss the current is more than five hundred times below the limit and at sf
more than a hundred times; the sequencer's share there is a few nA or
less. Every cell kept its word at every corner (powerdown_retention at ff
and the sleep bench's retention check at all five).

Cell margins
------------

Read and write N-curves of the bitcell (tile, 30 fixed-seed mismatch
samples at each corner, from the whole run of revision 3c32d83; the tile and
its benches have not changed since, and the whole run of 17cbd74 reads the
same worst figures, 319.5 mV, -12.3 uA and 88.1 mV; the write curves take the wordline 80 mV
below vdd, below the lowest VDDP of the macro). SVNM and SINM are the read
voltage and current margins, WTV and WTI the write-trip voltage and current.
The write margin is the BL voltage at which the cell flips with BL ramped
down and the wordline 80 mV below vdd.

.. list-table::
   :header-rows: 1
   :widths: 10 20 14 14 20 22

   * - corner
     - SVNM mean / mean - 3 sigma (mV)
     - SINM mean (uA)
     - WTV mean (mV)
     - WTI mean / mean + 3 sigma (uA)
     - write margin mean / mean - 3 sigma (mV)
   * - tt
     - 464.2 / 411.1
     - 191.3
     - 646.6
     - -28.9 / -24.3
     - 248.7 / 201.1
   * - ss
     - 441.3 / 396.2
     - 126.2
     - 572.8
     - -15.3 / -12.3
     - 167.6 / 119.2
   * - ff
     - 470.6 / 411.4
     - 211.4
     - 719.6
     - -48.2 / -41.3
     - 323.4 / 274.6
   * - sf
     - 457.8 / 421.4
     - 140.3
     - 546.3
     - -24.2 / -19.8
     - 136.8 / 88.1
   * - fs
     - 395.3 / 319.5
     - 132.3
     - 602.8
     - -17.6 / -14.5
     - 256.7 / 209.7

The limits are SVNM mean - 3 sigma at least 100 mV, WTI mean + 3 sigma at
most -5 uA, and the write margin's mean - 3 sigma at least 50 mV. The curves
below are one run at tt with no mismatch (`make plots`, run `signoff sim
ncurve --corner tt --samples 0`, on an earlier revision with the schematic
cell; not redrawn with the tile).

.. image:: ncurves.png

Sense amplifier offset
----------------------

The offset is untrimmed and input-referred, found by a nine-step search of
the split that flips the decision (offset bench, extracted, whole run, 30
fixed-seed samples at each corner, and one run with no mismatch):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - sigma, 30 samples (mV)
     - mean, 30 samples (mV)
     - no mismatch (mV)
   * - tt
     - 5.02
     - 0.06
     - -0.125
   * - ss
     - 4.59
     - -0.21
     - -0.625
   * - ff
     - 5.82
     - -0.29
     - 0.125
   * - sf
     - 4.64
     - -0.04
     - -0.375
   * - fs
     - 5.32
     - -0.16
     - -0.250

The limit is 10 mV sigma at every corner (6 mV as a stretch aim). A sigma
from 30 samples reads within roughly 0.74 to 1.26 of the true one; with 100
samples the bench reads 4.72 mV at tt and 5.66 mV at ff (signoff sim of the
offset bench with --samples 100, extracted). The offset with no mismatch is
the systematic part that the drawn slice leaves, held within 1.5 mV by an
own row.

The histogram below has 100 samples at tt (`make plots`, run `signoff sim
offset --corner tt --samples 100`, extracted): mean 0.07 mV, sigma 4.72 mV.

.. image:: offset_histogram.png

Input-referred noise
--------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figures below are an estimate from .noise. The StrongARM
is biased at the operating point of its decision (SAE high, the isolated
inputs 60 mV below vdd, outputs held at vdd, the input-pair drains at their
mean level over the integration phase of a transient decision in the same
deck), and the input-referred density is integrated from 1 kHz to 1/(2T),
where T is the time from SAE at vdd/2 until the output common mode reaches
vdd/2 (`make noise`, extracted slice).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - noise (uV rms)
     - T (ps)
     - bandwidth (GHz)
     - density at 1 GHz (nV/rtHz)
   * - tt
     - 183.5
     - 346.7
     - 1.44
     - 4.73
   * - ss
     - 150.3
     - 562.9
     - 0.89
     - 4.79
   * - ff
     - 254.2
     - 263.2
     - 1.90
     - 5.80
   * - sf
     - 156.7
     - 486.6
     - 1.03
     - 4.70
   * - fs
     - 215.7
     - 405.3
     - 1.23
     - 5.99

The noise is at most 0.26 mV rms, small beside the offset sigma and far
below the bitline split, so it sets no limit of the read.

Model
-----

The real-number SystemVerilog model (model/ps_core_model.sv) integrates the
bitline from a table of cell current against wordline and bitline voltage
and the bitline capacitance, raises the wordline along the rise of the row
path, takes the sense amplifier's resolve time and offset from runs of the
slice, and charges VDDP through the header's resistance into the rail
capacitance. Its power-mode rules give unknown data and a message for a
wordline that rises while VDDP is below 95 % of vdd, a header opened while
CLAMP is low, and a read before VDDP has recovered. Its parameters come from
block runs that the model bench makes at the corner it runs at.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure, tt (whole run, model bench)
     - model
     - one tier-3 column in transistors
     - error (limit 10 %)
   * - bitline split at SAE
     - 1195 mV
     - 1173 mV
     - 1.85 %
   * - t_half
     - 0.285 ns
     - 0.300 ns
     - 4.87 %
   * - bitline slope over the first 100 mV
     - -1918 mV/ns
     - -1949 mV/ns
     - 1.57 %

Long records on the model, outside CI (`make model-records`, parameters from
the model bench at tt): a March C- test over all 16 words with both data
polarities (160 checks passed, 0 failed), 2052 random accesses with 281
power-down cycles at random legal times (0 failed, 0 rule violations), and
an illegal exit with CLAMP released before the header closes, which the
model flags. The model's split and t_half are rows of the whole run at tt
(model bench, model against one column in transistors with the extracted
slice and the tier-3 bitline load: the drawn array's 9.3 fF of bitline
wiring and 11.28 fF of run to tier 3). On an earlier revision, with the
schematic array and the 2.0 um wordline pull-up, the model followed the
transistors with the planted slow wordline driver (t_half 0.438 ns against
0.445 ns), so a fault of that kind is caught by the macro's own
bitline_fall row, not by the model; the March C- and random records above
are from that revision too.

Layout
------

The column slice (precharge, write driver, sense amplifier with isolation
and SR latch) is drawn in Magic from layout/ps_colslice.tcl, 9.6 by 20.6 um.
Its input pair is common-centroid, two columns of two fingers, with dummy
poly. It passes DRC and LVS in its own sign-off configuration, and every
testbench of the macro simulates its extraction.

.. image:: ps_colslice.png

The bitcell is drawn from layout/ps_bitcell.tcl at a 2.40 um column pitch
(four columns fill the slice's 9.6 um) and a 2.57 um row pitch, 6.17 um2,
with the schematic's sizes (pull-down 0.70, pass gate 0.32, pull-up 0.30, L
0.13 um). It tiles mirrored in x and y, sharing bitline contacts, the VSS
rail on Metal3 and the VDD rail on Metal1 with its neighbours; BL and BLB
are on Metal2, and the wordline's poly is contacted in every cell to a
Metal3 strap. The n-well runs along the rows, so the ties sit in a tie
column 0.95 um wide at each end of every row. The bit tile (the cell with
its ties, 11.43 um2) and the 16 by 16 array (40.30 by 41.50 um, 1672.45 um2)
each pass DRC and LVS in their own configurations (signoff run of the
sign-off configurations of ps_bittile and ps_array). The cell benches
simulate the extracted tile, and every bench of the macro the extracted
array. Extracted wiring against the typed loads that it replaced:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - net
     - extracted (Magic, wiring only)
     - typed before
   * - bitline, edge column (BL0, BL15)
     - 9.32 and 9.31 fF
     - 5.12 fF
   * - bitline, inner column
     - 8.65 to 8.68 fF
     - 5.12 fF
   * - wordline, edge row (WL0, WL15)
     - 12.02 fF
     - 7.68 fF
   * - wordline, inner row (WL7, WL8)
     - 14.24 fF
     - 7.68 fF

The row decoder, the control block, the header with its decap and the Q
hold row are drawn too; their layouts, areas and own rows are in the
layout document (doc/layout.rst). ps_core types the wiring between blocks
from the floorplan, each run with its length.

.. image:: ps_array.png

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block: the StrongARM
is an open-loop regenerative latch, and every other circuit is static CMOS
logic or a switch. No stability or start-up row applies.
