Design review
=============

The plan of the macro was reviewed against the specification before design
work, by working concrete cases through it. The figures in the failing cases
are estimates made while reading the plan, not simulation results. Each finding below was checked
against the plan, the plan was changed where the case held, and no limit was
eased. The last column names the bench or row that covers the case, or says
plainly that it is not covered yet. Every covering row runs at its corners in
the whole sign-off run. The column slice (precharge, write driver, sense
amplifier) is drawn, and every bench of the macro simulates its extracted
netlist; the other blocks are simulated from their schematics.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Input latches that open at the clock fall while WLEN is still high let
       a new address reach the NAND3 gates about 0.3 ns after the fall, so a
       short wordline pulse on a near-empty bitline writes the wrong word.
     - serious
     - The latches are open only while CLK and WLEN are both low (LE from
       ps_phase), and inputs have setup and hold to the clock rise.
     - macro bench: the address for cycle 5 changes at the clock fall of
       cycle 4; rows function_typical and function.
   * - DR2
     - A new D or WE passing an open latch while the write driver is still
       enabled pulls the second bitline low before SAE, so reading word 0 and
       then writing its inverse loses the word.
     - serious
     - Same latch enable; the write enable WEN is WE and WLEN, so it drops
       with the wordline.
     - macro bench cycles 7 to 9 (read word 0, write its inverse, read it).
   * - DR3
     - An SAE held high for the whole low phase keeps the isolation off, so
       the amplifier inputs are never precharged and the next read, or the
       first read after wake-up, starts from a reversed or missing split.
     - serious
     - SAE is a pulse of about 1.5 ns and the isolation reopens while the
       precharge is on.
     - macro bench alternating reads; sleep bench prints the amplifier
       inputs at the wake edge; the model takes its resolve time from runs of
       the slice.
   * - DR4
     - Nothing times the release of power-down within the low phase, and
       delays written only in RTL vanish in synthesis.
     - serious
     - The release has a setup time t_wake to the rising edge, stated in the
       datasheet from the slow corners; HDR_OFF follows PD at once and CLAMP
       falls after the header is closed.
     - sleep bench, release at R' - t_wake with ps_pmseq co-simulated, at
       every corner (wake_read); make twake at ss and sf (datasheet).
   * - DR5
     - Sequencer flops that keep clocking in power-down draw about 3 uA each
       at ff, which a co-simulated model does not show.
     - serious
     - ps_pmseq stops its own clock; powerdown_current counts it in kit
       standard-cell transistors.
     - powerdown_current, with the routed ps_pmseq in kit standard-cell
       transistors and CLK running over twenty periods.
   * - DR6
     - CLAMP forcing Q to 0 erases the last word, and an entry without an
       idle cycle cuts an access.
     - serious
     - Q is held by an always-on latch (ps_qhold) closed while HOLD is high;
       HOLD is set by CLAMP.
     - sleep bench entry run (Q checked before and after CLAMP and HDR_OFF
       rise), own row entry_blocks_access; seq_sim.
   * - DR7
     - A sleep bench that waits for VDDP to collapse runs for milliseconds at
       ss, and a short power-down tests a live rail.
     - serious
     - The wake case and the power-down current start from the collapsed
       state set by .ic; the entry order is checked in a short run.
     - sleep bench; its CPU time is in the README.
   * - DR8
     - The first rows needed 318 runs, about 215 CPU-minutes.
     - serious
     - Rows restated at the corners' own conditions, 9-cycle macro bench,
       9-step offset search, minutes set per bench.
     - CPU time of each bench and the CI wall time in the README.
   * - m1
     - A header sized for the average drop dips VDDP about 0.2 V on the
       precharge peak.
     - minor
     - Header sized for a 50 mV dip.
     - macro bench prints vddp_min_mv.
   * - m2
     - Length mismatch of a short input pair alone gives about 5 mV.
     - minor
     - Input pair L of at least 0.4 um and 1.35 um2 a device.
     - offset_sigma.
   * - m3
     - Thirty samples read sigma within 0.74 to 1.26 of the true one, and an
       unsigned offset reads 40 % low.
     - minor
     - Aim at 4.5 mV; the offset is printed signed.
     - offset_sigma.
   * - m4
     - Floating amplifier inputs follow the tail through Cgs and lose
       overdrive at ss.
     - minor
     - The slower resolve is budgeted.
     - read_access rows, sae_to_output.
   * - m5
     - A reset while asleep with CLK high drops CLAMP and HDR_OFF together.
     - minor
     - Reset goes to asleep; only the ordered exit leaves it.
     - seq_sim: the reset test and the self-check of ps_pmseq
       (sequencer_reset, sequencer_bench).
   * - m6
     - Bridges at 1.0 V with 1 ns edges leave the header partly on at ff.
     - minor
     - Levels from vdd; the sequencer's output cells in transistors.
     - sleep bench: d_cosim bridges with levels from vdd and 60 ps edges
       into kit inverters in transistors (wake_read, powerdown_current).
   * - m7
     - A pass-gate latch input lets a pin held high feed the collapsed VDDP.
     - minor
     - ps_inlatch has a clocked-inverter input.
     - powerdown_current with eleven of the 21 input pins high.
   * - m8
     - A write N-curve with the wordline at VDD overstates the write margin.
     - minor
     - The write N-curve takes the wordline at the lowest VDDP of the macro.
     - write_trip_current.
   * - m9
     - After wake-up Q would show the power-up word of the SR latch until
       the wake read.
     - minor
     - HOLD stays high after CLAMP falls and is cleared by the first SAE.
     - sleep bench wake run.
   * - m10
     - With the split near full swing, model_split cannot see a factor of 2
       in cell current or bitline capacitance.
     - minor
     - The macro bench and the model both take the bitline's fall where it
       moves (W4 below).
     - bitline_fall; the model's t_half and slope rows.
   * - m11
     - An SR latch on the StrongARM outputs loads them by its state, so each
       decision leans on the one before.
     - minor
     - The latch presents a state-independent load, and the offset bench
       starts each decision from the opposite one and prints the band.
     - offset bench prints band_mv.

