Verification
============

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - testbench
     - what it runs
     - rows
   * - macro
     - ps_core for 9 cycles from 16 stored words: checkerboard to word 0 and its inverse to word 15 with write-through checks, reads of 0, 15, 0, 15 (the address for the third read changes at the CLK fall), read of 0, write of its inverse to 0, read of 0; the bitline's fall of the first read on columns 0 (tier 0) and 15 (tier 3)
     - function_typical, function, bitline_split, bitline_split_low_supply, read_access_cold, read_access_hot, active_power, sae_to_output, bitline_fall
   * - decode
     - ps_core with 16 distinct words stored by .ic, read back at all 16 addresses
     - decode_all_words
   * - offset
     - ps_colslice with 16 idle cells, the drawn array's bitline wiring and the run to tier 3 on its bitlines, a 9-step search of the flipping split from each history, one mismatch sample a run, and one run with no mismatch
     - offset_sigma, offset_sigma_stretch, offset_nominal
   * - ncurve
     - the extracted bit tile's read N-curve and write-trip N-curve (wordline 80 mV below vdd, below the lowest VDDP of the macro), figures by tools/ncurve.tcl
     - read_svnm, write_trip_current
   * - wmargin
     - the extracted bit tile with BL ramped down from vdd over 100 ns, BLB at vdd and the wordline 80 mV below vdd; the BL voltage where Q and QB cross
     - write_margin
   * - sleep
     - ps_core with ps_pmseq co-simulated (d_cosim, output stages in kit transistors) and the routed ps_pmseq in kit transistors beside it, one run: reset asleep from the collapsed state, 1 us settled with CLK stopped, twenty clock periods averaged for the power-down current, PD released 1.0 ns (t_wake) before the rise R', wake-up read of word 11, read of word 5, then power-down entry with a write presented and blocked
     - wake_read, wake_q_held, entry_blocks_access, powerdown_current, powerdown_retention
   * - wake
     - the sleep bench's circuit, one run: RST_N released with PD low 1.0 ns before the first rise R1 from the collapsed state and word 12 read at R1; word 3 read at R1 + 10 ns; PD taken, the access at R1 + 20 ns blocked and the clock stopped for 300 ns after its fall; PD released 1.0 ns before the next rise R' and word 12 read at R'; no cell may change
     - wake_late_reset, wake_late_sleep
   * - model
     - block runs at the corner (cell current against wordline and bitline voltage, bitline capacitance, row path and SAE timing, slice resolve time and offset, header and rail), the model in Icarus through the macro bench's sequence, and one column in transistors
     - model_split, model_t_half, model_slope
   * - seq_sim
     - Icarus: reset test of ps_pmseq (RTL and routed netlist) with the clock running and stopped, PD low and high; its self-check; the bench around the macro model, with the model's power-mode figures from block runs at tt
     - sequencer_reset, sequencer_bench
   * - seq_flow
     - the flow's routed ps_pmseq: routing violations, OpenSTA at the slow and fast Liberty corners with 5 % derate on the flow's parasitics, the cells on CLK
     - sequencer_route, sequencer_setup, sequencer_hold, sequencer_clock_pin, sequencer_clock_gate
   * - slice
     - the drawn ps_colslice alone, four decisions at a 120 mV split of alternating sign with 16 cells on each bitline (``signoff/ps_colslice.toml``)
     - slice_decision
   * - bittile
     - two extracted bit tiles, one holding 0 and one 1, wordline up and bitlines held at vdd; the smaller read current of the two (``signoff/ps_bittile.toml``)
     - read_current
   * - array
     - the extracted array with two schematic column slices: words 0 and 15 read through columns 0 and 15 from stored words, wrong outputs and lost cells (``signoff/ps_array.toml``)
     - array_read
   * - rowdec
     - the extracted row decoder, each wordline loaded by 16 schematic bitcells on precharged bitlines and its strap's extracted wiring typed; words 0 and 15 addressed, then every row clamped with VDDP at 0 V (``signoff/ps_rowdec.toml``)
     - wordline_rise
   * - ctrl
     - the extracted control block with the loads that ps_core hangs on its outputs, CLK at 100 MHz through 1 kOhm, A, WE, D and PD changed both ways 0.3 ns after each rise; WLEN fall to SAE rise, with hold failures and SAE pulse width folded in (``signoff/ps_ctrl.toml``)
     - ctrl_timing
   * - vddp
     - the extracted header and decap, header on, a triangular current standing for the precharge of 16 bitlines drawn from VDDP (``signoff/ps_vddp.toml``)
     - header_dip
   * - qholdrow
     - the extracted hold row: 0x5a5a taken while HOLD is low, HOLD closed, VDDP and every SA_Q collapsed to 0 V (``signoff/ps_qholdrow.toml``)
     - q_held


