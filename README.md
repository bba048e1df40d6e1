# periphsense

periphsense is a 16-word by 16-bit 6T SRAM macro on IHP SG13G2, built only
from 1.2 V sg13_lv MOS, for the sample buffer of a duty-cycled wearable
biosignal hub. Its main figure is the untrimmed input-referred offset of its
StrongARM sense amplifier, which sets the bitline split, read time and energy
of every access. In power-down a PMOS header cuts the periphery rail VDDP
while always-on NMOS wordline clamps on VDD keep the array's data, and the
first read after wake-up is right with no dummy cycle.

## Block diagram

```
 PD  RST_N  CLK   A[3:0]  WE  D[15:0]                                  Q[15:0]
  |    |     |      |      |    |                                        ^
 +v----v-----v-+  +-v------v----v----------------------------------------+-----+
 | ps_pmseq    |  | ps_core                                                    |
 | kit cells,  |  |  ps_ctrl, drawn: ps_inlatch x21 and PD latch on VDD,       |
 | stock flow, |  |    ps_phase (CLK, CLAMP, ACCESS -> WLEN, PRE_N, SAE; LE    |
 | on VDD      |  |    and the wake-up gating on VDD), write-enable gate,      |
 |             |  |    hold control on VDD                                     |
 |  HDR_OFF ---+->|  ps_vddp, drawn: ps_header VDD -> VDDP, 3 pF MIM on VDDP   |
 |  CLAMP -----+->|  ps_rowdec, drawn: 2 x (2 to 4) predecode, NAND3, driver   |
 +-------------+  |    and ps_wlclamp (NMOS, gate CLAMP on VDD) a row          |
                  |  ps_array, drawn: 16 x 16 ps_bitcell on VDD                |
                  |  ps_colslice x16, drawn: ps_precharge, ps_wdrv,            |
                  |    ps_senseamp (PMOS isolation, StrongARM, SR latch)       |
                  |  ps_qholdrow, drawn: ps_qhold x16 on VDD                   |
                  +------------------------------------------------------------+
```

The power-mode sequencer ps_pmseq (`rtl/ps_pmseq.sv`) takes PD and RST_N and
drives CLAMP and HDR_OFF. It is synthesised and routed by the kit's stock
OpenROAD flow (`flow/`), co-simulated in Icarus through ngspice's d_cosim in
the sleep testbench, and counted in the power-down current as its routed
netlist in the kit's standard-cell transistors. The
[datasheet](doc/datasheet.rst) gives the pins, the cycle, the power modes with
their timing, and every figure of the macro.

## Results

Every block of ps_core is drawn: the column slice, the bitcell (inside a bit
tile that holds its ties), the 16 by 16 array, the row decoder, the control
block, the header with its decap, and the Q hold row. Each passes DRC and
LVS and one row of its own in its own configuration, and every testbench
simulates the drawn blocks in it as their Magic extractions (wiring
capacitance, no wiring resistance). Only the wiring between blocks is still
typed in ps_core, from the floorplan, until the core is assembled. The view
column names what each row's run simulates: "core" is ps_core with all its
blocks extracted, "slice" the extracted slice alone with a tier-3 bitline
load, "tile" the extracted bit tile, "block" the drawn block alone, "model"
the real-number model, "logic" an Icarus run or the stock flow. ps_pmseq is
its routed netlist in kit standard-cell transistors, and in the sleep
testbench also its RTL co-simulated in Icarus. The figures are from the
whole sign-off run (`make test` in `.ci/run` on a clean clone) of revision
17cbd74, which puts the input latches on VDD and holds the access at the
wake-up rise in precharge until VDDP is back. It ended SIGNOFF PASS for
every configuration, with every planted fault caught.
`signoff` labels the rows of the periphsense configuration "met on the
schematic", although the netlists of the drawn blocks that it simulates
there are Magic extractions; the view column follows the netlists. A
mismatch row gives the statistic over 30 fixed-seed samples at each corner.