Second review of the plan
-------------------------

A second reading of the plan and the specification found five more cases. Each
was checked by the shortest run that could show it, or was held for a part
built later.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A read starts at 0 ns and PD rises at 2 ns. A sequencer with edges at
       5 and 10 ns can raise CLAMP only at the fall, which closes the Q hold
       latch on the word before, or at the rise, after WLEN has started, so
       a short wordline and write pulse can hit a retained word when WE is
       high.
     - serious
     - ps_core takes PD through a latch that is open while CLK is low, and
       its output ACCESS is a third input of WLEN in ps_phase. PD stops the
       next access but not SAE, so CLAMP can follow the rise R, then
       HDR_OFF. This changes the ports of ps_core and ps_phase.
     - sleep bench entry, with ps_pmseq co-simulated: PD in the low phase
       before R, CLAMP from R and HDR_OFF from the fall after it, with a
       write to word 10 presented at R and R + 10 ns; Q, every cell and the
       wordline are checked in the own row entry_blocks_access at every
       corner.
   * - R2
     - A decoder that maps two addresses to one row passes every row, since
       only words 0 and 15 are accessed.
     - serious
     - The decode bench stores 16 distinct words by .ic and reads all 16
       addresses.
     - own row decode_all_words, at tt.
   * - R3
     - The power-down current counts only the output cells of ps_pmseq in
       transistors, and a sequencer that leaks 0.15 uA more passes falsely.
     - serious
     - powerdown_current is to simulate the whole routed ps_pmseq in kit
       standard-cell transistors on VDD, with CLK running.
     - powerdown_current: the sleep bench adds the supply of the routed
       ps_pmseq in transistors to ps_core's.
   * - R4
     - At wake-up the Q hold latch opens with CLAMP and shows the power-up
       word of the SR latch until the wake read resolves.
     - serious
     - HOLD is a separate always-on latch, set by CLAMP and cleared by the
       SAE of the first access after CLAMP falls. An arm latch, set by
       WLEN, keeps the SAE that the VDDP ramp makes during the release
       from clearing it early (a first version without it lost the word in
       the sleep run at tt).
     - sleep bench wake run: Q starts with an earlier word and must keep it
       until the CLK fall of the wake read; own row wake_q_held at every
       corner.
   * - R5
     - Reset released with PD already low is undefined: an edge detector
       leaves the macro asleep, and a level detector can wake it with no
       setup to CLK.
     - minor
     - The release of RST_N with PD low is to act as a PD release, with the
       same CLK-low and t_wake condition; reset is to be tested with PD low
       and high.
     - seq_sim: reset released with PD low and with PD high, in the reset
       test and the self-check (sequencer_reset, sequencer_bench).

