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
 | kit cells,  |  |  ps_inlatch x21 (open while CLK and WLEN are low)          |
 | stock flow, |  |  PD latch (open while CLK is low) -> ACCESS                |
 | on VDD      |  |  ps_phase: CLK, CLAMP, ACCESS -> WLEN, PRE_N, SAE, LE      |
 |             |  |  ps_qhold x16 and hold control on VDD                      |
 |  HDR_OFF ---+->|  ps_header: VDD -> VDDP, off while HDR_OFF is high         |
 |  CLAMP -----+->|  ps_wlclamp x16 (NMOS, gate CLAMP on VDD)                  |
 +-------------+  |  ps_rowdec: 2 x (2 to 4) predecode, NAND3 and driver a row |
                  |  ps_array: 16 x 16 ps_bitcell on VDD                       |
                  |  ps_colslice x16: ps_precharge, ps_wdrv, ps_senseamp       |
                  |                   (PMOS isolation, StrongARM, SR latch)    |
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

The column slice (precharge, write driver, sense amplifier) is drawn, and
every testbench of the macro simulates its extracted netlist (Magic, with
wiring capacitance and no wiring resistance). The other blocks are simulated
from their xschem schematics with kit junction areas, ps_pmseq as its routed
netlist in kit standard-cell transistors and, in the sleep testbench, as its
RTL co-simulated in Icarus. The view column says which applies: "extracted
slice" means a bench with the slice as extracted, "schematic" a bench with no
drawn block in it, "model" the real-number model, "logic" an Icarus run or
the flow. All figures are from ngspice 45, Icarus and OpenSTA through
`signoff`, in the whole sign-off run (`make test`) of this revision in
`.ci/run` on a clean clone, which ended SIGNOFF PASS for periphsense and for
ps_colslice. `signoff` labels every row of the periphsense configuration
"met on the schematic", although the netlist of ps_colslice that it
simulates there is the Magic extraction; the view column below follows the
netlist. A mismatch row gives the statistic over 30
fixed-seed samples at each corner.

