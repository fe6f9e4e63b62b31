# humwell

humwell is a compute-in-memory column macro for SKY130 at transistor level. One column of 16
body-biased SRAM bits computes a 16-row binary dot product in the charge domain, and a 5-bit SAR
converts it to the exact count 0..16. It is meant for the always-on classifier of a wearable ECG
or keyword-spotting chip. The array runs at 0.45 to 0.55 V (VDDA), the readout and logic at 1.62
to 1.98 V (VDD), over 0 to 70 C.

Each bit is a 6T core with two bias inverters. Each pull-up PMOS sits in its own n-well, driven by
the inverted copy of its own output, so the conducting pull-up is forward-biased and the other
keeps its normal bias, the technique of "New SRAM Design Using Body Bias Technique for Ultra Low
Power Applications" (Moradi, Wisland, Mahmoodi, Berg, Cao), section II. The bias inverter of the
qb half is also the buffered copy of the stored weight. It drives the bit's compute port, a row
switch onto the bottom plate of one 170 fF MIM unit whose top plate is the column node.

## Block diagram

```
 x[15:0] quiet clk rst_n start we addr[3:0] din        count[4:0] done ready
    |                                                           ^
 +--v------------------------ hw_sar (SystemVerilog, VDD) ----------------------------+
 | phases, power-on write, row gating, WL decode, SAR register, DAC code, clock gates   |
 +--+-------------+--------------+----------------+---------------+------------^-------+
    | WL[15:0]    | X,XB[15:0]   | RST, OFS, OFSN  | GN[4:0]        | CLKC, QEN  | DEC
    v             v              v                 v                v            |
 hw_wdrv --BL,BLB--> hw_column (16 x hw_bit, +1/2 offset) --COL--> INP          |
  (WEN, DOUT)                    VCR (top port)              hw_comp -----------+
                      hw_dac (8,4,2,1,1 units, 1/2 dummy) --DACN--> INN
```

| block | file | contents |
|---|---|---|
| hw_half | cells/hw_half.spice | half of the bit: pull-up in its own n-well, pull-down, access, bias inverter |
| hw_bit | cells/hw_bit.spice | two halves cross-coupled, row switch, plate reset, one MIM unit |
| hw_column | cells/hw_column.spice | 16 bits, the +1/2 count offset, the long-L column reset; drawn by layout/hw_column.py |
| hw_dac | cells/hw_dac.spice | 16 units in groups 8, 4, 2, 1, 1 with NMOS drivers, 1/2-unit dummy, DACN reset |
| hw_comp | cells/hw_comp.spice | PMOS-input StrongARM, current-limited tail, quiet-mode caps, completion and SR latch |
| hw_wdrv | cells/hw_wdrv.spice | bitline write driver at VDDA |
| humwell | cells/humwell.spice | the analog top, included by the benches |
| hw_sar | rtl/hw_sar.sv | conversion and write sequencing, power-on write, clock gating, valid/ready requests |

A conversion takes 10 clock cycles (100 kS/s in fast mode at 1 MHz, 25 kS/s in quiet mode at
250 kHz). RST releases the column and DACN in cycle 1, the rows switch on half a cycle later, the
plates settle for two cycles, and the five trials run in cycles 3 to 7. The rows switch off at
the edge into cycle 8, where the count and done become valid, and every bottom plate returns to
VSS half a cycle later. RST rises at the edge into cycle 9, so COL and DACN come back to their
reset levels by charge conservation. The count holds until the next conversion's cycle 2.
doc/logic.md gives the logic's phases, requests and power-on write.

## Results

The column is drawn (layout/hw_column.py, below) and is clean in Magic's and KLayout's DRC and
matched by netgen's LVS. Every bench of the whole column simulates its extracted netlist (C only,
each multi-finger transistor written as one device with nf). The other blocks are schematics with
junction areas and estimated wire loads, and DACN's wire load copies COL's extracted wiring.

The table below is signoff's own specification table of one whole run, named above it, copied
in by doc/readme_results.py. Its status column says "on the schematic" for every row, because
this configuration is of kind models, although each bench of the whole column simulates the
extracted hw_column. The rows of the logic come from its Icarus bench and from the stock flow's
routed netlist, and the model's row compares the real-number model with the transistors at each
corner. Rows that are not met stand in signoff/pending with their reasons.

<!-- results: made by doc/readme_results.py from a sign-off run's table; do not edit by hand -->

