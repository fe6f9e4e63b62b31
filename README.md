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

<!-- results: made by doc/readme_results.py from a sign-off run's table; do not edit by hand -->
<!-- end of results -->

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
