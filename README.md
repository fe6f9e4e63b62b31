# humwell

humwell is a compute-in-memory column macro for SKY130, at transistor level: one column of 16
body-biased SRAM bits that computes a 16-row binary dot product in the charge domain, and a
5-bit SAR that converts it to the exact count 0..16. It is meant for the always-on classifier of
a wearable ECG or keyword-spotting chip. The array runs at 0.45 to 0.55 V (VDDA), the readout
and logic at 1.62 to 1.98 V (VDD), over 0 to 70 C.

Each bit is a 6T core with two bias inverters: each pull-up PMOS sits in its own n-well, driven
by the inverted copy of its own output, so the conducting pull-up is forward-biased and the
other keeps its normal bias (the technique of "New SRAM Design Using Body Bias Technique for Ultra
Low Power Applications", Moradi, Wisland, Mahmoodi, Berg, Cao, section II). The bias inverter of
the qb half is also the buffered copy of the stored weight that drives the bit's compute port: a
row switch onto the bottom plate of one MIM unit (170 fF) whose top plate is the column node.

## Block diagram

```
 x[15:0] quiet clk rst_n start we addr[3:0] din        count[4:0] done ready
    |                                                           ^
 +--v------------------------ hw_sar (SystemVerilog, VDD) ----------------------------+
 | phases, row gating, WL decode, SAR register, DAC group code, comparator clock gate  |
 +--+-------------+--------------+----------------+---------------+------------^-------+
    | WL[15:0]    | X,XB[15:0]   | RST, OFSN       | GN[4:0]        | CLKC, QEN  | DEC
    v             v              v                 v                v            |
 hw_wdrv --BL,BLB--> hw_column (16 x hw_bit, +1/2 offset) --COL--> INP          |
  (WEN, DOUT)                    VCR (top port)              hw_comp -----------+
                      hw_dac (8,4,2,1,1 units, 1/2 dummy) --DACN--> INN
```

| block | file | what it is |
|---|---|---|
| hw_half | cells/hw_half.spice | half of the bit: pull-up in its own n-well, pull-down, access, bias inverter |
| hw_bit | cells/hw_bit.spice | two halves cross-coupled, row switch, plate reset, one MIM unit |
| hw_column | cells/hw_column.spice | 16 bits, the +1/2 count offset (two units in series), the long-L column reset |
| hw_dac | cells/hw_dac.spice | 16 units in groups 8, 4, 2, 1, 1, active-low drivers, 1/2-unit dummy, DACN reset |
| hw_comp | cells/hw_comp.spice | PMOS-input StrongARM, current-limited tail, quiet-mode caps, SR latch |
| hw_wdrv | cells/hw_wdrv.spice | bitline write driver at VDDA |
| humwell | cells/humwell.spice | the analog top (included by the benches) |
| hw_sar | rtl/hw_sar.sv | SAR sequencing, write sequencing, clock gating, valid/ready requests |

## Results

Figures on the schematic (no layout is drawn yet), with estimated wire loads and junction areas,
from signoff's specification table of the run named below. Rows that are not met, and parts not
built yet, stand in signoff/pending with their reasons. Stretch rows gate nothing.

<!-- results: made by doc/readme_results.py from a sign-off run's table; do not edit by hand -->

Run: .ci/run (pytest, then signoff run signoff/humwell.toml) on a clean clone of commit 873f86e, 2026-12-24, schematic netlists; verdict FAIL only because threshold_error, thresh_signed_5 and thresh_signed_9 were not yet on the pending list (added after this run, with no circuit change).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole column at typical: bits read back wrong plus counts converted wrong | at most 0 | 0 |  | tt quiet=0 | 0 | 0 | met on the schematic |
| Whole column at every corner: bits read back wrong plus counts converted wrong | at most 0 | 1 |  | ss quiet=0 | 0 | 1 | missed on the schematic |
| Count errors over all 17 counts, both modes, every corner, extracted column | at most 0 | 1 |  | ss quiet=0 | 0 | 1 | missed on the schematic |
| Bits whose wells disagree with their stored value after the array supply ramps up | at most 0 | 16 |  | tt quiet=0 | 16 | 16 | missed on the schematic |
| Column unit capacitance as a share of the column node's total | at least 85 | 92.614 | % | ff | 92.614 | 93.684 | met on the schematic |
| Hold SNM of the bit, mean minus 3 sigma, at 0.45 V, schematic | at least 60 | 142.69 | mV | fnsp vdda=0.45, 3sigma of 30 samples | 142.69 | 223.61 | met on the schematic |
| Both data values written at 0.45 V and 0 C, extracted column | at most 2 | 0.60507 | us | ss temp=0 vdda=0.45 | 0.45284 | 0.60507 | met on the schematic |
| Comparator input-referred noise, quiet mode, rms (estimate from .noise) | at most 0.4 | 0.0964 | mV | ff quiet=1 | 0.0569 | 0.0964 | met on the schematic |
| Comparator input-referred noise, fast mode, rms (estimate from .noise) | at most 0.8 | 0.1534 | mV | ff quiet=0 | 0.0986 | 0.1534 | met on the schematic |
| Worst decision threshold error from the ideal half-count level, at the column node, no trim, 3 sigma, through a quiet conversion at 70 C | at most 6 | 8.9085 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -3.8825 | 8.9085 | missed on the schematic |
| Analog blocks' power on transistors, fast mode, 100 kS/s | at most 1 | 0.27321 | uW | tt quiet=0 | 0.27321 | 0.27321 | met on the schematic |
| Routed logic's power, fast mode, 100 kS/s | at most 1 |  | uW |  |  |  | not measured |
| Model code thresholds against the transistors' at every corner, both modes | at most 3 |  | mV |  |  |  | not measured |
| Self-checking SAR bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Count errors in quiet mode at a 0.40 V array supply | at most 0 | 0 |  | tt quiet=1 vdda=0.4 | 0 | 0 | met on the schematic (stretch) |
| Hold SNM above a plain 6T cell of equal device sizes, at 0.45 V | at least 15 | 16.81 | mV | ff vdda=0.45 | 16.81 | 74.64 | met on the schematic (stretch) |
| Signed error of threshold 1 (between counts 0 and 1) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 3.9038 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.3437 | 3.9038 | met on the schematic |
| Signed error of threshold 2 (between counts 1 and 2) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 5.3574 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -3.2669 | 5.3574 | met on the schematic |
| Signed error of threshold 3 (between counts 2 and 3) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 3.1879 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.472 | 3.1879 | met on the schematic |
| Signed error of threshold 4 (between counts 3 and 4) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 5.279 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -3.5876 | 5.279 | met on the schematic |
| Signed error of threshold 5 (between counts 4 and 5) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 6.3207 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -4.2412 | 6.3207 | missed on the schematic |
| Signed error of threshold 6 (between counts 5 and 6) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 2.6917 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.526 | 2.6917 | met on the schematic |
| Signed error of threshold 7 (between counts 6 and 7) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 3.11 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.9628 | 3.11 | met on the schematic |
| Signed error of threshold 8 (between counts 7 and 8) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 5.3285 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -3.6599 | 5.3285 | met on the schematic |
| Signed error of threshold 9 (between counts 8 and 9) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 7.1152 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -5.2857 | 7.1152 | missed on the schematic |
| Signed error of threshold 10 (between counts 9 and 10) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 3.4117 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.4374 | 3.4117 | met on the schematic |
| Signed error of threshold 11 (between counts 10 and 11) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | -2.8198 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.8198 | 2.8041 | met on the schematic |
| Signed error of threshold 12 (between counts 11 and 12) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 2.948 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.7364 | 2.948 | met on the schematic |
| Signed error of threshold 13 (between counts 12 and 13) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 5.142 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -3.89 | 5.142 | met on the schematic |
| Signed error of threshold 14 (between counts 13 and 14) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | -2.4774 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.4774 | 2.1593 | met on the schematic |
| Signed error of threshold 15 (between counts 14 and 15) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | -2.8734 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.8734 | 2.8012 | met on the schematic |
| Signed error of threshold 16 (between counts 15 and 16) at the column node, mean +-3 sigma, quiet, 70 C | at least -6, at most 6 | 2.6027 | mV | tt quiet=1 temp=70 vdda=0.45, 3sigma of 25 samples | -2.5489 | 2.6027 | met on the schematic |
| C_DACN / C_COL - 1, the reference's gain error against the column (the plan, section Budgets) | at least -0.15, at most 0.15 | 0.38376 | % | ff | -0.1432 | 0.38376 | missed on the schematic |
| Both data values written at 0.45 V at each corner's own temperature (the locked row: ss and snfp at 0 C) | at most 2 | 0.60507 | us | ss vdda=0.45 | 0.026914 | 0.60507 | met on the schematic (stretch) |
| Worst threshold error of the nominal circuit (no mismatch) at each corner, quiet mode | at most 6 | 4.9482 | mV | ss quiet=1 | 0.75677 | 4.9482 | met on the schematic (stretch) |
| Analog blocks' power at each corner, fast mode, 100 kS/s (the locked row: typical only) | at most 1 | 2.791 | uW | ff quiet=0 | 0.20816 | 2.791 | missed on the schematic (stretch) |

<!-- end of results -->

## Commands

    make demo    # the whole column at tt, fast mode (bench func through `signoff sim`): writes all
                 # ones, converts the 17 counts, writes 0xA5C3 and reads it back; prints the
                 # count errors, read errors and the other figures of func (about 5 minutes)
    make test    # the project's tests (pytest), then `signoff run signoff/humwell.toml`, whole

`make test` is the test command that CI runs (`.ci/run`, which first installs what the tests
use). Each leaves its runs in build/.

## Bench times

Wall time of one run on this machine while the whole sign-off run kept all 8 cores busy (file
times of each run's deck and log, the first full sign-off run), against the plan's budgets:

| bench | one run | the plan's budget | note |
|---|---|---|---|
| func, fast mode | 266-304 s | 3 core-minutes | over: listed as `bench-time` in signoff/pending |
| func, quiet mode | 112-130 s | 2 core-minutes | |
| thresh, one sample | about 16 min (80 conversions) | 3 core-minutes | over: listed as `bench-time` |
| snm, one sample | under 2 s | 10 s | |
| write | 8-9 s | 2 core-minutes in all | |
| cnoise | 2-5 s | 2 core-minutes in all | |
| colshare | 1 s | 2 core-minutes in all | |
| power | about 1 minute | 3 core-minutes | |

A whole `signoff run` took about 45 minutes on 8 cores (the CI script on a clean clone of commit 873f86e: spec check 2605 s), over the
plan's 30-minute aim: thresh's 25 samples and 5 corners are most of it.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at the locked
  corners and mismatch samples and holds each figure to the specification. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
  stands on the pending list, signoff/pending, which CI prints.
- ngspice 45 with its XSPICE code models and the shared library (libngspice), Icarus Verilog 13
  (the logic runs inside ngspice through d_cosim), the SKY130 kit (sky130A) under $PDK_ROOT,
  Python 3 with numpy, scipy and pytest, GNU make.

## Layout of the project

- cells/: one hand-written SPICE subcircuit a block, sizing reasons beside the devices.
- rtl/: the SAR logic. benches/sv/: the bench-only users of the logic for the mixed-signal
  benches; benches/lib/: the d_cosim harness with its kit interface cells.
- benches/: plain ngspice decks, one a bench (func, snm, write, cnoise, colshare, power), and the
  command bench thresh (hwmeas/thresh.py).
- hwmeas/: the measurement code (SNM flip point, noise integration, threshold search), with its
  tests in tests/ and their inputs in tests/cases/.
- signoff/: the configuration (humwell.toml), the locked limits (humwell.limits.toml, an equal
  copy), the project's threshold rows (thresh_rows.toml, made by thresh_rows.py) and the pending
  list.
- docs/: design failures (failures.md) and the design review table (review.md); doc/: the second
  design review (design_review.rst).