Benches for the datasheet, outside CI and used by no row: twake
(``sweeps/twake.toml``), setup_hold, sa_noise, waveform, power and
power_split.

Run times
---------

Run times of the whole run of revision 17cbd74 (``.ci/run`` on a clean
clone, 8 cores, which ended SIGNOFF PASS for every configuration), read from
the creation of each run's deck and the last write of its log, with the
configurations side by side:

.. list-table::
   :header-rows: 1

   * - testbench
     - runs
     - time of one run
   * - macro
     - 8
     - 13 to 17 min, and 119 min at ss 1.08 V 0 C
   * - sleep
     - 5
     - 25 to 28 min
   * - wake
     - 5
     - 19 to 23 min
   * - decode
     - 1
     - 32 min
   * - offset
     - 155
     - 14 to 32 s, 20 s on average
   * - ncurve, wmargin
     - 150 each
     - under 1 s
   * - array (ps_array)
     - 3
     - 1.8 to 2.0 min
   * - rowdec (ps_rowdec)
     - 3
     - 1.4 min
   * - ctrl (ps_ctrl)
     - 3
     - 54 s
   * - slice, qholdrow, vddp, bittile
     - 3 each
     - 11 to 14 s, 16 s, 6 s and 1 s
   * - planted faults on the macro at tt
     - 3
     - 12.7 to 14.2 min, after the spec rows
   * - inp_stub (offset), bitcell_pulldown_width (ps_bittile)
     - 5 and 3
     - 40 s, 1 s

That whole run took 135 min (8100 s). The macro run at ss 1.08 V 0 C sets
it: its operating point took 22 min and its transient 97 min, against 13 to
17 min for the whole run at each other corner, and it ended one minute
inside the macro bench's limit, then 120 minutes and now 180. The same deck
was run outside CI to 20 ns with ngspice's resource report (``rusage
all``), as it is and with the control block of revision 7ce850c in its
place. Both take about 650 time points, but with the drawn control block of
this revision the operating point takes 20.7 min against 3.5 min (its
device evaluation 5.6 times as long, so that many more source-stepping
iterations), and the factored matrix holds 296413 fill-in entries against
31246, so each factorisation of the transient is about 30 times slower
(778 s against 24 s over the 20 ns). The same deck at ss 85 C holds 30824.
The slowness is therefore the linear solver's pivot order at ss 0 C with
the wake-up gating in the control block; which node of the circuit makes
Sparse 1.3 choose that order is not found (design review, C5). The same
deck with ngspice's KLU solver (``.option klu``), run outside CI to 100 ns,
took 10.5 min: its source stepping failed and the operating point came
from ngspice's transient start instead, the factors held 34288 fill-in
entries, and every figure agreed with the whole run's to four digits or
better (read access 7.3453 against 7.3452 ns, 0 wrong bits, split 970.16
mV). The benches do not use KLU yet, as no whole run has been made with
it. The whole run of cc48f8e, the same circuits and benches with the
macro bench's limit at 180 minutes, ended SIGNOFF PASS for every
configuration in 109 min (6540 s, ``.ci/run`` on a clean clone); its macro
run at ss 1.08 V 0 C took 97 min. The 30 minutes that CI aims at
are not met. The sleep, wake and decode benches' time limits are 40, 40
and 45 minutes.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that the fault check of the whole
run applies to a copy of the project and builds with ``make netlists
layout`` (``make layout`` for inp_stub, ``make flow cosim`` for
pmseq_sync_reset), so a slip in a drawn block reaches its extraction and LVS
still matches. Figures from the whole run of revision 17cbd74:

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - wlen_clamp_polarity
     - the gate jumper of M6 and M8 in ps_phase lands on the CLAMP track beside CLAMP_N, in the control block's layout script and in the schematic
     - function_typical: 72 wrong bits at tt
   * - inp_stub
     - the inp drop of the drawn slice runs 1 um past its via
     - offset_nominal: -9.6 to -13.4 mV over the five corners
   * - wldrv_pullup_fingers
     - the wordline driver's pull-up is drawn with one finger of 1.0 um where four are needed, in the gate cell's script and in the schematic; the model's t_half moves from 0.285 to 0.332 ns
     - bitline_fall: 0.346 ns at tt
   * - precharge_clk
     - the gate jumpers of M37 and M39 in ps_phase land on the CLK track beside CLK_N, in the control block's layout script and in the schematic; every word still reads right
     - bitline_fall: 1.075 ns at tt
   * - pmseq_sync_reset
     - the clamp flop of ps_pmseq takes RST_N as a synchronous reset
     - sequencer_reset: 3842 unknown output samples
   * - bitcell_pulldown_width (ps_bittile)
     - the bitcell's pull-downs are drawn at the pass gate's width, 0.32 um, in the cell script and the schematic alike, so DRC and LVS still pass
     - read_current (ps_bittile): 35.2 uA at ss 1.08 V 0 C