Run F: `.ci/run` (make test) on a clean clone of commit 97b2cba with an empty HOME, 2026-12-25, 25.8 minutes on 8 cores and 193.8 core-minutes of CPU (user + sys, from /usr/bin/time). humwell: SIGNOFF OPEN (every failing row stands in signoff/pending); column: SIGNOFF PASS. Run E, on commit 892b786 before the documents and hw_model's typical block were updated, gave every row the same figure in 25.5 minutes and 192.0 core-minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole column at typical: bits read back wrong plus counts converted wrong | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Whole column at every corner: bits read back wrong plus counts converted wrong | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Count errors over all 17 counts, both modes, every corner, extracted column | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Bits whose wells disagree with their stored value after the array supply ramps up | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Column unit capacitance as a share of the column node's total | at least 85 | 89.974 | % | ff | 89.974 | 90.462 | met on the schematic |
| Hold SNM of the bit, mean minus 3 sigma, at 0.45 V, schematic | at least 60 | 145.88 | mV | fnsp vdda=0.45, 3sigma of 30 samples | 145.88 | 222.92 | met on the schematic |
| Both data values written at 0.45 V and 0 C, extracted column | at most 2 | 0.56413 | us | ss temp=0 vdda=0.45 | 0.075746 | 0.56413 | met on the schematic |
| Comparator input-referred noise, quiet mode, rms (estimate from .noise) | at most 0.4 | 0.303 | mV | ff quiet=1 | 0.2227 | 0.303 | met on the schematic |
| Comparator input-referred noise, fast mode, rms (estimate from .noise) | at most 0.8 | 0.3871 | mV | ff quiet=0 | 0.2698 | 0.3871 | met on the schematic |
| Worst decision threshold error from the ideal half-count level, at the column node, no trim, 3 sigma, through a quiet conversion at 70 C | at most 6 | 3.8337 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -0.86106 | 3.8337 | met on the schematic |
| Analog blocks' power on transistors, fast mode, 100 kS/s | at most 1 | 0.24053 | uW | tt quiet=0 | 0.24053 | 0.24053 | met on the schematic |
| Routed logic's power, fast mode, 100 kS/s | at most 1 | 0.7742 | uW | tt | 0.7742 | 0.7742 | met |
| Model code thresholds against the transistors' at every corner, both modes | at most 3 | 0.37744 | mV | ff quiet=1 | 0.25421 | 0.37744 | met on the schematic |
| Self-checking SAR bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Count errors in quiet mode at a 0.40 V array supply | at most 0 | 0 |  | tt quiet=1 vdda=0.4 | 0 | 0 | met on the schematic (stretch) |
| Hold SNM above a plain 6T cell of equal device sizes, at 0.45 V | at least 15 | 15.53 | mV | ff vdda=0.45 | 15.53 | 74.51 | met on the schematic (stretch) |
| Signed error of threshold 1 (between counts 0 and 1) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 5.0652 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.7733 | 5.0652 | met on the schematic |
| Signed error of threshold 2 (between counts 1 and 2) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.7785 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4363 | 4.7785 | met on the schematic |
| Signed error of threshold 3 (between counts 2 and 3) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.7687 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.5242 | 4.7687 | met on the schematic |
| Signed error of threshold 4 (between counts 3 and 4) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.7369 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4748 | 4.7369 | met on the schematic |
| Signed error of threshold 5 (between counts 4 and 5) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6871 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4708 | 4.6871 | met on the schematic |
| Signed error of threshold 6 (between counts 5 and 6) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6988 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.495 | 4.6988 | met on the schematic |
| Signed error of threshold 7 (between counts 6 and 7) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6241 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4917 | 4.6241 | met on the schematic |
| Signed error of threshold 8 (between counts 7 and 8) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.7535 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4132 | 4.7535 | met on the schematic |
| Signed error of threshold 9 (between counts 8 and 9) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6917 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.3747 | 4.6917 | met on the schematic |
| Signed error of threshold 10 (between counts 9 and 10) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6142 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.3274 | 4.6142 | met on the schematic |
| Signed error of threshold 11 (between counts 10 and 11) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6358 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.3423 | 4.6358 | met on the schematic |
| Signed error of threshold 12 (between counts 11 and 12) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.6028 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4214 | 4.6028 | met on the schematic |
| Signed error of threshold 13 (between counts 12 and 13) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.5197 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.2427 | 4.5197 | met on the schematic |
| Signed error of threshold 14 (between counts 13 and 14) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.5777 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4812 | 4.5777 | met on the schematic |
| Signed error of threshold 15 (between counts 14 and 15) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.4013 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.1956 | 4.4013 | met on the schematic |
| Signed error of threshold 16 (between counts 15 and 16) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 4.5824 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.4112 | 4.5824 | met on the schematic |
| C_DACN / C_COL - 1, the reference's gain error against the column (the plan, section Budgets) | at least -0.15, at most 0.15 | -0.039617 | % | ff | -0.039617 | -0.025646 | met on the schematic |
| Column node within 0.2 mV after every row switches on, weights 0xA5C3 and 0xFFFE | at most 1.5 | 0.60127 | us | ss pattern=42435 vdda=0.45 | 0.17586 | 0.60127 | met on the schematic |
| Weight-0 plates kicked by the column node back within 1 mV of VSS | at most 1.5 | 0.50206 | us | ss pattern=42435 vdda=0.45 | 0.16101 | 0.50206 | met on the schematic |
| Highest weight-0 plate 8 us after the rows switch on | at most 1000 | 17.059 | uV | snfp pattern=65534 vdda=0.45 | 5.814 | 17.059 | met on the schematic |
| Bits flipped while every row computes | at most 0 | 0 |  | ss pattern=42435 vdda=0.45 | 0 | 0 | met on the schematic |
| Other bits of the column flipped by a write | at most 0 | 0 |  | tt vdda=0.45 | 0 | 0 | met on the schematic |
| Wrong counts in the power workload (the power figure counts only with right counts) | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Storage nodes' worst excursion while computing, share of VDDA | at most 10 | 8.1684 | % | fnsp quiet=0 | 4.675 | 8.1684 | met on the schematic |
| Highest bottom plate of the column, the DAC and the offset while RST holds them at VSS, from 50 ns after each clock edge | at most 2 | 0.099035 | mV | ff quiet=0 | 0.064779 | 0.099035 | met on the schematic |
| Highest bottom plate of the column, the DAC and the offset at any time while RST holds them, write edges included | at most 2 | 22.867 | mV | ff quiet=0 | 14.559 | 22.867 | missed on the schematic |
| Lowest level of COL, DACN, the offset's plates and every DAC group and bit plate over the whole run (no n+ junction forward-biased) | at least -50 | -338.9 | mV | ff quiet=1 | -338.9 | -276.07 | missed on the schematic |
| Analog blocks' power, fast mode, 100 kS/s, within the split that leaves the logic its share | at most 0.34 | 0.24053 | uW | tt quiet=0 | 0.24053 | 0.24053 | met on the schematic |
| Storage nodes' worst move while every row switches on, share of VDDA | at most 10 | 7.7727 | % | ss pattern=65534 vdda=0.45 | 6.1146 | 7.7727 | met on the schematic |
| Wrong decisions at +-0.3 mV between the column node and the DAC, after either previous decision, weights 0xA5C3 and 0xFFFE | at most 0 | 0 |  | tt pattern=42435 quiet=0 | 0 | 0 | met on the schematic |
| Comparator energy a decision from its own VDD, mean over the decisions of the decide run | at most 0.3 | 0.28565 | pJ | tt pattern=42435 quiet=0 | 0.28565 | 0.28565 | met on the schematic |
| Widest final bracket of opposite decisions in a sample's threshold search | at most 500 | 500 | uV | tt quiet=1 temp=70 vdda=0.45 sample 2 | 286.96 | 500 | met on the schematic |
| Thresholds whose decisions crossed (a high decision below a low one) in a sample | at most 0 | 0 |  | tt quiet=1 temp=70 vdda=0.45 sample 1 | 0 | 0 | met on the schematic |
| Trials before a decisive one that the transistors decided off the SAR's path in the model bench (its thresholds stand only on the SAR's path) | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Model code thresholds against the transistors' at the typical corner, fast mode | at most 3 | 0.3038 | mV | tt quiet=0 | 0.3038 | 0.3038 | met on the schematic |

