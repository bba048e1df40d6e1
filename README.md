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
 CLK  A[3:0]  WE  D[15:0]  PD   HDR_OFF  CLAMP                       Q[15:0]
  |     |     |     |      |      |        |                            ^
 +v-----v-----v-----v------v------v--------v----------------------------+-----+
 | ps_core                                                                    |
 |  ps_inlatch x21 (open while CLK and WLEN are low)    ps_qhold x16 on VDD   |
 |  PD latch (open while CLK is low) -> ACCESS          hold control on VDD   |
 |  ps_phase: CLK, CLAMP, ACCESS -> WLEN, PRE_N, SAE, LE                      |
 |  ps_header: VDD -> VDDP, off while HDR_OFF is high                         |
 |  ps_rowdec: 2 x (2 to 4) predecode, NAND3 and driver a row                 |
 |  ps_wlclamp x16 (NMOS, gate CLAMP on VDD)                                  |
 |  ps_array: 16 x 16 ps_bitcell on VDD                                       |
 |  ps_colslice x16: ps_precharge, ps_wdrv, ps_senseamp                       |
 |                   (PMOS isolation, StrongARM, SR latch)                    |
 +----------------------------------------------------------------------------+
```

The power-mode sequencer ps_pmseq, which will drive HDR_OFF and CLAMP from PD
and RST_N, is not built yet. Until it is, the testbenches drive HDR_OFF and
CLAMP through 1 kOhm with 100 ps edges, in the order of the power-mode table
below.

## Results

The column slice (precharge, write driver, sense amplifier) is drawn, and
every testbench of the macro simulates its extracted netlist (Magic, with
wiring capacitance and no wiring resistance). The other blocks are simulated
from their xschem schematics with kit junction areas. The view column says
which applies to the figure: "extracted slice" means the macro or the slice
bench with the slice as extracted, "schematic" a bench with no drawn block in
it. All figures are from ngspice 45 through `signoff`, in the whole sign-off
run (`make test`) of this revision in `.ci/run` on a clean clone, which ended
SIGNOFF OPEN for periphsense, failing only on the items listed in
`signoff/pending`, and SIGNOFF PASS for ps_colslice. `signoff` labels every
row of the periphsense configuration "met on the schematic", although the
netlist of ps_colslice that it simulates there is the Magic extraction (the
run's netlists/ps_colslice.spice starts "extracted by Magic" and carries the
wiring capacitors); the view column below follows the netlist. A mismatch row
gives the statistic over 30 fixed-seed samples at each corner.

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
| offset_sigma | sigma at most 10 mV | 5.81 mV (4.59 to 5.81 over the corners) | ff | extracted slice |
| offset_sigma_stretch (stretch) | sigma at most 6 mV | 5.81 mV | ff | extracted slice |
| offset_nominal (own row) | within +-1.5 mV with no mismatch | -0.625 mV (-0.625 to +0.125 over the corners) | ss | extracted slice |
| read_svnm | mean - 3 sigma at least 100 mV | 318.6 mV | fs | schematic |
| write_trip_current | mean + 3 sigma at most -5 uA | -12.1 uA | ss | schematic |
| write_margin (own row) | mean - 3 sigma at least 50 mV | 78.4 mV | sf | schematic |
| wake_read | 1 (right) | 1 at all five corners | - | extracted slice |
| powerdown_current | at most 2 uA | 1.26 uA | ff | extracted slice |
| powerdown_retention | 1 (all retained) | 1 | ff | extracted slice |
| model_split | at most 10 % | not built yet | - | - |
| sequencer_bench, sequencer_reset, sequencer_route, sequencer_setup, sequencer_hold | 0 failures, 0 unknown, 0 violations, slack at least 0 | not built yet | - | - |
| decode_all_words (own row) | 0 wrong bits | 0 | tt | extracted slice |
| wake_q_held (own row) | 1 (kept) | 1 at all five corners | - | extracted slice |
| entry_blocks_access (own row) | 1 (right) | 1 at all five corners | - | extracted slice |
| slice_decision (ps_colslice) | 0 wrong decisions | 0 at tt, ss 1.08 V 0 C and ff 1.32 V 85 C | - | extracted slice |
| DRC and LVS of ps_colslice | clean | 0 DRC errors, LVS match | - | layout |

Stretch rows are printed and gate nothing. The rows model_split and the five
sequencer rows are not built yet and stand in `signoff/pending`, with the
power-down release sweep for t_wake, the sequencer, the model and the
datasheet.

Other figures of the same run with no limit of their own: the lowest VDDP is
1254.2 mV at ff 1.32 V (a dip of 65.8 mV on the precharge peak), the bitline
slope 0.5 ns after the wordline rises is -230.6 mV/ns at tt, and SAE to Q is
1.249 ns at ss. At the wake edge VDDP, the bitlines and the amplifier inputs
are within 1 mV of vdd at every corner.

### Offset over 100 samples

Thirty samples read a sigma within roughly 0.74 to 1.26 of the true one, so
the offset bench was also run once with 100 samples at tt and ff (`signoff sim
signoff/periphsense.toml offset --corner tt --samples 100`, and the same at
ff), on the extracted slice:

| corner | sigma, 100 samples | sigma, 30 samples (whole run) | offset with no mismatch |
|---|---|---|---|
| tt | 4.72 mV | 5.01 mV | -0.125 mV |
| ff | 5.66 mV | 5.81 mV | +0.125 mV |

The plan aimed the drawn pair at 4.5 mV or less at ff. The extracted slice
reads 5.66 mV there over 100 samples, so that aim is not reached; the binding
10 mV holds with margin, and the 6 mV stretch row holds by 0.2 mV over 30
samples (5.81 mV at ff, the same at ff with slow passives in the crossings).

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
stretch row, and the deepest VDDP dip is 67 mV at ff 1.32 V 0 C.

### Planted faults

Each fault is a patch in `tests/faults/` that the fault check of the whole
run applies to a copy of the project. Figures from the same whole run:

| fault | slip | caught by |
|---|---|---|
| wlen_clamp_polarity | the wordline-enable gate of ps_phase takes CLAMP for CLAMP_N | function_typical: 72 wrong bits at tt |
| inp_stub | the inp drop of the drawn slice runs 1 um past its via | offset_nominal: -9.6 to -13.4 mV over the five corners |
| precharge_clk | the precharge gate of ps_phase takes CLK for CLK_N | not caught: every word still reads right at tt, so it is a listed miss in `signoff/pending` |

## Setup and use

Two commands do all the setup on a fresh machine with the tools below:

```
make        # builds the netlists and runs the macro testbench at typical, printing its figures
make test   # draws the slice, rule script, tcltest, then `signoff run` whole on every configuration in signoff/
```

The project needs these tools of the machine, none of which it builds:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, through `signoff` |
| xschem | netlists of the leaf cells |
| Magic | draws the column slice from its Tcl script, and reads it for the rule script |
| Magic, netgen, KLayout | the checks of the drawn slice that `signoff` runs |
| `$PYTHON_EXE` with the klayout module | the layout plot (`make plots`); CI does not run it |
| Tcl 8.6 with tcltest | the N-curve extractor, the array generator, the rule script and their tests |
| IHP SG13G2 under `$PDK_ROOT` | device models, xschem symbols and Magic's device generators |

`.ci/run` checks these, installs the distribution's packages it needs, and
calls `make test`. Open items, rows not met yet and parts not built yet are
listed in `signoff/pending`, which CI prints; while any row stands there the
verdict is SIGNOFF OPEN, not a sign-off.

## Ports of ps_core

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, always on |
| CLK | in | 100 MHz, 50 % duty; an access starts on the rising edge |
| A[3:0], WE, D[15:0] | in | setup and hold to the CLK rise |
| Q[15:0] | out | the word read, or written (write-through); valid after the CLK fall and held to the next one, through power-down, and after wake-up until the CLK fall of the first access |
| PD | in | power-down request, taken while CLK is low; the access at the next rise does not start, and the one before completes |
| HDR_OFF | in | 1 opens the header and cuts VDDP |
| CLAMP | in | 1 clamps every wordline to VSS, blocks wordlines and write drivers, and closes the Q hold latches |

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
| PD rises | setup to a CLK rise R | the access at R-1 completes and stays on Q; no access starts at R |
| CLAMP rises | from the edge R | Q hold latches close, wordlines are clamped |
| HDR_OFF rises | after CLAMP | VDDP collapses |
| PD falls | while CLK is low, at least t_wake before the rise R' | HDR_OFF falls with it; VDDP and the bitlines recover |
| CLAMP falls | after the header is closed, before R' | the access at R' is the wake-up read; Q keeps the held word until its CLK fall |

t_wake is not characterised yet; the sleep testbench releases PD at the CLK
fall + 0.2 ns.

## Testbenches

| testbench | what it runs | rows |
|---|---|---|
| macro | ps_core for 9 cycles from 16 stored words: checkerboard to word 0 and its inverse to word 15 with write-through checks, reads of 0, 15, 0, 15 (the address for the third read changes at the CLK fall), read of 0, write of its inverse to 0, read of 0 | function_typical, function, bitline_split, bitline_split_low_supply, read_access_cold, read_access_hot, active_power, sae_to_output |
| decode | ps_core with 16 distinct words stored by .ic, read back at all 16 addresses | decode_all_words |
| offset | ps_colslice with 16 idle cells on its bitlines, a 9-step search of the flipping split from each history, one mismatch sample a run, and one run with no mismatch | offset_sigma, offset_sigma_stretch, offset_nominal |
| ncurve | ps_bitcell read N-curve and write-trip N-curve (wordline 80 mV below vdd, below the lowest VDDP of the macro), figures by tools/ncurve.tcl | read_svnm, write_trip_current |
| wmargin | ps_bitcell with BL ramped down from vdd over 100 ns, BLB at vdd and the wordline 80 mV below vdd; the BL voltage where Q and QB cross | write_margin |
| sleep | ps_core: ordered entry with a write presented and blocked; wake-up read from the collapsed state; power-down current settled from that state with 11 of the 21 input pins high | wake_read, wake_q_held, entry_blocks_access, powerdown_current, powerdown_retention |
| slice | the drawn ps_colslice alone, four decisions at a 120 mV split of alternating sign with 16 cells on each bitline (`signoff/ps_colslice.toml`) | slice_decision |

Run times from the same whole run, read from the creation of each run's deck
and the last write of its log, with the configurations side by side on 8
cores. The macro and sleep runs take longer than in the schematic-only landing
(4.1 to 5.5 min). They now simulate the extracted slice, with 223 wiring
capacitors a column, and the macro's operating point is found by gmin stepping
from 16 stored words.

| testbench | runs | time of one run |
|---|---|---|
| macro | 8 | 5.3 to 9.6 min, median 5.8 min |
| sleep | 5 | 5.1 to 7.1 min, median 5.6 min |
| decode | 1 | 9.2 min |
| offset | 155 | 12 to 18 s, median 14 s |
| ncurve | 150 | under 1 s |
| wmargin | 150 | under 1 s |
| planted faults | 3 | 5.6 min for the three together |

The whole of `.ci/run` took 26 min 18 s on 8 cores, against the 30 minutes
that CI aims at, and 25 min 34 s in a second run on a fresh clone after the
offset and slice testbenches came to share their bitline load, with the same
figures. The crossings (`make -j3 crossings`, 20 runs) took 29 min.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics |
| `netlist/` | levels above the leaves in SPICE; `ps_array.sp` and `ps_array_preload.inc` are typed out by `ps_array.tcl`, the other levels are edited directly |
| `layout/` | `ps_colslice.tcl`, the Magic Tcl script that draws the column slice |
| `benches/` | ngspice testbenches; the checks and figures of the macro, decode, sleep and slice testbenches are in their `.inc` files, and the bitline load that the offset and slice testbenches share is `bitline_load.inc` |
| `tools/` | the N-curve extractor, the rule script `kitrules.tcl`, and `plot_layout.py`, which draws `doc/ps_colslice.png` from the slice's GDS (`make plots`) |
| `tests/` | tcltest of the N-curve extractor, the rule script and the testbench checks, which are fed synthetic waveforms and small layouts of known answer; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro and of the drawn slice, the locked limits, the list of open items |
| `crossings/` | the corners with the kit's passives at the opposite extreme to the MOS, used only by `make crossings` |
| `doc/` | design review table, design-failure notes, crossings table, the slice's layout plot |