The model figures of wldrv_pullup_fingers are from the model bench at tt on
a patched copy of revision 3c32d83 (``signoff sim signoff/periphsense.toml model
--corner tt``, extracted slice, the row path from the schematics), outside
the whole run: the model's t_half moved from 0.285 to 0.332 ns and its
slope from -1914 to -1223 mV/ns, while the column in transistors moved from
0.300 to 0.352 ns, so model_t_half still holds (5.52 %). The ps_bittile
fault runs in that block's own configuration.


Offset over 100 samples
-----------------------

Thirty samples read a sigma within roughly 0.74 to 1.26 of the true one, so
the offset bench was also run with 100 samples at tt and ff (`signoff sim
signoff/periphsense.toml offset --corner tt --samples 100`, and the same at
ff), on the extracted slice of an earlier revision, before the array was
drawn and with the slice's bitlines loaded by 26 um of Metal2 instead of the
tier-3 run: 4.72 mV at tt and 5.66 mV at ff, against 5.01 and 5.81 mV over
30 samples in that revision's whole run (5.02 and 5.82 mV in the whole run of 17cbd74). The
100-sample runs were not repeated with the tier-3 load. The plan aimed the drawn
pair at 4.5 mV or less at ff, which is not reached; the binding 10 mV holds
with margin, and the 6 mV stretch row holds over 30 samples. The histogram of
the tt run is in the datasheet.


Crossings
---------

Each block's shortest testbench was run once at the crossings of the supply,
temperature and passive ranges that the five corners leave out (`make -j3
crossings`, outside CI, on an earlier revision with the extracted slice and
the schematic array; only the cell benches were rerun since, on the
extracted tile). Every figure, with the run, is in
``doc/crossings.rst <crossings.rst>``_. The crossings are ff at 1.08 V 85 C,
ff at 1.32 V 0 C, ss 1.08 V 0 C with the kit's resistors, capacitors and HBTs
at their fast end, and ff 1.32 V 85 C with them at their slow end. Every row
met its limit at every crossing, except SAE to Q at ss 1.08 V 0 C (1.243 ns),
whose stretch limit is judged at tt alone. The sleep run at ss with fast
passives ran twice, because ``signoff`` set aside its first power-down current
(0.0020 uA) as a unit mistake; the table says why. The lowest offset margin is at ff
1.32 V 85 C with slow passives, 5.81 mV over 30 samples against the 6 mV
stretch row, and the deepest VDDP dip is 67 mV at ff 1.32 V 0 C. Once
ps_pmseq was in the sleep bench, that bench was run again at the four
crossings and met every row; the highest power-down current there is 1.419
uA, at ff 1.32 V 85 C with slow passives. The model and the sequencer have
no crossing of their own: the model's rows are at tt, and the sequencer is
timed at the flow's slow and fast Liberty corners. Once the cell was drawn, the ncurve and wmargin
benches were rerun at the four crossings on the extracted tile and met
every row; the lowest write margin there is 119.2 mV, at ss 1.08 V 0 C with
fast passives.