| row | limit | figure | worst corner | view |
|---|---|---|---|---|
| function_typical | 0 wrong bits at tt | 0 | tt | extracted slice |
| function | 0 wrong bits at every corner | 0 at all five corners | - | extracted slice |
| bitline_split | at least 120 mV (ss, sf, fs) | 1057.7 mV | sf | extracted slice |
| bitline_split_low_supply | at least 120 mV (tt, ff at 1.08 V) | 1048.3 mV | ff, 1.08 V | extracted slice |
| read_access_cold | at most 8 ns | 6.91 ns | ss, 0 C | extracted slice |
| read_access_hot | at most 8 ns | 6.92 ns | ss, 85 C | extracted slice |
| active_power | at most 600 uW | 353.5 uW | tt | extracted slice |
| sae_to_output (stretch) | at most 0.8 ns | 0.759 ns | tt | extracted slice |
| bitline_fall (own row) | t_half at most 0.3 ns at tt | 0.192 ns | tt | extracted slice |
| offset_sigma | sigma at most 10 mV | 5.81 mV (4.59 to 5.81 over the corners) | ff | extracted slice |
| offset_sigma_stretch (stretch) | sigma at most 6 mV | 5.81 mV | ff | extracted slice |
| offset_nominal (own row) | within +-1.5 mV with no mismatch | -0.625 mV (-0.625 to +0.125 over the corners) | ss | extracted slice |
| read_svnm | mean - 3 sigma at least 100 mV | 318.6 mV | fs | schematic |
| write_trip_current | mean + 3 sigma at most -5 uA | -12.1 uA | ss | schematic |
| write_margin (own row) | mean - 3 sigma at least 50 mV | 78.4 mV | sf | schematic |
| wake_read | 1 (right), PD released 3.0 ns before the rise | 1 at all five corners | - | extracted slice, ps_pmseq co-simulated |
| wake_q_held (own row) | 1 (kept) | 1 at all five corners | - | extracted slice, ps_pmseq co-simulated |
| entry_blocks_access (own row) | 1 (right) | 1 at all five corners | - | extracted slice, ps_pmseq co-simulated |
| powerdown_current | at most 2 uA | 1.411 uA, of which ps_pmseq 0.150 uA | ff | extracted slice, routed ps_pmseq in transistors |
| powerdown_retention | 1 (all retained) | 1 | ff | extracted slice |
| decode_all_words (own row) | 0 wrong bits | 0 | tt | extracted slice |
| model_split | at most 10 % | 3.03 % (model 1195 mV, column 1160 mV) | tt | model against one column with the extracted slice |
| model_t_half (own row) | at most 10 % | 7.56 % (model 0.178 ns, column 0.192 ns) | tt | model against one column with the extracted slice |
| model_slope (own row) | at most 10 % | 2.63 % (model -2277 mV/ns, column -2339 mV/ns) | tt | model against one column with the extracted slice |
| sequencer_bench | 0 failures | 0 | - | logic (Icarus, RTL and routed netlist, with the model) |
| sequencer_reset | 0 unknown outputs | 0 | - | logic (Icarus, RTL and routed netlist) |
| sequencer_route | 0 routing violations | 0 | - | logic (stock flow) |
| sequencer_setup | slack at least 0 | 0.473 ns | slow Liberty, 5 % derate | logic (OpenSTA, flow's parasitics) |
| sequencer_hold | slack at least 0 | 0.160 ns | slow Liberty, 5 % derate | logic (OpenSTA, flow's parasitics) |
| sequencer_clock_pin, sequencer_clock_gate (own rows) | one cell pin on CLK, a plain AND2 or NAND2 | 1 pin, sg13g2_and2_1 | - | logic (routed netlist) |
| slice_decision (ps_colslice) | 0 wrong decisions | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | extracted slice |
| DRC and LVS of ps_colslice | clean | 0 DRC errors, LVS match | - | layout |

Stretch rows are printed and gate nothing. `signoff/pending` holds no row: every row, part and planted fault of the specification is built and met.

Other figures of the same run with no limit of their own: the lowest VDDP is 1254 mV at ff 1.32 V (a dip of 66 mV on the
precharge peak); t_half is 0.141 to 0.320 ns over the corners (ss 85 C the
slowest) and the bitline slope over its first 100 mV -1435 to -3133 mV/ns;
SAE to Q is 1.249 ns at ss. At the wake-up rise, with PD released 3.0 ns
before it, VDDP is within 20 mV of vdd at every corner, but the bitlines and
the amplifier inputs are still charging at the slow corners (BL0 at 964 mV
at ss, the amplifier inputs at 241 and 158 mV at fs); they finish through
the open isolation in the high phase, and the wake-up read is right at every
corner.

### Offset over 100 samples

Thirty samples read a sigma within roughly 0.74 to 1.26 of the true one, so
the offset bench was also run with 100 samples at tt and ff (`signoff sim
signoff/periphsense.toml offset --corner tt --samples 100`, and the same at
ff), on the extracted slice: 4.72 mV at tt and 5.66 mV at ff, against 5.01 and
5.81 mV over 30 samples in the whole run. The plan aimed the drawn
pair at 4.5 mV or less at ff, which is not reached; the binding 10 mV holds
with margin, and the 6 mV stretch row holds over 30 samples. The histogram of
the tt run is in the datasheet.

### Column slice

![ps_colslice layout](doc/ps_colslice.png)

The slice is 9.6 by 20.6 um (197.76 um2). Its width is four column pitches of
2.4 um, so the 16 slices tile the 16 columns in four tiers of four, and with
the 4:1 column mux of later work one slice serves four columns.
`layout/ps_colslice.tcl` draws it with the kit's device generators. The input
pair is two columns of two fingers each, every input taking opposite corners,
with dummy poly around it. Each crossing of the two sides of the amplifier
swaps levels at the centre line, so both sides see the same neighbours; the
systematic offset this leaves is the own row offset_nominal. Its sign-off as a
drawn block, `signoff/ps_colslice.toml`, checks DRC and LVS and decides a 120
mV split four times, alternating sign, at tt, at ss 1.08 V 0 C and at ff 1.32
V 85 C (row slice_decision). The project's own rule script,
`tools/kitrules.tcl`, measures LU.b and the wide-line spaces on the drawn
slice (`make kitrules`). Its worst LU.b distance is 6.53 um (limit 20 um) and
its worst Metal1 space beside a wide line 0.25 um (limit 0.22 um); no line on
Metal2 or Metal3 is wide enough for the wide-line rule, and Metal4 to
TopMetal2 are not drawn.

### Crossings

Each block's shortest testbench was run once at the crossings of the supply,
temperature and passive ranges that the five corners leave out (`make -j3
crossings`, outside CI). Every figure, with the run, is in
[doc/crossings.rst](doc/crossings.rst). The crossings are ff at 1.08 V 85 C,
ff at 1.32 V 0 C, ss 1.08 V 0 C with the kit's resistors, capacitors and HBTs
at their fast end, and ff 1.32 V 85 C with them at their slow end. Every row
met its limit at every crossing, except SAE to Q at ss 1.08 V 0 C (1.243 ns),
whose stretch limit is judged at tt alone. The sleep run at ss with fast
passives ran twice, because `signoff` set aside its first power-down current
(0.0020 uA) as a unit mistake; the table says why. The lowest offset margin is at ff
1.32 V 85 C with slow passives, 5.81 mV over 30 samples against the 6 mV
stretch row, and the deepest VDDP dip is 67 mV at ff 1.32 V 0 C. Once
ps_pmseq was in the sleep bench, that bench was run again at the four
crossings and met every row; the highest power-down current there is 1.419
uA, at ff 1.32 V 85 C with slow passives. The model and the sequencer have
no crossing of their own: the model's rows are at tt, and the sequencer is
timed at the flow's slow and fast Liberty corners.

### Planted faults

Each fault is a patch in `tests/faults/` that the fault check of the whole
run applies to a copy of the project. Figures from the same whole run:

| fault | slip | caught by |
|---|---|---|
| wlen_clamp_polarity | the wordline-enable gate of ps_phase takes CLAMP for CLAMP_N | function_typical: 72 wrong bits at tt |
| inp_stub | the inp drop of the drawn slice runs 1 um past its via | offset_nominal: -9.6 to -13.4 mV over the five corners |
| wldrv_pullup_length | the wordline driver's pull-up is drawn 1.3 um long, not 0.13 um; it moves the model's t_half from 0.178 to 0.438 ns, and the model still agrees with the column | bitline_fall: 0.445 ns at tt |
| precharge_clk | the precharge gate of ps_phase takes CLK for CLK_N; every word still reads right | bitline_fall: 0.691 ns at tt |
| pmseq_sync_reset | the clamp flop of ps_pmseq takes RST_N as a synchronous reset | sequencer_reset: 3842 unknown output samples |

The model figures of wldrv_pullup_length are from the model bench at tt on a
patched copy (`signoff sim signoff/periphsense.toml model --corner tt`), outside
the whole run.

## Setup and use

Two commands do all the setup on a fresh machine with the tools below:

```
make        # builds the netlists, draws the slice, tile and array, runs the flow, then the macro testbench at typical, printing its figures
make test   # the same builds, the rule script, tcltest, then `signoff run` whole on every configuration in signoff/
```

The project needs these tools of the machine, none of which it builds:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with its Icarus bridge (ivlng) | every simulation, through `signoff`; d_cosim of ps_pmseq in the sleep testbench |
| Icarus Verilog (iverilog, vvp) | the model, the sequencer's testbenches, the co-simulated sequencer |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys, OpenROAD and OpenSTA | ps_pmseq through the kit's stock flow (`make flow`) and its timing at the slow and fast corners |
| xschem | netlists of the leaf cells |
| Magic | draws the column slice, the bit tile and the array from their Tcl scripts, and reads them for the rule script |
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
power by block at tt), `make plots` and `make -j3 crossings`. Their results are in the datasheet and in
[doc/crossings.rst](doc/crossings.rst).

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, always on |
| CLK | in | 100 MHz, 50 % duty; an access starts on the rising edge |
| A[3:0], WE, D[15:0] | in | setup and hold to the CLK rise |
| Q[15:0] | out | the word read, or written (write-through); valid after the CLK fall and held to the next one, through power-down, and after wake-up until the CLK fall of the first access |
| PD | in | power-down request, changed only while CLK is low; the access at the next rise does not start, and the one before completes |
| RST_N | in | reset of ps_pmseq, active low; puts the macro asleep |

Between ps_pmseq and ps_core, HDR_OFF (1 opens the header and cuts VDDP) and
CLAMP (1 clamps every wordline to VSS, blocks wordlines and write drivers,
and closes the Q hold latches).

## Cycle

At the CLK rise the input latches close, PRE_N rises, and WLEN (CLK and not
CLAMP and ACCESS) raises the selected wordline. In a write the write driver,
enabled by WE and WLEN, pulls BL or BLB to VSS. The split develops while CLK
is high, close to full swing with 16 cells. At the CLK fall the wordline and
write driver turn off, and SAE rises as a pulse of about 1.5 ns: the isolation
turns off, the StrongARM resolves into the SR latch, and Q follows through the
hold latch. PRE_N falls after SAE has risen, and the isolation reopens when
SAE falls, so the amplifier inputs precharge with the bitlines. The input
latches open only while CLK and WLEN are both low.

## Power modes

| event | when | what happens |
|---|---|---|
| PD rises | while CLK is low, before the rise R | the access at R-1 completes and stays on Q; no access starts at R |
| CLAMP rises | from R | Q hold latches close, wordlines are clamped |
| HDR_OFF rises | at the CLK fall after R | VDDP collapses; ps_pmseq stops its own clock |
| PD falls | while CLK is low, at least t_wake = 3.0 ns before the rise R' | HDR_OFF falls at once; VDDP and the bitlines recover |
| CLAMP falls | at R' | the access at R' is the wake-up read; Q keeps the held word until its CLK fall |
| RST_N low | at any time | CLAMP and HDR_OFF rise at once; a release with PD low acts as a PD release |

The wake-up read is right from a release 1.30 ns before R' at ss and 0.89 ns
at sf (`make -j2 twake`, extracted slice, ps_pmseq co-simulated).

## Testbenches

| testbench | what it runs | rows |
|---|---|---|
| macro | ps_core for 9 cycles from 16 stored words: checkerboard to word 0 and its inverse to word 15 with write-through checks, reads of 0, 15, 0, 15 (the address for the third read changes at the CLK fall), read of 0, write of its inverse to 0, read of 0; the bitline's fall of the first read | function_typical, function, bitline_split, bitline_split_low_supply, read_access_cold, read_access_hot, active_power, sae_to_output, bitline_fall |
| decode | ps_core with 16 distinct words stored by .ic, read back at all 16 addresses | decode_all_words |
| offset | ps_colslice with 16 idle cells on its bitlines, a 9-step search of the flipping split from each history, one mismatch sample a run, and one run with no mismatch | offset_sigma, offset_sigma_stretch, offset_nominal |
| ncurve | the extracted bit tile's read N-curve and write-trip N-curve (wordline 80 mV below vdd, below the lowest VDDP of the macro), figures by tools/ncurve.tcl | read_svnm, write_trip_current |
| wmargin | the extracted bit tile with BL ramped down from vdd over 100 ns, BLB at vdd and the wordline 80 mV below vdd; the BL voltage where Q and QB cross | write_margin |
| sleep | ps_core with ps_pmseq co-simulated (d_cosim, output stages in kit transistors) and the routed ps_pmseq in kit transistors beside it, one run: reset asleep from the collapsed state, 1 us settled with CLK stopped, twenty clock periods averaged for the power-down current, PD released 3.0 ns before the rise R', wake-up read of word 11, read of word 5, then power-down entry with a write presented and blocked | wake_read, wake_q_held, entry_blocks_access, powerdown_current, powerdown_retention |
| model | block runs at the corner (cell current against wordline and bitline voltage, bitline capacitance, row path and SAE timing, slice resolve time and offset, header and rail), the model in Icarus through the macro bench's sequence, and one column in transistors | model_split, model_t_half, model_slope |
| seq_sim | Icarus: reset test of ps_pmseq (RTL and routed netlist) with the clock running and stopped, PD low and high; its self-check; the bench around the macro model, with the model's power-mode figures from block runs at tt | sequencer_reset, sequencer_bench |
| seq_flow | the flow's routed ps_pmseq: routing violations, OpenSTA at the slow and fast Liberty corners with 5 % derate on the flow's parasitics, the cells on CLK | sequencer_route, sequencer_setup, sequencer_hold, sequencer_clock_pin, sequencer_clock_gate |
| slice | the drawn ps_colslice alone, four decisions at a 120 mV split of alternating sign with 16 cells on each bitline (`signoff/ps_colslice.toml`) | slice_decision |
| bittile | two extracted bit tiles, one holding 0 and one 1, wordline up and bitlines held at vdd; the smaller read current of the two (`signoff/ps_bittile.toml`) | read_current |
| array | the extracted array with two schematic column slices: words 0 and 15 read through columns 0 and 15 from stored words, wrong outputs and lost cells (`signoff/ps_array.toml`) | array_read |

Benches for the datasheet, outside CI and used by no row: twake
(`sweeps/twake.toml`), setup_hold, sa_noise, waveform, power and
power_split.

Run times from the same whole run, read from the creation of each run's deck
and the last write of its log, with the configurations side by side on 8
cores:

| testbench | runs | time of one run |
|---|---|---|
| macro | 8 | 4.8 to 9.3 min |
| sleep | 5 | 6.6 to 7.5 min |
| decode | 1 | 8.6 min |
| model | 1 | 2.3 min |
| seq_sim, seq_flow | 1 each | 1 min and 1 s |
| offset | 155 | about 14 s |
| ncurve, wmargin | 150 each | under 1 s |
| planted faults | 5 | 5.9 min for the five together |

The whole of `.ci/run` took 25 min 30 s on a clean clone of this revision
on 8 cores (152 CPU-minutes), against the 30 minutes that CI aims at, with
SIGNOFF PASS for both configurations; two runs of the two revisions before
it took 26 min 7 s and 26 min 12 s. Run times vary on this machine: two
earlier runs of the revision before the decode testbench took longer steps,
with the same figures, took 26 min 43 s and 31 min 15 s (156 and 180
CPU-minutes for the same runs). The decode run is on the critical path,
because its row comes after the sampled rows; it now takes 7.8 min alone at
tt instead of 9.2 min. The stock flow of ps_pmseq takes about 40 s. The t_wake
sweep (`make -j2 twake`, 14 runs) took about 25 min, the setup and hold sweep
(`make timing`) 10 min, `make plots` 12.5 min and `make model-records` 3 min.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics |
| `netlist/` | levels above the leaves in SPICE; `ps_array.sp` and `ps_array_preload.inc` are typed out by `ps_array.tcl`, the other levels are edited directly |
| `layout/` | Magic Tcl scripts: `ps_colslice.tcl` draws the column slice, `ps_bitcell.tcl` holds the procedures that draw the bitcell and its tie strap, `ps_bittile.tcl` the cell with its ties, `ps_array.tcl` the 16 by 16 array |
| `rtl/` | ps_pmseq in SystemVerilog, its reset test, self-check and bench around the model, and the wrapper that d_cosim runs |
| `flow/` | the stock flow's configuration and constraints for ps_pmseq, and `run.tcl`, which runs the flow and writes the routed netlist as Verilog and as SPICE of kit cells |
| `model/` | the real-number SystemVerilog model of ps_core and its Icarus benches |
| `benches/` | ngspice testbenches; the checks and figures of the macro, decode, sleep and slice testbenches are in their `.inc` files, the model's block runs are `model_*.sp` |
| `tools/` | the N-curve extractor, the model bench `model.tcl`, the sequencer benches `seq_sim.tcl` and `seq_flow.tcl`, the t_wake sweep, the rule script `kitrules.tcl`, the build check `buildcheck.tcl`, the power bench `power.tcl`, the plot scripts |
| `tests/` | tcltest of every script and testbench check, fed synthetic waveforms, logs and small layouts of known answer; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro and of the drawn slice, tile and array, the locked limits, the list of open items |
| `crossings/`, `sweeps/` | configurations used only by `make crossings` and `make twake` |
| `doc/` | datasheet, design review table, design-failure notes, crossings table, plots |
