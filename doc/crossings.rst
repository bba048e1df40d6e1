Crossings
=========

The five corners of the specification pair process with one supply and one
temperature each. The crossings below are the cases of the specification's
ranges that they leave out. Each block's shortest testbench ran once at each
crossing, with the extracted column slice wherever the slice is in the bench
(macro, sleep and offset; ncurve and wmargin then simulated the schematic
cell), in ``make -j3 crossings`` of an earlier revision, before the array and
the cell were drawn (logs in build/crossings/). The runs are outside CI. The
cell benches were rerun on the drawn tile; their figures are in the last
section.

.. list-table::
   :header-rows: 1
   :widths: 12 12 8 8 60

   * - crossing
     - MOS
     - vdd
     - temp
     - passives (res, cap, hbt)
   * - ff_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - fast end (bcs), against slow MOS
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - slow end (wcs), against fast MOS

ff_low and ff_cold use the configuration in signoff/ with ``--at vdd`` and
``--at temp``; ss_bcs and ff_wcs use crossings/passives.toml, which adds the
two corners of their own.

Figures
-------

Every row that the benches feed was judged at every crossing, including rows
whose limit the specification sets at other corners only. The mismatch rows
take 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (limit)
     - ff_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - wrong bits, macro (0)
     - 0
     - 0
     - 0
     - 0
   * - bitline split (at least 120 mV)
     - 1048.3 mV
     - 1281.4 mV
     - 1066.8 mV
     - 1274.7 mV
   * - read access (at most 8 ns)
     - 6.20 ns
     - 5.80 ns
     - 6.90 ns
     - 5.87 ns
   * - active power (at most 600 uW)
     - 299.1 uW
     - 441.7 uW
     - 277.7 uW
     - 458.0 uW
   * - SAE to Q (0.8 ns, judged at tt only)
     - 0.759 ns
     - 0.498 ns
     - 1.243 ns
     - 0.538 ns
   * - lowest VDDP (dip below vdd)
     - 1031.1 mV (49 mV)
     - 1253.0 mV (67 mV)
     - 1036.1 mV (44 mV)
     - 1255.9 mV (64 mV)
   * - wake read, Q held, entry (1 each)
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - power-down current (at most 2 uA)
     - 1.047 uA
     - 0.085 uA
     - 0.0020 uA (second run)
     - 1.259 uA
   * - data retained (1)
     - 1
     - 1
     - 1
     - 1
   * - offset sigma (at most 10 mV, stretch 6 mV)
     - 5.36 mV
     - 5.28 mV
     - 4.59 mV
     - 5.81 mV
   * - offset with no mismatch (within +-1.5 mV)
     - -0.125 mV
     - 0 mV
     - -0.625 mV
     - +0.125 mV
   * - read SVNM, mean - 3 sigma (at least 100 mV)
     - 344.8 mV
     - 427.6 mV
     - 394.8 mV
     - 409.0 mV
   * - write-trip current, mean + 3 sigma (at most -5 uA)
     - -23.1 uA
     - -43.0 uA
     - -12.1 uA
     - -41.4 uA
   * - write margin, mean - 3 sigma (at least 50 mV)
     - 160.5 mV
     - 251.5 mV
     - 111.4 mV
     - 262.4 mV

Every row met its limit at every crossing, with two exceptions, neither a
failure of the design:

- SAE to Q read 1.243 ns at ss_bcs. Its limit is a stretch row judged at tt
  alone, where it reads 0.759 ns; the slow corners are covered by read
  access instead.
- At ss_bcs the first sleep run gave no power-down current: ``signoff`` set the
  figure aside as "not measured", because 0.0020 uA lies a thousand times
  below the 2 uA limit and it took the unit for a mistake. The sleep bench
  prints the current in uA, so its bench entry now says so (as_printed), and
  the second run of the same crossing read 0.0020 uA, met.

The deepest VDDP dip at the crossings is 67 mV, at ff_cold. The write-margin
and write N-curve benches put the wordline 80 mV below vdd, so they stay
below the lowest VDDP of the macro at every corner and crossing.

Sleep bench with the sequencer
------------------------------

The sleep bench was rerun at the four crossings once ps_pmseq was in it
(co-simulated, with its routed netlist in transistors beside it), the power-down
current averaged over twenty clock periods and PD released 3.0 ns before the
wake-up rise (``make -j4`` of the four crossing/CROSSING/sleep targets, outside
CI). The table above keeps the earlier sleep figures, with PD released at the
clock fall + 0.2 ns and HDR_OFF and CLAMP from sources.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (limit)
     - ff_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - wake read, Q held, entry (1 each)
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - power-down current (at most 2 uA)
     - 1.174 uA
     - 0.097 uA
     - 0.0004 uA
     - 1.419 uA
   * - of which ps_pmseq
     - 122 nA
     - 9.2 nA
     - 0.16 nA
     - 151 nA
   * - data retained (1)
     - 1
     - 1
     - 1
     - 1
   * - VDDP, BL0 and amplifier inputs at the wake-up rise
     - 1067, 1074, 1095 and 1081 mV
     - 1321, 1321, 1321 and 1321 mV
     - 1058, 955, 546 and 523 mV
     - 1321, 1321, 1322 and 1322 mV

Every row met its limit at every crossing. At ss_bcs the bitlines and the
amplifier inputs are still charging at the wake-up rise, as at ss and fs in
the whole run, and the wake-up read is right.

Cell benches on the drawn tile
------------------------------

Once the bitcell was drawn, the ncurve and wmargin benches simulate the
Magic extraction of the drawn tile (ps_bitcell with its well and substrate
ties, wiring capacitance and no wiring resistance). Both were rerun at the
four crossings (``make -j3`` of the eight crossing/CROSSING/ncurve and
crossing/CROSSING/wmargin targets of this revision, outside CI), 30
fixed-seed samples each. The first table keeps the schematic cell's figures.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (limit), extracted tile
     - ff_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - read SVNM, mean - 3 sigma (at least 100 mV)
     - 346.5 mV
     - 429.4 mV
     - 396.2 mV
     - 411.4 mV
   * - write-trip current, mean + 3 sigma (at most -5 uA)
     - -23.1 uA
     - -43.1 uA
     - -12.3 uA
     - -41.3 uA
   * - write margin, mean - 3 sigma (at least 50 mV)
     - 171.6 mV
     - 263.4 mV
     - 119.2 mV
     - 274.6 mV

Every row met its limit at every crossing. The read SVNM and write-trip
current move by less than 2 % from the schematic cell; the write margin is
8 to 12 mV higher. The extraction gives the devices their drawn diffusion
areas and perimeters and adds 3.70 fF of wiring; these runs do not separate
the two causes.
