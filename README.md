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

Every figure below comes from the schematic (xschem leaf netlists with kit
junction areas and estimated wire loads), simulated by ngspice 45 through
`signoff`. No block is drawn yet, so no figure is from an extracted layout.
All figures are from one whole sign-off run, `make test` (`signoff run
signoff/periphsense.toml`) of this revision on 8 cores, on the schematic. The
worst corner is named; a mismatch row gives the statistic over 30 fixed-seed
samples at each corner.

| row | limit | figure | worst corner | view |
|---|---|---|---|---|
| function_typical | 0 wrong bits at tt | 0 | tt | schematic |
| function | 0 wrong bits at every corner | 0 at all five corners | - | schematic |
| bitline_split | at least 120 mV (ss, sf, fs) | 1124.8 mV | sf | schematic |
| bitline_split_low_supply | at least 120 mV (tt, ff at 1.08 V) | 1120.7 mV | ff, 1.08 V | schematic |
| read_access_cold | at most 8 ns | 6.89 ns | ss, 0 C | schematic |
| read_access_hot | at most 8 ns | 6.86 ns | ss, 85 C | schematic |
| active_power | at most 600 uW | 271.3 uW | tt | schematic |
| sae_to_output (stretch) | at most 0.8 ns | 0.769 ns | tt | schematic |
| offset_sigma | sigma at most 10 mV | 5.28 mV (4.16 to 5.28 over the corners) | ff | schematic |
| offset_sigma_stretch (stretch) | sigma at most 6 mV | 5.28 mV | ff | schematic |
| read_svnm | mean - 3 sigma at least 100 mV | 341.6 mV | fs | schematic |
| write_trip_current | mean + 3 sigma at most -5 uA | -12.9 uA | ss | schematic |
| wake_read | 1 (right) | 1 at all five corners | - | schematic |
| powerdown_current | at most 2 uA | 1.18 uA | ff | schematic |
| powerdown_retention | 1 (all retained) | 1 | ff | schematic |
| model_split | at most 10 % | not built yet | - | - |
| sequencer_bench, sequencer_reset, sequencer_route, sequencer_setup, sequencer_hold | 0 failures, 0 unknown, 0 violations, slack at least 0 | not built yet | - | - |
| decode_all_words (own row) | 0 wrong bits | 0 | tt | schematic |
| wake_q_held (own row) | 1 (kept) | 1 at all five corners | - | schematic |
| entry_blocks_access (own row) | 1 (right) | 1 at all five corners | - | schematic |

The specification asks for offset_sigma, the read access rows and
sae_to_output on the extracted column slice. The slice is not drawn yet, so
these figures are from the schematic and the rows stay open in
`signoff/pending` for the drawn slice.

Figures recorded by the same run with no limit of their own: the lowest VDDP
is 1262 mV at ff 1.32 V (a dip of 58 mV on the precharge peak, against the
plan's 50 mV), the bitline slope 0.5 ns after the wordline rises is
-322 mV/ns at tt, and SAE to Q is 1.29 ns at ss. At the wake edge VDDP, the
bitlines and the amplifier inputs are within 1 mV of vdd at every corner.

## Setup and use

Two commands do all the setup on a fresh machine with the tools below:

```
make        # builds the netlists and runs the macro testbench at typical, printing its figures
make test   # tcltest, then `signoff run` whole on every configuration in signoff/
```

The project needs these tools of the machine, none of which it builds:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, through `signoff` |
| xschem | netlists of the leaf cells |
| Tcl 8.6 with tcltest | the N-curve extractor, the array generator and their tests |
| IHP SG13G2 under `$PDK_ROOT` | device models and xschem symbols |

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
write driver turn off, and SAE rises as a pulse of about 1.5 ns: the
isolation turns off, the StrongARM resolves into the SR latch, and Q follows
through the hold latch. PRE_N falls after SAE has risen, and the isolation
reopens when SAE falls, so the amplifier inputs precharge with the bitlines.
The input latches open only while CLK and WLEN are both low.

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
| macro | ps_core for 9 cycles: checkerboard to word 0 and its inverse to word 15 with write-through checks, reads of 0, 15, 0, 15 (the address for the third read changes at the CLK fall), read of 0, write of its inverse to 0, read of 0 | function_typical, function, bitline_split, bitline_split_low_supply, read_access_cold, read_access_hot, active_power, sae_to_output |
| decode | ps_core with 16 distinct words stored by .ic, read back at all 16 addresses | decode_all_words |
| offset | ps_colslice with 16 idle cells on its bitlines, a 9-step search of the flipping split from each history, one mismatch sample a run | offset_sigma, offset_sigma_stretch |
| ncurve | ps_bitcell read N-curve and write-trip N-curve (wordline at the lowest VDDP of the macro), figures by tools/ncurve.tcl | read_svnm, write_trip_current |
| sleep | ps_core: ordered entry with a write presented and blocked; wake-up read from the collapsed state; power-down current settled from that state with 11 of the 21 input pins high | wake_read, wake_q_held, entry_blocks_access, powerdown_current, powerdown_retention |

Run times from the same sign-off run, read from the creation and last
write of each run's log, with eight single-threaded runs sharing eight
cores. They agree with the CPU time that `time` gave for single runs at tt
while designing (4.4 min a macro run, 5.5 min a sleep run).

| testbench | runs | time of one run | target |
|---|---|---|---|
| macro | 8 | 4.1 to 4.8 min | 6 min |
| sleep | 5 | 5.3 to 5.5 min | 6 min |
| decode | 1 | 8.6 min | none |
| offset | 150 | 13 to 20 s, median 16 s | 20 s |
| ncurve | 150 | under 1 s | 5 s |

The slowest offset samples reach the 20 s target, and in an earlier run of
the same netlists they missed it by about 1 s. Each sample makes 36
decisions (9 search steps of four) with a 20 ps time step, which two samples
at ff and fs needed to converge. The whole of `.ci/run` took 18 min 19 s on
8 cores, against a target of 25 min.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics |
| `netlist/` | levels above the leaves in SPICE; `ps_array.sp` and `ps_array_preload.inc` are typed out by `ps_array.tcl`, the other levels are edited directly |
| `benches/` | ngspice testbenches; the checks and figures of the macro, decode and sleep testbenches are in their `.inc` files |
| `tools/` | the N-curve extractor |
| `tests/` | tcltest of the N-curve extractor and of the testbench checks, which are fed synthetic waveforms of known answer in plain ngspice; inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits, the list of open items |
| `doc/` | design review table, design-failure notes |