Review of the first landing
---------------------------

A review of the first landing and of the remaining plan found these cases
among others; the ones below belong to the drawn slice, the cell and the
corners. Figures named "signoff sim" come from that command run on one bench
at its corners on this revision; the bench simulates the extracted slice
wherever the slice is in it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The pull-up, raised to 0.30 um for the write-trip current, makes a
       real write harder, and no row sees a bitline write. With the 0.20 um
       pass gate the bitline write margin (mean - 3 sigma of 30 samples,
       wordline 70 mV below vdd) was 13.4 mV at sf.
     - serious
     - Own row write_margin, at least 50 mV at every corner with the
       wordline at the lowest VDDP. The pass gate is now 0.32 um: 78.4 mV
       at sf with the wordline 80 mV below vdd (signoff sim of the wmargin
       bench, schematic cell). Read SVNM is 318.6 mV at fs and the
       write-trip current -12.1 uA at ss in the same kind of run.
     - write_margin at five corners; read_svnm and write_trip_current.
   * - W2
     - 30 samples read the offset sigma low; with 100 samples ff could sit
       near the 6 mV stretch limit.
     - serious
     - The offset bench ran once outside CI with 100 samples at tt and ff
       on the extracted slice (signoff sim of the offset bench with
       --samples 100): 4.72 mV at tt and 5.66 mV at ff, against 5.01 and
       5.81 mV over the 30 samples of the whole run. The aim of 4.5 mV at
       ff is not reached; the binding 10 mV holds, and the 6 mV stretch
       row holds by 0.2 mV.
     - README, offset section.
   * - W3
     - SAE to Q had 4 % margin on the schematic (0.769 ns against 0.8 ns),
       and the drawn slice adds wiring.
     - serious
     - The extracted macro read 0.859 ns at tt. Three attempts are recorded
       in the design-failure notes; the SAE driver of ps_phase is now
       6.0/3.0 um with a 1.8 um NAND before it, and the Q hold latch has a
       1.8/0.8 um clocked input and a 2.0/1.0 um output: 0.759 ns at tt
       (signoff sim of the macro bench, extracted slice).
     - sae_to_output, extracted slice.
   * - T5
     - An input pair that is common-centroid but wired unequally has an
       offset that every sample shares, which no sigma row and no LVS sees.
     - serious
     - Own row offset_nominal: the offset bench with no mismatch within
       +-1.5 mV at every corner on the extracted slice. The first drawn
       slice read +6.25 mV; the crossings now swap levels at the centre
       line (design-failure notes), and the whole run reads -0.625 to
       +0.125 mV over the five corners. The planted layout fault draws the
       inp drop 1 um long, and the whole run's fault check shows it failing
       this row.
     - offset_nominal at five corners; the planted fault inp_stub.
   * - m12
     - The write_margin and write N-curve benches put a typed dip on the
       wordline, which must be at least the lowest VDDP of the macro.
     - minor
     - The macro bench with the extracted slice shows its deepest dip at
       ff 1.32 V, 65.8 mV (signoff sim of the macro bench); both benches
       now take 80 mV. The crossings table gives the dip at the crossings.
     - ncurve and wmargin benches; vddp_min_mv of the macro bench.
   * - m13
     - Once the slice is drawn, a planted fault in the schematic of a drawn
       cell changes no netlist that a bench simulates, so it could never be
       caught.
     - minor
     - The circuit faults sit in ps_phase, which stays schematic, and the
       layout fault is a patch of the layout script that the fault check
       rebuilds.
     - the fault check of the whole run: wlen_clamp_polarity fails
       function_typical (72 wrong bits at tt) and inp_stub fails
       offset_nominal. precharge_clk was a listed miss in signoff/pending
       when this row was written; the whole run of the next landing catches
       it by bitline_fall (0.691 ns at tt).

Review of the sequencer, the model and the datasheet
----------------------------------------------------

