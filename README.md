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
                  |  ps_array: 16 x 16 ps_bitcell on VDD, drawn                |
                  |  ps_colslice x16, drawn: ps_precharge, ps_wdrv,            |
                  |    ps_senseamp (PMOS isolation, StrongARM, SR latch)       |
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

Three blocks are drawn: the column slice (precharge, write driver, sense
amplifier), the bitcell, inside a bit tile that holds its ties, and the 16
by 16 array. Every testbench simulates the drawn blocks in it as their Magic
extractions (wiring capacitance, no wiring resistance): the macro, decode
and sleep benches the extracted array and slice, the offset, model and
slice benches the extracted slice with a tier-3 bitline load, and the cell
benches (ncurve, wmargin) the extracted tile. The other blocks are simulated
from their xschem schematics with kit junction areas, ps_pmseq as its routed
netlist in kit standard-cell transistors and, in the sleep testbench, as its
RTL co-simulated in Icarus; ps_core types the wiring between blocks from
the floorplan. The view column says which drawn blocks are in each row's
run: "array + slice" means the extracted array and slice, "slice" the
extracted slice alone, "tile" the extracted bit tile, "model" the
real-number model, "logic" an Icarus run or the flow. All figures are from
ngspice 45, Icarus and OpenSTA through `signoff`, in the whole sign-off run
(`make test`) of this revision in `.ci/run` on a clean clone, which ended
SIGNOFF PASS for periphsense, ps_colslice, ps_bittile and ps_array.
`signoff` labels every row of the periphsense configuration "met on the
schematic", although the netlists of the drawn blocks that it simulates
there are Magic extractions; the view column below follows the netlists. A
mismatch row gives the statistic over 30 fixed-seed samples at each corner.

