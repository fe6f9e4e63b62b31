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
plates settle for two cycles, and the five trials run in cycles 3 to 7. The count and done are
valid in cycle 8.

## Results

The column is drawn (layout/hw_column.py, below) and is clean in Magic's and KLayout's DRC and
matched by netgen's LVS. Every bench of the whole column simulates its extracted netlist (C only,
each multi-finger transistor written as one device with nf). The other blocks are schematics with
junction areas and estimated wire loads, and DACN's wire load copies COL's extracted wiring.

Figures come from two runs. Run V is a whole `signoff run` on a clean clone of commit 39ebb63,
in which func stopped on a deck error fixed afterwards (failure 52) and the thresh samples were
stopped after two had failed. Run F is `signoff sim signoff/humwell.toml func --at quiet=0` on
commit 638c0f2, with the fixed deck. Run R is the same command at tt, ff and snfp on commit
7e074a6, after func's reset reading was split into the held level and the write edges' kick
(failure 55), and run S the same at ss and fnsp on commit 4dbd6df. Run Q is func in quiet mode
at every corner on commit b828802, after the CI script's run of b31a2af had shown quiet-mode
count errors with a coarser step setting (failure 58). Rows that are not met stand
in signoff/pending.

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| function_tt, function: read and count errors, fast mode | 0 | 0 | every corner | F | met, extracted |
| count_errors, quiet mode | 0 | 0 | every corner | Q | met, extracted |
| count_errors_040, quiet, 0.40 V (stretch) | 0 | 0 | every corner | Q | met, extracted |
| startup: bits wrong after the power-on write | 0 | 0 | every corner | F | met, extracted |
| unit_cap_share | >= 85% | 92.91% | ff | V | met, extracted |
| column_share (signoff/column.toml) | >= 85% | met at tt, ss, ff | | V | met, extracted |
| dac_match, C_DACN/C_COL - 1 | +-0.15% | -0.016% | fnsp | V | met, extracted |
| hold_snm, mean - 3 sigma of 30 | >= 60 mV | met, about 180 mV | | V | met, schematic |
| snm_gain (stretch) | >= 15 mV | 15.53 mV | ff | V | met, schematic |
| write_time, 0 C | <= 2 us | 0.564 us | ss | V | met, extracted |
| comp_noise_fast, estimate from .noise | <= 0.8 mV | 0.156 mV | ff | V | met |
| comp_noise_quiet, estimate from .noise | <= 0.4 mV | 0.097 mV | ff | V | met |
| threshold_error, 3 sigma of 25 | <= 6 mV | no figure | tt, 70 C, quiet | V | pending |
| power_analog, fast, 100 kS/s | <= 1 uW | 0.291 uW | tt | V | met |
| plate_settle, 0xA5C3 and 0xFFFE | <= 1.5 us | 0.590 us | ss | V | met, extracted |
| plate_zero | <= 1.5 us | 0.492 us | ss | V | met, extracted |
| plate_excursion | <= 10% | 7.89% | ss, 0xFFFE | V | met, extracted |
| func_excursion | <= 10% | 7.79% | fnsp | F | met, extracted |
| reset_plate, held level | <= 2 mV | 0.085 mV | fnsp | R, S | met at every corner, extracted |
| reset_kick, write edges included | <= 2 mV | 20.5 mV | ff | F | missed, extracted |
| decide_errors at +-0.3 mV | 0 | 2 | ss, snfp | V | missed, extracted |
| decide_energy, fast | <= 0.3 pJ | 0.395 pJ | tt | V | missed, extracted |
| model, logic bench, reset test, flow, total power | | not built | | | pending |

DEC settles within 134 ns of CLKC's fall in fast mode and 290 ns in quiet mode at ss (run V,
bench decide). The extracted column is 4178 um2; the worst row couples 0.018 fF from X to COL.

![hw_column layout](doc/hw_column_layout.png)

## Commands

    make demo       # the whole column at tt, fast mode (bench func through `signoff sim`)
    make test       # pytest, then `signoff run` on every configuration in signoff/, whole
    make corners    # write, power and thresh at every corner of the lock; recorded in doc/corners.md
    make crossings  # each block's short benches at the crossings of the ranges; doc/crossings.md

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

## Project layout

- cells/: one hand-written SPICE subcircuit a block, sizing reasons beside the devices.
- layout/: the klayout.db script that draws hw_column (build/gds/hw_column.gds) and its plot.
- rtl/: the SAR logic. benches/sv/ and benches/lib/: the bench-only users of the logic and the
  d_cosim harness with its kit interface cells.
- benches/: plain ngspice decks, one a bench, and the command bench thresh (hwmeas/thresh.py).
- hwmeas/: measurement code (SNM flip point, noise integration, threshold search) with its tests
  in tests/ and their inputs in tests/cases/. tests/faults/: the planted faults' patches.
- signoff/: the configurations (humwell.toml, column.toml), the locked limits (equal copies), the
  threshold rows (thresh_rows.toml, made by thresh_rows.py) and the pending list. mk/: the
  configurations of the recorded sweeps.
- doc/: design failures (failures.md), the design review table (design_review.rst), the recorded
  sweeps and the layout plot.
