Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure is from the
schematic, in the run that the entry names.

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