| row | limit | figure | worst corner | view |
|---|---|---|---|---|
| function_typical | 0 wrong bits at tt | 0 | tt | array + slice |
| function | 0 wrong bits at every corner | 0 at all five corners | - | array + slice |
| bitline_split | at least 120 mV (ss, sf, fs) | 962.6 mV | sf | array + slice |
| bitline_split_low_supply | at least 120 mV (tt, ff at 1.08 V) | 956.6 mV | ff, 1.08 V | array + slice |
| read_access_cold | at most 8 ns | 7.12 ns | ss, 0 C | array + slice |
| read_access_hot | at most 8 ns | 7.13 ns | ss, 85 C | array + slice |
| active_power | at most 600 uW | 400.0 uW | tt | array + slice |
| sae_to_output (stretch) | at most 0.8 ns | 0.883 ns, **not met** (in signoff/pending) | tt | array + slice |
| bitline_fall (own row) | t_half at most 0.3 ns at tt, worse of columns 0 and 15 | 0.289 ns (column 15; column 0 0.203 ns) | tt | array + slice |
| offset_sigma | sigma at most 10 mV | 5.82 mV (4.59 to 5.82 over the corners) | ff | slice |
| offset_sigma_stretch (stretch) | sigma at most 6 mV | 5.82 mV | ff | slice |
| offset_nominal (own row) | within +-1.5 mV with no mismatch | -0.625 mV (-0.625 to +0.125 over the corners) | ss | slice |
| read_svnm | mean - 3 sigma at least 100 mV | 319.5 mV | fs | tile |
| write_trip_current | mean + 3 sigma at most -5 uA | -12.3 uA | ss | tile |
| write_margin (own row) | mean - 3 sigma at least 50 mV | 88.1 mV | sf | tile |
| wake_read | 1 (right), PD released 3.0 ns before the rise | 1 at all five corners | - | array + slice, ps_pmseq co-simulated |
| wake_q_held (own row) | 1 (kept) | 1 at all five corners | - | array + slice, ps_pmseq co-simulated |
| entry_blocks_access (own row) | 1 (right) | 1 at all five corners | - | array + slice, ps_pmseq co-simulated |
| powerdown_current | at most 2 uA | 1.420 uA | ff | array + slice, routed ps_pmseq in transistors |
| powerdown_retention | 1 (all retained) | 1 | ff | array + slice |
| decode_all_words (own row) | 0 wrong bits | 0 | tt | array + slice |
| model_split | at most 10 % | 1.85 % | tt | model against one tier-3 column with the slice |
| model_t_half (own row) | at most 10 % | 4.85 % | tt | model against one tier-3 column with the slice |
| model_slope (own row) | at most 10 % | 0.65 % | tt | model against one tier-3 column with the slice |
| sequencer_bench | 0 failures | 0 | - | logic (Icarus, RTL and routed netlist, with the model) |
| sequencer_reset | 0 unknown outputs | 0 | - | logic (Icarus, RTL and routed netlist) |
| sequencer_route | 0 routing violations | 0 | - | logic (stock flow) |
| sequencer_setup | slack at least 0 | 0.473 ns | slow Liberty, 5 % derate | logic (OpenSTA, flow's parasitics) |
| sequencer_hold | slack at least 0 | 0.160 ns | slow Liberty, 5 % derate | logic (OpenSTA, flow's parasitics) |
| sequencer_clock_pin, sequencer_clock_gate (own rows) | one cell pin on CLK, a plain AND2 or NAND2 | 1 pin, sg13g2_and2_1 | - | logic (routed netlist) |
| slice_decision (ps_colslice) | 0 wrong decisions | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | slice |
| read_current (ps_bittile, own row) | at least 44 uA | 50.27 uA (50.27 to 131.83) | ss 1.08 V 0 C | tile |
| array_read (ps_array, own row) | 0 wrong bits or lost cells | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | array, schematic slices |
| DRC and LVS of ps_colslice, ps_bittile, ps_array | clean | 0 DRC errors, LVS match (1536 devices in the array) | - | layout |

Stretch rows are printed and gate nothing. `signoff/pending` holds one
line: the stretch row sae_to_output, which read 0.759 ns before ps_core
typed its wiring and the macro simulated the extracted array, and now
misses by 83 ps. `signoff` does not accept a pending row under the row's
own key for a stretch row (nothing fails under it), so the line has a key
of the project's own. The design-failure notes give three attempts; the
best, hold latches beside their slices, reads 0.841 ns.

Other figures of the same run with no limit of their own: the lowest VDDP is
1246 mV at ff 1.32 V (a dip of 74 mV on the precharge peak, still inside the
80 mV by which the cell benches lower their wordline); t_half on column 15
is 0.218 to 0.482 ns over the corners (ss 85 C the slowest), against 0.153
to 0.340 ns on column 0; the bitline slope over its first 100 mV is -1562
to -3563 mV/ns on column 0; SAE to Q is 1.452 ns at ss 85 C. The wake-up
read is right at every corner.

### Offset over 100 samples

Thirty samples read a sigma within roughly 0.74 to 1.26 of the true one, so
the offset bench was also run with 100 samples at tt and ff (`signoff sim
signoff/periphsense.toml offset --corner tt --samples 100`, and the same at
ff), on the extracted slice of an earlier revision, before the array was
drawn and with the slice's bitlines loaded by 26 um of Metal2 instead of the
tier-3 run: 4.72 mV at tt and 5.66 mV at ff, against 5.01 and 5.81 mV over
30 samples in that revision's whole run (5.02 and 5.82 mV in this one). The
100-sample runs were not repeated with the tier-3 load. The plan aimed the drawn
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

### Bitcell and array

![corner of ps_array](doc/ps_array.png)

The bitcell (`layout/ps_bitcell.tcl`) is 2.40 by 2.57 um (6.17 um2), with
the schematic's sizes (pull-down 0.70, pass gate 0.32, pull-up 0.30, L 0.13
um); four columns fill the slice's width, so the 16 slices still stand in
four tiers. It tiles mirrored in x and y; BL and BLB run on Metal2, the
wordline's poly is contacted in every cell to a Metal3 strap, VSS is a
Metal3 rail and VDD a Metal1 rail shared by mirrored rows. The n-well runs
along the rows, so the well and substrate ties sit in a tie column 0.95 um
wide at each end of every row (the plan's strap rows do not fit a 2.4 um
cell; see the design review). The array (`layout/ps_array.tcl`) is 40.30 by
41.50 um (1672.45 um2); the picture shows its lower left corner with the
tie column. The bit tile (cell and ties, 11.43 um2) and the array each pass
DRC and LVS in their own configurations, with one row each: read_current
of the tile's cell, at least 44 uA (50.27 uA at ss 1.08 V 0 C), and array_read, words 0 and 15
read through columns 0 and 15 of the extracted array with no wrong output
and no lost cell (0 at every corner). The rule script's worst LU.b distance is 2.96 um
in the tile and 19.61 um in the array (limit 20 um).

Extracted wiring (Magic, signoff's extraction of ps_array) against the
typed loads it replaced:

| net | extracted | typed before |
|---|---|---|
| bitline, edge columns (BL0, BL15) | 9.32, 9.31 fF | 5.12 fF |
| bitline, inner column (BL7) | 8.65 fF | 5.12 fF |
| wordline, edge rows (WL0, WL15) | 12.02 fF | 7.68 fF |
| wordline, inner rows (WL7, WL8) | 14.24 fF | 7.68 fF |

With the drawn array, column 15's bitline (tier 3) first fell to vdd/2 in
0.344 ns at tt, past bitline_fall; the passing bitlines now spread over
each slice's width and the wordline driver's pull-up is 4.0 um, and the
design-failure notes give the attempts.

### Crossings

Each block's shortest testbench was run once at the crossings of the supply,
temperature and passive ranges that the five corners leave out (`make -j3
crossings`, outside CI, on an earlier revision with the extracted slice and
the schematic array; only the cell benches were rerun since, on the
extracted tile). Every figure, with the run, is in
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
timed at the flow's slow and fast Liberty corners. Once the cell was drawn, the ncurve and wmargin
benches were rerun at the four crossings on the extracted tile and met
every row; the lowest write margin there is 119.2 mV, at ss 1.08 V 0 C with
fast passives.

### Planted faults

Each fault is a patch in `tests/faults/` that the fault check of the whole
run applies to a copy of the project. Figures from the same whole run:

| fault | slip | caught by |
|---|---|---|
| wlen_clamp_polarity | the wordline-enable gate of ps_phase takes CLAMP for CLAMP_N | function_typical: 72 wrong bits at tt |
| inp_stub | the inp drop of the drawn slice runs 1 um past its via | offset_nominal: -9.6 to -13.4 mV over the five corners |
| wldrv_pullup_length | the wordline driver's pull-up is drawn 1.3 um long, not 0.13 um; with the earlier 2.0 um pull-up it moved the model's t_half from 0.178 to 0.438 ns, and the model still agreed with the column | bitline_fall: 0.510 ns at tt |
| precharge_clk | the precharge gate of ps_phase takes CLK for CLK_N; every word still reads right | bitline_fall: 0.731 ns at tt |
| pmseq_sync_reset | the clamp flop of ps_pmseq takes RST_N as a synchronous reset | sequencer_reset: 3842 unknown output samples |
| bitcell_pulldown_width (ps_bittile) | the bitcell's pull-downs are drawn at the pass gate's width, 0.32 um, in the cell script and the schematic alike, so DRC and LVS still pass | read_current (ps_bittile): 35.2 uA at ss 1.08 V 0 C |

The model figures of wldrv_pullup_length are from the model bench at tt on a
patched copy of an earlier revision, with the wordline driver's earlier 2.0
um pull-up and the schematic array (`signoff sim signoff/periphsense.toml
model --corner tt`), outside the whole run; they were not rerun with the
drawn array and the 4.0 um pull-up. The ps_bittile fault runs in that
block's own configuration.

## Setup and use

Two commands do all the setup on a fresh machine with the tools below:

```
make        # builds the netlists, draws the slice, tile and array, runs the flow, then the macro testbench at typical, printing its figures
make test   # the same builds, the rule script, tcltest, then `signoff run` whole on every configuration in signoff/
```

On a fresh clone of this revision with an empty HOME, `make` took 7 min 42
s (the flow about 40 s of it) and printed the macro's rows at tt, with
sae_to_output shown as missed; `make test` is the whole run below.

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
| macro | ps_core for 9 cycles from 16 stored words: checkerboard to word 0 and its inverse to word 15 with write-through checks, reads of 0, 15, 0, 15 (the address for the third read changes at the CLK fall), read of 0, write of its inverse to 0, read of 0; the bitline's fall of the first read on columns 0 (tier 0) and 15 (tier 3) | function_typical, function, bitline_split, bitline_split_low_supply, read_access_cold, read_access_hot, active_power, sae_to_output, bitline_fall |
| decode | ps_core with 16 distinct words stored by .ic, read back at all 16 addresses | decode_all_words |
| offset | ps_colslice with 16 idle cells, the drawn array's bitline wiring and the run to tier 3 on its bitlines, a 9-step search of the flipping split from each history, one mismatch sample a run, and one run with no mismatch | offset_sigma, offset_sigma_stretch, offset_nominal |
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
| macro | 8 | 7.2 to 8.0 min, and 14.8 min at ff 1.08 V |
| sleep | 5 | 10.4 to 11.0 min |
| decode | 1 | 12.8 min |
| model | 1 | 2.2 min |
| seq_sim, seq_flow | 1 each | 66 s and under 1 s |
| offset | 155 | 13 to 25 s, 15 s on average |
| ncurve, wmargin | 150 each | under 1 s |
| array (ps_array) | 3 | 62 to 76 s |
| bittile (ps_bittile) | 3 | under 1 s |
| planted faults | 6 | 7.2 min for the five of periphsense together, 4 s for the tile's |

The whole of `.ci/run` took 35 min 34 s on a clean clone of this revision
on 8 cores (205 CPU-minutes), with SIGNOFF PASS for all four
configurations; `make test` took 35 min 33 s of it. This is over the 30
minutes that CI aims at. A second whole run, on a clean clone of the last
revision in a folder with no shared lock beside it (so the lock check was
not applicable), took 36 min 15 s with the same figures and verdicts.
Before the array was drawn the whole run took 25
min 30 s (152 CPU-minutes). The extracted array made each macro, sleep and
decode run slower (sleep 6.6 to 7.5 min became 10.4 to 11.0 min, decode 8.6
min became 12.8 min), and the planted faults that run the macro at tt
follow the spec rows. A macro run at tt with the extracted array, timed
before the swap, took 8.2 min. The decode run is still on the critical
path: it starts only after the macro and sleep runs, although its bench
now stands first in the configuration. An earlier whole run of the same
design took 38 min 2 s and failed, because the macro's operating point at
ss took 13 minutes in gmin stepping and the run passed its 20 minutes; the
bench now uses source stepping. The stock flow of ps_pmseq takes about 40
s. Outside CI, the t_wake sweep (`make -j2 twake`, 14 runs) took about 25
min, the setup and hold sweep (`make timing`) 10 min, `make plots` 12.5 min
and `make model-records` 3 min, all before the array was drawn; `make power`
took about 10 minutes.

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