| row | limit | figure | worst corner | view |
|---|---|---|---|---|
| function_typical | 0 wrong bits at tt | 0 | tt | core |
| function | 0 wrong bits at every corner | 0 at all five corners | - | core |
| bitline_split | at least 120 mV (ss, sf, fs) | 961.1 mV (961.1 to 970.2) | sf | core |
| bitline_split_low_supply | at least 120 mV (tt, ff at 1.08 V) | 954.3 mV | ff, 1.08 V | core |
| read_access_cold | at most 8 ns | 7.35 ns | ss, 0 C | core |
| read_access_hot | at most 8 ns | 7.36 ns | ss, 85 C | core |
| active_power | at most 600 uW | 448.7 uW | tt | core |
| sae_to_output (stretch) | at most 0.8 ns | 0.869 ns, **not met** (in signoff/pending) | tt | core |
| bitline_fall (own row) | t_half at most 0.3 ns at tt, worse of columns 0 and 15 | 0.289 ns (column 15; column 0 0.203 ns) | tt | core |
| offset_sigma | sigma at most 10 mV | 5.82 mV (4.59 to 5.82 over the corners) | ff | slice |
| offset_sigma_stretch (stretch) | sigma at most 6 mV | 5.82 mV | ff | slice |
| offset_nominal (own row) | within +-1.5 mV with no mismatch | -0.625 mV (-0.625 to +0.125 over the corners) | ss | slice |
| read_svnm | mean - 3 sigma at least 100 mV | 319.5 mV | fs | tile |
| write_trip_current | mean + 3 sigma at most -5 uA | -12.3 uA | ss | tile |
| write_margin (own row) | mean - 3 sigma at least 50 mV | 88.1 mV | sf | tile |
| wake_read | 1 (right), PD released 1.0 ns (t_wake) before the rise, VDDP collapsed | 1 at all five corners | - | core, ps_pmseq co-simulated |
| wake_q_held (own row) | 1 (kept) | 1 at all five corners | - | core, ps_pmseq co-simulated |
| entry_blocks_access (own row) | 1 (right) | 1 at all five corners | - | core, ps_pmseq co-simulated |
| wake_late_reset (own row) | 1 (right), RST_N released with PD low 1.0 ns before the first rise, VDDP collapsed | 1 at all five corners | - | core, ps_pmseq co-simulated |
| wake_late_sleep (own row) | 1 (right), PD released 1.0 ns before the rise after 300 ns asleep | 1 at all five corners | - | core, ps_pmseq co-simulated |
| powerdown_current | at most 2 uA | 1.610 uA | ff | core, routed ps_pmseq in transistors |
| powerdown_retention | 1 (all retained) | 1 | ff | core |
| decode_all_words (own row) | 0 wrong bits | 0 | tt | core |
| model_split | at most 10 % | 1.87 % | tt | model against one tier-3 column with the slice |
| model_t_half (own row) | at most 10 % | 4.87 % | tt | model against one tier-3 column with the slice |
| model_slope (own row) | at most 10 % | 1.57 % | tt | model against one tier-3 column with the slice |
| sequencer_bench | 0 failures | 0 | - | logic (Icarus, RTL and routed netlist, with the model) |
| sequencer_reset | 0 unknown outputs | 0 | - | logic (Icarus, RTL and routed netlist) |
| sequencer_route | 0 routing violations | 0 | - | logic (stock flow) |
| sequencer_setup | slack at least 0 | 0.473 ns | slow Liberty, 5 % derate | logic (OpenSTA, flow's parasitics) |
| sequencer_hold | slack at least 0 | 0.160 ns | slow Liberty, 5 % derate | logic (OpenSTA, flow's parasitics) |
| sequencer_clock_pin, sequencer_clock_gate (own rows) | one cell pin on CLK, a plain AND2 or NAND2 | 1 pin, sg13g2_and2_1 | - | logic (routed netlist) |
| slice_decision (ps_colslice) | 0 wrong decisions | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | block |
| read_current (ps_bittile, own row) | at least 44 uA | 50.27 uA (50.27 to 131.83) | ss 1.08 V 0 C | block |
| array_read (ps_array, own row) | 0 wrong bits or lost cells | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | block, schematic slices |
| wordline_rise (ps_rowdec, own row) | at most 0.32 ns | 0.244 ns (0.123 to 0.244) | ss 1.08 V 0 C | block, 16 schematic cells a wordline |
| ctrl_timing (ps_ctrl, own row) | at least 150 ps, no hold failure, SAE pulse 1220 to 2970 ps | 178.1 ps (178.1 to 361.2) | ff 1.32 V 85 C | block |
| header_dip (ps_vddp, own row) | 10 to 55 mV | 43.2 mV (37.5 to 43.2) | ss 1.08 V 0 C | block |
| q_held (ps_qholdrow, own row) | 0 wrong bits | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | block |
| DRC and LVS of the seven drawn blocks | clean | 0 DRC errors, LVS match in each | - | layout |
| rule script (LU.b, wide-line spaces) on the seven drawn blocks | LU.b at most 20 um | worst 19.61 um (ps_array); ps_vddp has no N+ | - | layout |

Stretch rows are printed and gate nothing. `signoff/pending` holds one
line, the stretch row sae_to_output (0.869 ns against 0.8 ns); its three
attempts are in the [design-failure notes](doc/design_failures.rst), and it
stays open until the core is assembled and the SA_Q runs from the tiers to
the hold row are drawn. The lowest VDDP of the macro run is 1243.6 mV at ff
1.32 V 85 C, a dip of 76 mV on the precharge peak against the 80 mV by which
the cell benches lower their wordline. Other
figures of the same run, the planted faults, the testbenches with their run
times, and the crossings are in [doc/verification.rst](doc/verification.rst);
the drawn blocks with their areas and pictures in
[doc/layout.rst](doc/layout.rst).

## Setup and use

Two commands do all the setup on a fresh machine with the tools below:

```
make        # builds the netlists, draws every block, runs the flow, then the macro testbench at typical, printing its figures
make test   # the same builds, the rule script, tcltest, then `signoff run` whole on every configuration in signoff/
```

`make test` runs the configurations side by side and shows each line of
their logs as it comes, prefixed by the configuration's name; the whole
logs stay in `build/logs/`. On a fresh clone of revision cc48f8e (the
circuit of 17cbd74) with an empty HOME, `make` took 23 min 37 s, run beside
a whole `.ci/run` on the same 8 cores, ended with exit status 0 and printed
the macro's rows at tt with sae_to_output shown as missed. The whole of `.ci/run` took 135 min on 8
cores for revision 17cbd74, far over the 30 minutes that CI aims at; the
macro run at ss 1.08 V 0 C alone took 119 min of it, because with the
wake-up gating in the control block the simulator's matrix factors fill in
ten times more there and its operating point iterates longer, for a reason
in the circuit not yet found;
[doc/verification.rst](doc/verification.rst) gives each testbench's time.

The project needs these tools of the machine, none of which it builds:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with its Icarus bridge (ivlng) | every simulation, through `signoff`; d_cosim of ps_pmseq in the sleep testbench |
| Icarus Verilog (iverilog, vvp) | the model, the sequencer's testbenches, the co-simulated sequencer |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys, OpenROAD and OpenSTA | ps_pmseq through the kit's stock flow (`make flow`) and its timing at the slow and fast corners |
| xschem | netlists of the leaf cells |
| Magic | draws every block from its Tcl script, and reads them for the rule script |
| Magic, netgen, KLayout | the checks of the drawn blocks that `signoff` runs |
| `$PYTHON_EXE` with the klayout module, gnuplot | the plots (`make plots`); CI does not run them |
| Tcl 8.6 with tcltest | the N-curve extractor, the model's block-run script, the sequencer and sweep scripts, the array generator, the rule script, the build check, the power script and their tests |
| IHP SG13G2 under `$PDK_ROOT` | device models, standard cells, xschem symbols and Magic's device generators |

`.ci/run` checks these, installs the distribution's packages it needs, runs
the build check (`tools/buildcheck.tcl`: make's dry run must consider every
built file that the macro's configuration reads for `make`, and that any
configuration reads for `make test`), and calls `make test`. Open items are listed in `signoff/pending`, which CI
prints; while any row stands there the verdict is SIGNOFF OPEN, not a
sign-off.

Outside CI: `make -j2 twake` (t_wake at ss and sf), `make timing` (setup and
hold at ss and ff), `make noise`, `make model-records`, `make power` (active
power by block at tt), `make plots` and `make -j3 crossings`. Their results
are in the datasheet, in [doc/verification.rst](doc/verification.rst) and in
[doc/crossings.rst](doc/crossings.rst). The figures of `make timing` are from
an earlier revision and fail on this one: the datasheet marks the setup and
hold of A, WE and D as not characterised and states the failing cases.


## Documents

| document | contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | pins, cycle, power modes, timing, power, offset, N-curves, the model |
| [doc/layout.rst](doc/layout.rst) | the drawn blocks: arrangement, pins, areas, pictures, rule-script figures |
| [doc/verification.rst](doc/verification.rst) | testbenches, planted faults, run times, offsets over 100 samples, crossings |
| [doc/crossings.rst](doc/crossings.rst) | every figure at the crossings of the ranges that the corners leave out |
| [doc/design_review.rst](doc/design_review.rst) | the reviews of the plan and of each landing, with the run that covers each case |
| [doc/design_failures.rst](doc/design_failures.rst) | each design failure met, its cause and its fix |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics |
| `netlist/` | levels above the leaves in SPICE (ps_colslice, ps_bittile, ps_array, ps_rowdec, ps_ctrl, ps_vddp, ps_qholdrow, ps_core); `ps_array.sp` and `ps_array_preload.inc` are typed out by `ps_array.tcl`, the other levels are edited directly |
| `layout/` | Magic Tcl scripts, one a drawn block; `devices.tcl` holds the shared drawing procedures, `ps_gates.tcl` the gate cells of the row decoder and the control block, `ps_bitcell.tcl` the bitcell and its tie strap |
| `rtl/` | ps_pmseq in SystemVerilog, its reset test, self-check and bench around the model, and the wrapper that d_cosim runs |
| `flow/` | the stock flow's configuration and constraints for ps_pmseq, and `run.tcl`, which runs the flow and writes the routed netlist as Verilog and as SPICE of kit cells |
| `model/` | the real-number SystemVerilog model of ps_core and its Icarus benches |
| `benches/` | ngspice testbenches; the checks and figures of the macro, decode, sleep and slice testbenches are in their `.inc` files, the model's block runs are `model_*.sp` |
| `tools/` | the N-curve extractor, the model bench `model.tcl`, the sequencer benches `seq_sim.tcl` and `seq_flow.tcl`, the t_wake sweep, the rule script `kitrules.tcl`, the build check `buildcheck.tcl`, the power bench `power.tcl`, the plot scripts |
| `tests/` | tcltest of every script and testbench check, fed synthetic waveforms, logs and small layouts of known answer; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro and of each drawn block, the locked limits, the list of open items |
| `crossings/`, `sweeps/` | configurations used only by `make crossings` and `make twake` |
| `doc/` | the documents above and their pictures |