A review of the plan for the last parts found the cases below. Figures named
"signoff sim" come from that command on one bench at tt on this revision,
with the extracted slice wherever the slice is in the bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W4
     - The macro bench took the bitline slope 0.5 ns after the wordline
       rises, when BLB0 has already fallen from 1.2 V to 46 mV at tt, and
       the split at SAE is near full swing, so model_split cannot see a
       factor of 2 in cell current or bitline capacitance.
     - serious
     - The macro bench takes t_half (wordline 50 % to the falling bitline
       at vdd/2) and the slope between 10 mV and 110 mV below the level at
       the wordline's 10 % point, on whichever bitline falls: 0.192 ns and
       -2352 mV/ns at tt (whole run, macro bench). The model prints the
       same two figures.
     - Own row bitline_fall (t_half at most 0.3 ns at tt); own rows of the
       model's t_half and slope within 10 % of its transistor column.
   * - W5
     - The amplifier inputs lose their common mode while the StrongARM
       resolves, so an ideal comparator in the model misreads the resolve
       time.
     - minor
     - The model takes its resolve time and offset from runs of the slice.
       The datasheet shows the waveform.
     - model bench; datasheet, read waveform.
   * - T1
     - A clock gate cell on CLK draws about 1.3 uA at 100 MHz while asleep,
       on top of ps_core's leakage.
     - serious
     - CLK drives one pin of ps_pmseq, a plain AND gate whose enable
       changes only while CLK is low; the flow buffers no port, and the
       clock tree starts after the gate. The routed netlist has CLK on
       exactly one pin (seq_flow prints it).
     - powerdown_current with the routed ps_pmseq in transistors and CLK
       running over twenty periods: 1.411 uA at ff in the whole run, of
       which the sequencer with its clock path draws 0.150 uA; own rows
       sequencer_clock_pin and sequencer_clock_gate on the routed netlist.
   * - T2
     - A minimum output cell of the flow takes about 1.2 ns into the
       header's gate at ss, against 0.3 ns for the 1 kOhm source of the
       earlier sleep bench, so t_wake must be measured on the product.
     - serious
     - The flow sizes HDR_OFF for 0.35 pF and CLAMP for 0.05 pF (buf_8 and
       inv_1 in the routed netlist). The sleep bench releases PD at
       R' - t_wake with the sequencer co-simulated; make twake sweeps
       t_wake at ss and sf.
     - wake_read at five corners; make twake (datasheet).
   * - T3
     - A power-down current with CLK running for a long time at five
       corners would take most of CI's time.
     - serious
     - The sleep bench is one run: it settles the power-down state with CLK
       stopped for 1 us in long steps, averages the supply current over
       twenty clock periods, then wakes and enters power-down again, in 6
       to 7 min a corner. The whole run stays within the 30 minutes of CI
       (README).
     - sleep bench run time in the README.
   * - T4
     - A planted fault that moves a model figure moves the model and the
       transistors together, so model agreement cannot catch it.
     - serious
     - The fault wldrv_pullup_length draws the wordline driver's pull-up
       1.3 um long. It sits in ps_wldrv, which stays schematic and enters
       the model's row-path run, and bitline_fall catches it at tt: 0.445
       ns against 0.192 ns (ngspice at tt on the run deck of the macro
       bench with the patched cell).
     - bitline_fall; the fault check of the whole run.
   * - S1
     - The header flop of the first ps_pmseq had a clear and no set, so a
       power-up reset released with PD high and no CLK fall left HDR_OFF
       unknown (252 unknown samples in the reset test).
     - serious
     - The header flop is the kit's set-reset flop, placed by name under
       synthesis, with set on RST_N and clear on a legal release.
     - sequencer_reset, with power-ups with the clock stopped and PD high.
   * - m14
     - seq_sim has no corners and benches share no results, so rules of the
       model that hang on analog figures cannot take them from another run.
     - minor
     - seq_sim makes its own block runs at tt where the model's power-mode
       rules need them.
     - sequencer_bench.
   * - m15
     - An output made as asleep AND PD pulses when PD rises again just after
       R', which zero-delay Icarus cannot show.
     - minor
     - CLAMP comes from one flop (inverted), HDR_OFF from one flop whose
       clear is the release itself.
     - seq_sim self-check (no output pulse, PD near every clock edge).
   * - m16
     - PD needs a setup and hold to the clock rise like A, WE and D.
     - minor
     - The datasheet gives them from sweeps at ss and ff.
     - make timing (datasheet).