<!-- end of results -->

The goal total_power_uw, the analog power plus the routed logic's, is 1.0147 uW in runs E and F
against 1 uW, so it is not met. It stands in signoff/pending, with reset_kick and lowest_level,
each after three recorded attempts (doc/failures.md). For decisions near the middle of the range
(bench decide, 5 and 7 rows active), DEC settles within 122.5 ns of CLKC's fall in fast mode and
283.3 ns in quiet mode at ss (run E). A decision at the top of the range, the trial of code 16 with
every row active, settles later, still within the low half (bench func). The threshold search needed
32 to 37 conversions a sample in run E. Every row's figure in run E equals that in run D (commit
b1e1765, the same design with func on the default solver).

The row threshold_error takes mean + 3 sigma of each sample's largest error over the 16
thresholds (3.8337 mV). That error is folded at zero, so the figure reads below the usual
three-sigma error of a threshold, |mean| + 3 sigma of its signed error. The worst threshold's
three-sigma error is 5.0652 mV, at threshold 1 (thresh_signed_1, runs E and F).

In run E the benches took, in core-minutes: thresh 109 (25 samples of 4.3, its own CPU count),
func 46 (15 runs, about 5 a fast run and 2 a quiet one), decide 11, model 11, and every other
bench together about 13 (each one-thread run timed from the first to the last file of its
folder). Run E is within the 200 core-minutes set for the whole run, so that a 2-core machine
finishes within CI's 120 minutes. Run G (.ci/run on a clean clone of commit 327100b with an empty
HOME, 2026-12-25, 8 cores) was green with every row's figure equal to run F's, but took 69.3
minutes and 524.6 core-minutes (user + sys, from /usr/bin/time), over that budget. The host's cores
were slower in run G: one thresh sample took 12.85 core-minutes by its own count, against 4.3 in
run E.