Review of the second landing and of the drawn-core plan
-------------------------------------------------------

The second landing was read as a design review: the sign-off report of a
fresh clone, the slice's layout, a read at tt, the netlists of ps_core and
of the bitcell, and the fault patches. Then the plan for the drawn core was
read for faults between its parts. The cases and their fixes are below; the
figures name their runs. "Macro at tt" is ``signoff sim
signoff/periphsense.toml macro --corner tt`` on this revision, with the
extracted array and slice and every other block schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The header of tests/faults/precharge_clk.patch and this review still
       called precharge_clk a listed miss in signoff/pending, which it no
       longer was: the whole run catches it by bitline_fall (0.691 ns at tt).
     - minor
     - Both corrected (m13 above).
     - The patch header; the fault check of the whole run.
   * - R2
     - Active power rose from 271.3 uW on the schematic to 353.5 uW with the
       extracted slice, the wider pass gate, the faster SAE driver and the
       larger hold latch, and no document said where the energy of a read
       goes.
     - serious
     - `make power` runs the macro's read sequence at tt with a current
       probe on every supply pin of ps_core's blocks, and a second run with
       the slice's schematic hierarchy for the shares of its parts. The
       same bench on the two earlier revisions reproduces 271.31 and 353.54
       uW to the digit; the datasheet's power section gives the three
       tables, the cause of each rise and the block to cut first.
     - Datasheet, "Active power by block" (outside CI); tests of the
       power script in tcltest.
   * - R3
     - ps_core typed no wire load between its blocks, so access, SAE to Q
       and active power were optimistic by that wiring.
     - serious
     - ps_core types every run between blocks from the floorplan, with its
       length in a comment: bitlines to their tiers, SAE, PRE_N and WEN
       (71.8 um), LE and LE_N (100 um), WLEN and CLAMP (51.1 um), HOLD,
       the address lines, D and SA_Q to each tier. The predecode lines are
       typed in ps_rowdec.
     - Every macro row, with the loads in place.
   * - R4
     - `make` on a fresh clone stopped with "SIGNOFF ERROR: schematic of
       ps_colslice: there is no file build/lvs/ps_colslice.spice".
     - serious
     - The default target builds the netlists, the drawn blocks, the flow
       and the co-simulation first. tools/buildcheck.tcl runs in CI before
       the tests and fails if make would not consider every file that the
       macro's configuration (for `make`) or any configuration (for
       `make test`) names.
     - The check in CI, with its tests.
   * - D1
     - The offset, model and slice benches load the bitline with the slice
       alone, short of a tier-3 bitline, and t_half was measured on column
       0 only.
     - serious
     - ps_colslice stays a listed cell with its own layout; the slice
       benches take the tier-3 load in benches/bitline_load.inc (the drawn
       array's 9.3 fF of bitline wiring and the run to tier 3); the macro
       measures t_half on columns 0 and 15 and bitline_fall holds at the
       worse.
     - offset_sigma, offset_nominal, model rows, bitline_fall.
   * - D4
     - A bitcell without its own well tie fails as an analog block alone,
       and the cell benches would simulate pull-ups whose well reaches no
       tie.
     - serious
     - The cell is signed off and simulated inside ps_bittile, which holds
       its ties (`signoff/ps_bittile.toml`, row read_current); the ncurve
       and wmargin benches simulate the extracted tile. The rule script
       runs on the slice, the tile and the array (`make kitrules`).
     - ps_bittile and ps_array configurations; the rule script.
   * - D5
     - The extracted array enters the 14 macro, decode and sleep runs.
     - serious
     - One macro run at tt with the extracted array was timed before the
       swap: 8.2 min for each of its three runs side by side (tt, tt at
       1.08 V, tt at 85 C), against 4.8 to 9.3 min for the macro runs of
       the last whole run. The whole run then took 35 min 34 s on a
       clean clone (205 CPU-minutes), over the aim: the sleep and decode
       runs grew by half with the extracted array, and the decode run and
       the macro faults stand on the critical path. Not met; the time is
       recorded in the README.
     - CI time in the README.
   * - A1
     - The plan's strap rows need the n-well to run down each column,
       which a 2.4 um cell cannot hold with the NWell rules on both sides.
     - serious
     - The well runs along the rows, shared by mirrored rows, and a tie
       column 0.95 um wide at each end of every row holds the substrate
       and well ties (array 40.30 by 41.50 um). The widest N+ distance to
       a substrate tie is 19.61 um (limit 20 um).
     - The rule script on the array; the array's DRC and LVS.
   * - A2
     - With the drawn array (9.3 fF of bitline wiring against the typed
       5.12 fF) and the run to tier 3 typed at 16.41 fF, column 15's bitline
       fell to vdd/2 in 0.344 ns at tt (macro at tt), past the 0.3 ns of
       bitline_fall.
     - serious
     - The passing bitlines spread over the slice's width at the widest
       pitch each tier leaves, from a Magic extraction of the Metal5 lines
       over the Metal4 sheet (tier 3's run 11.28 fF), and the wordline
       driver's pull-up is 4.0 um in four fingers: 0.289 ns at tt (a copy
       of the macro run's deck). The attempts are in the design-failure
       notes.
     - bitline_fall at tt, on column 15.

Review of the drawn periphery
-----------------------------

Drawing the row decoder, the control block, the header with its decap and
the hold row changed how the planted circuit faults reach the simulated
netlist, which wiring is typed, and the shape of the left column. "Macro at
tt" below is ``signoff sim signoff/periphsense.toml macro --corner tt`` on
this revision with every block of ps_core extracted; "block run" is
``signoff run`` of the block's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D2
     - wlen_clamp_polarity and precharge_clk patched the ps_phase
       schematic and wldrv_pullup_length the ps_wldrv schematic. With the
       control block and the row decoder drawn, the macro simulates their
       extractions, which a schematic patch does not reach, so the faults
       would pass. The length slip (pull-up 1.3 um long) also cannot be
       carried into the layout: four 1.3 um gates widen the driver by about
       4.7 um, so the patched layout overlaps its neighbours and no longer
       matches.
     - serious
     - Each fault is one patch that makes the same slip in the layout
       script and in the schematic, built by ``make netlists layout``. In
       ps_ctrl.tcl the gate jumper of M6 and M8 lands on the CLAMP track
       beside CLAMP_N, and those of M37 and M39 on the CLK track beside
       CLK_N; LVS of ps_ctrl matches under each (block runs on patched
       copies). The driver's slip keeps the footprint: the pull-up is drawn
       with one finger of 1.0 um where four are needed, in ps_gates.tcl and
       ps_wldrv.sch (tests/faults/wldrv_pullup_fingers.patch); LVS of the
       row decoder matches under it, and its own row reads 0.423 ns at ss
       1.08 V 0 C against 0.32 ns. The model's block runs take ps_wldrv
       from its schematic, so this fault still moves the model: t_half
       0.285 to 0.332 ns and the slope -1914 to -1223 mV/ns at tt (``signoff
       sim signoff/periphsense.toml model --corner tt`` on a patched copy,
       extracted slice, schematic row path), while model_t_half stays met
       (5.52 %).
     - The fault check of the whole run: wlen_clamp_polarity by
       function_typical (72 wrong bits at tt), precharge_clk by bitline_fall
       (1.070 ns at tt), wldrv_pullup_fingers by bitline_fall (0.347 ns at
       tt).
   * - R3
     - Once the blocks are drawn, the typed loads inside them (LE and LE_N
       along 21 latches, 100 um; WLEN, CLAMP and the predecode lines along
       16 row slices, 51.1 um; HOLD along 16 hold latches, 48.4 um) would
       count twice, and ideal capacitors would fail the blocks' LVS.
     - minor
     - Those runs come from the extractions of ps_ctrl, ps_rowdec and
       ps_qholdrow, and their typed loads left ps_core and ps_rowdec.sp.
       ps_core keeps, with their reasons, the runs between blocks: the
       bitlines to their tiers, the SAE, PRE_N and WEN spine (71.8 um),
       WLEN, CLAMP and HOLD from the control block (10 um each), the
       latched address to the predecoders (15 um), D to each tier and SA_Q
       to the hold row. Macro at tt with the drawn blocks (whole run): active
       power 442.4 uW against 389.8 uW with the same typed loads and the
       blocks' schematics (macro at tt before the swap), access 6.44 ns
       against 6.32 ns, bitline_fall 0.289 ns in both, SAE to Q 0.876 ns
       against 0.877 ns.
     - Every macro row.
   * - A3
     - The decap beside the header makes ps_vddp 20 by 191.4 um: 2025 um2
       of MIM in a 20 um column is at least 101 um tall, and the core's left
       column has about 92 um below the array for the control block and the
       header together.
     - serious
     - The block is signed off as drawn, with its header_dip row, and the
       core is not assembled from it as it stands: the assembly places the
       plates over the row decoder and the control block (C2), which leaves
       the header alone beside the control block.
     - Not covered yet: the assembled core.
   * - A4
     - The blocks were drawn side by side, so their facing pins do not line
       up: the control block's upper pins lie at other x than the row
       decoder's lower pins, and the hold row's SA_Q pins at x = 2.4 i +
       0.3 um against the slices' Q pins at 1.38 um within each 9.6 um.
     - minor
     - The assembly jogs each of these nets in the channel between the two
       blocks; the typed loads of ps_core already count the runs.
     - Not covered yet: the assembled core's LVS.
   * - P1
     - Drawn, the control block's extraction loads LE and LE_N with 106
       and 136 fF, 65 fF of it between them, and its delay chain with a
       few femtofarads a node. The latches then close after the inputs
       change at CLK rise + 0.3 ns (68 wrong bits in the macro at tt), and
       the SAE pulse grows from 1.86 to 2.38 ns at tt. The block's first
       row (WLEN fall to SAE rise) saw neither.
     - serious
     - LE and LE_N apart (6.3 fF between them), LE pull-down 2.0 um, LE_N
       pull-up 4.0 um, last delay stage 0.6 um long; the block's row
       ctrl_timing now fails a hold failure and an SAE pulse outside 1220
       to 2970 ps (failed at every corner on the first extraction). Design
       failures, "Latch enables and SAE pulse of the drawn control block".
     - ctrl_timing; every macro row.
   * - P2
     - With the hold row extracted, HOLD took 1.5 ns to fall after the
       wake-up read's SAE at ss, so Q showed the read word 7.51 ns after
       R', past the testbench's 7.5 ns (wake_read missed at ss in the
       first whole run with every block drawn).
     - serious
     - HOLD has a driver of its own. Design failures, "Wake-up read at ss
       with the drawn hold row".
     - wake_read at every corner.
   * - C5
     - The extracted row decoder and control block make every macro,
       sleep and decode run slower, and since the wake-up gating the macro
       run at ss 1.08 V 0 C is far slower than the other corners: 119 min
       against 13 to 17 min in the whole run of 17cbd74, which took 135
       min.
     - serious
     - Not met. The macro, sleep, wake and decode benches' time limits
       are 180, 40, 40 and 45 minutes so that the runs finish. At ss 0 C
       the solver's factors fill in ten times more and the operating point
       iterates 5.6 times as long; the node behind it is not found. With
       the KLU solver that run took 10.5 min outside CI, its figures equal
       to four digits; no whole run uses KLU yet. The plan's remedies
       (faults on the blocks' own rows, the decode run split) are not
       built yet.
     - CI time in doc/verification.rst.
   * - K1
     - The rule script stopped with "LU.b has nothing to measure" on
       ps_vddp, whose only devices are the header's PMOS in their well, so
       the rule check of every drawn block could not pass.
     - minor
     - A cell with Activ but no N+ outside the n-well prints LU.b as not
       applicable and goes on to the spacing rules; a cell with no Activ
       still fails. A test case of a PMOS alone is in tests/kitrules.test.
     - tcltest; ``make kitrules``.
   * - P3
     - PD released 1.0 ns before R' at ss: latches on VDDP close
       unresolved and bitlines are unprecharged; wrong read.
     - serious
     - Latches on VDD; RDY holds precharge and the wordline until VDDP is
       up.
     - wake_late_reset, wake_late_sleep, ``make twake``.
   * - T6
     - The datasheet's setup and hold of A, WE and D, from an earlier
       schematic revision, fail on the drawn one at ss and ff.
     - serious
     - Marked not characterised; the failing cases are stated.
     - Not covered: ``make timing`` not rerun.