The extracted column is 4178 um2; the worst row couples 0.018 fF from X to COL.

![hw_column layout](doc/hw_column_layout.png)

## Commands

    make demo       # the whole column at tt, fast mode (bench func through `signoff sim`)
    make test       # pytest, then `signoff run` on every configuration in signoff/, whole
    make corners    # write, power and thresh at every corner of the lock; recorded in doc/corners.md
    make crossings  # each block's short benches at the crossings of the ranges; doc/crossings.md
    make latch      # the comparator's output latch against its pair, 50 mismatch samples a corner
    make records    # the model's long records (every input pattern, error rates, the tile); doc/records.md
    make datasheet  # doc/datasheet.md's tables and plots from run folders (RUN=..., each with a note.txt naming its commit, or NOTE=... for the first); needs matplotlib, outside CI

`make test` is the test command that CI runs (`.ci/run`, which first installs what it uses).
Each target installs numpy, scipy and pytest first and leaves its runs in build/.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at the locked
  corners and mismatch samples and holds each figure to the specification. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
  stands on the pending list, signoff/pending, which CI prints.
- ngspice 45 with its XSPICE code models and libngspice, Icarus Verilog 13 (the logic runs inside
  ngspice through d_cosim), the SKY130 kit (sky130A) under $PDK_ROOT, Magic and netgen (through
  signoff), Python 3 with numpy, scipy, pytest and the klayout module, GNU make and patch.
- The stock OpenROAD flow scripts (ORFS) at $FLOW_HOME with the sky130hd platform, Yosys and
  OpenROAD, which route the logic (flow/run_flow.py) and give its power from an Icarus run of the
  routed netlist.

## Project layout

- cells/: one hand-written SPICE subcircuit a block, sizing reasons beside the devices.
- layout/: the klayout.db script that draws hw_column (build/gds/hw_column.gds) and its plot.
- rtl/: the SAR logic. benches/sv/ and benches/lib/: the bench-only users of the logic and the
  d_cosim harness with its kit interface cells. flow/: the stock flow's script and SDC for hw_sar.
- model/: the real-number SystemVerilog model of the column, the DAC and the comparator, its
  Icarus benches and the records' driver (doc/model.md, doc/records.md).
- benches/: plain ngspice decks, one a bench, and the command bench thresh (hwmeas/thresh.py).
- hwmeas/: measurement code (SNM flip point, noise integration, threshold search, the output
  latch's mismatch run, the model's parameters) with its tests in tests/ and their inputs in
  tests/cases/. tests/faults/: the planted faults' patches.
- signoff/: the configurations (humwell.toml, column.toml), the locked limits (equal copies), the
  threshold rows (thresh_rows.toml, made by thresh_rows.py) and the pending list. mk/: the
  configurations of the recorded sweeps.
- doc/: the datasheet (datasheet.md, made by doc/datasheet/), design failures (failures.md), the
  design review table (design_review.rst), the logic (logic.md), the model (model.md), the
  benches' methods (benches.md), the recorded sweeps and the layout plot.
