# humwell datasheet

humwell is one compute-in-memory column for SKY130: 16 SRAM bits that compute a 16-row binary dot
product in the charge domain, and a 5-bit SAR that converts the result to the exact count 0..16.
The array runs from VDDA (0.45 to 0.55 V), the readout and logic from VDD (1.62 to 1.98 V).

Each bit is a 6T core with two bias inverters. Each pull-up PMOS sits in its own n-well, driven by
the inverted copy of its own output, so the conducting pull-up is forward-biased and the other
keeps its normal bias ("New SRAM Design Using Body Bias Technique for Ultra Low Power
Applications", Moradi, Wisland, Mahmoodi, Berg, Cao, section II). The bias inverter of the qb half
is also a buffered copy of the stored weight w. It drives the bit's compute port: a row switch
(gate X) onto the bottom plate of one 170 fF MIM unit whose top plate is the column node COL, and
a plate reset (gate XB). Computing never touches the storage nodes.

After reset, with n = sum(x_i w_i) over the 16 rows,

    V_COL  = VCR + VDDA Cu (n + 1/2) / C_COL
    V_DACN = VDDA Cu D / C_DACN

for a DAC code D of 0..16 (groups of 8, 4, 2, 1 and 1 units). The comparator keeps a trial's bit
when COL is above DACN, so the decision at trial D is n >= D with half a count of margin each
side, and the binary search returns n. Both nodes are made from the same unit and both follow
VDDA, so the count is ratiometric and needs no reference voltage. One count is about 25 mV at
VDDA = 0.45 V.

The readout is a PMOS-input StrongARM comparator with a current-limited tail. NMOS switches on
CLKC sample COL and DACN onto two held gates, which open before the tail turns on. Quiet mode
(pin quiet) switches extra MIM capacitance onto the integrating nodes for lower noise, and is
clocked at 250 kHz instead of 1 MHz. The SAR, write and power-on sequencing is synthesisable
SystemVerilog (hw_sar).

## Pins

The macro's pins are those of hw_sar towards the user and the analog top's supplies and VCR.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk | in | VDD | clock: 1 MHz in fast mode, 250 kHz in quiet mode |
| rst_n | in | VDD | reset, asserted low asynchronously, released on a rising clock edge |
| start | in | VDD | conversion request, accepted on a rising edge while ready is high |
| x[15:0] | in | VDD | row inputs, captured with an accepted start |
| quiet | in | VDD | mode of the conversion (1 quiet, 0 fast), captured with an accepted start |
| we | in | VDD | write request, accepted on a rising edge while ready is high; wins over start |
| addr[3:0] | in | VDD | row to write, captured with an accepted we |
| din | in | VDD | value to write, captured with an accepted we |
| count[4:0] | out | VDD | the count 0..16, valid while done is high and held until the next conversion's first trial |
| done | out | VDD | high for one cycle when count is valid |
| ready | out | VDD | high only when a request on the next rising edge will be accepted |
| VCR | in | analog | reset level of COL; tie to VSS |
| VDDA | supply | | array, write driver, DAC and offset drivers (the count's reference) |
| VDD | supply | | comparator, logic and every gate line |
| VSS | ground | | one ground, also the substrate |

Inside the macro hw_sar drives the analog top (cells/humwell.spice) through kit standard cells on
VDD, and DEC returns through one.

| Line | From | Function |
|---|---|---|
| WL[15:0] | hw_sar | word lines (VDD level) |
| X[15:0], XB[15:0] | hw_sar | row switch and plate reset of each row, one clock edge apart |
| RST | hw_sar | resets COL to VCR and DACN and the offset midpoint to VSS |
| OFS, OFSN | hw_sar | the half-count offset unit's bottom plate to VDDA (OFSN low) or VSS |
| GN[4:0] | hw_sar | DAC groups 8, 4, 2, 1, 1: a group's bottom plates are at VDDA while its line is low |
| CLKC | hw_sar | comparator clock: samples on high, decides on its falling edge |
| QEN | hw_sar | quiet-mode capacitance on the integrating nodes |
| WEN, DOUT | hw_sar | write driver enable and data |
| DEC | hw_comp | decision, 1 when COL > DACN |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 0.45 | 0.50 | 0.55 | V |
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 25 | 70 | C |
| Clock, fast mode | | 1 | | MHz |
| Clock, quiet mode | | 250 | | kHz |
| VCR | | VSS | | |

The benches run at these corners, some rows at supplies or temperatures of their own, which are
listed with each figure. The kit's skewed sections are named here by what they do.

| Corner | Process | Temperature (C) | VDDA (V) | VDD (V) | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 25 | 0.50 | 1.80 | typical |
| ss | slow | 0 | 0.45 | 1.62 | high |
| ff | fast | 70 | 0.55 | 1.98 | low |
| snfp | slow NMOS, fast PMOS (kit section "fs") | 0 | 0.45 | 1.62 | typical |
| fnsp | fast NMOS, slow PMOS (kit section "sf") | 70 | 0.45 | 1.62 | typical |

## Operation

### Conversion

A conversion takes 10 clock cycles from the edge that accepts start: 100 kS/s at 1 MHz in fast
mode and 25 kS/s at 250 kHz in quiet mode.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| 0 | start accepted, x and quiet captured; RST high, XB high on every row | |
| 1 | RST low, XB low on the active rows | X high on the active rows, OFSN low |
| 2 | plates and offset settle | |
| 3-7 | GN shows the trial's code, from cycle 4 with the previous decision kept | CLKC fires the comparator |
| 8 | last decision kept, count valid, done high, X low | XB, GN and OFSN high: every bottom plate back at VSS |
| 9 | RST high, ready high | |

X and XB of a row never change on the same edge. RST rises only after every bottom plate is back
at VSS, so COL and DACN return to their reset levels by charge conservation. The plates still held
at VSS, and COL, are pulled below VSS at the ends of a conversion (the lowest-level row, not met).
When the first trial keeps b4 the count is 16 and the four lower trials are skipped with the
comparator's clock gated. Between requests every clock is gated.

### Write

An accepted we writes din into row addr. WEN rises at the accepting edge, so the write driver has
the bitlines at their levels a cycle before the word line rises. The word line (VDD level) is high
for one cycle, WEN falls a cycle after it, and ready is high again at the next edge. A write is
requested one bit at a time.

### Power-on

Releasing rst_n starts a write of 0 into every bit at once. WEN opens a cycle early, all 16 word
lines are high for two cycles and WEN closes a cycle after them, as in any write. Every bit and its
self-biased wells then leave the metastable point in a known state, and ready rises after the write.
Requests wait until then.

### Requests

- ready is high only when a request on the next rising edge will be accepted. It is low during a
  conversion's cycles 0 to 8, during a write and during the power-on write.
- A request is held until an edge with ready high accepts it.
- When we and start are both high on an accepting edge, the write is accepted and start waits.
- A write requested during a conversion is accepted at the conversion's end.
- count keeps its value after done until the first trial of the next conversion.

### Measured timing

The logic's timing below is measured in Icarus on the RTL, with the decision of every trial taken
from the DAC code the logic shows, so it holds for the netlist that the flow routes only as far as
the logic is equivalent to it.

<!-- datasheet:timing -->
| Event | Measured | Unit |
|---|---|---|
| Conversion period with start held high | 10 | cycles |
| done rises | 8 | edge |
| done high | 1 | cycles |
| ready high again | 9 | edge |
| Comparator clocks in a conversion of count 11 | 5 |  |
| Comparator clocks in a conversion of count 16 | 1 |  |
| RST falls | 1 | edge |
| XB falls on the active rows | 2 | half cycles |
| X rises on the active rows | 3 | half cycles |
| OFSN falls | 3 | half cycles |
| X falls | 16 | half cycles |
| XB rises | 17 | half cycles |
| Every GN line back high | 17 | half cycles |
| RST rises | 18 | half cycles |
| Rows whose X and XB moved at the same instant | 0 |  |
| Write: WEN rises | 0 | edge |
| Write: the word line rises | 1 | edge |
| Write: word line high | 1 | cycles |
| Write: WEN ahead of the word line | 1 | cycles |
| Write: WEN after the word line | 1 | cycles |
| Write: ready high again | 3 | edge |
| A write requested during a conversion is accepted after | 10 | cycles |
| Power-on write: WEN high | 4 | cycles |
| Power-on write: all 16 word lines high | 2 | cycles |
| Power-on write: WEN ahead of the word lines | 1 | cycles |
| Power-on: ready high, counted from the first edge after rst_n is released (edge 1) | 5 | edge |

Measured by doc/datasheet/timing_tb.sv on rtl/hw_sar.sv in Icarus, commit 892b786. Edges are rising clock edges counted from the edge that accepts the request (edge 0), and half cycles count every clock edge from that one.
<!-- end datasheet:timing -->

## Electrical characteristics

Each figure is the worst at its corner over the conditions listed, taken by
doc/datasheet/make_datasheet.py from the runs in the table after it. "not yet run" means that no
run in that table measured the figure at that corner. The column "From" says what was simulated.
Every bench of the whole column runs the extracted hw_column (C only), with the other blocks as
schematics with junction areas and estimated wire loads. Limits are the specification's rows, the
project's own rows where the specification sets none, and the plan's budget for the array's static
power. A figure outside its limit is a row not met, and signoff/pending gives the reason for each
such row that it lists. "no value" means that the row's bench ran at that corner and gave no
figure, and the run's report gives the reason.

<!-- datasheet:characteristics -->
| Parameter | Conditions | tt | ss | ff | snfp | fnsp | Limit | Unit | From | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| Count errors over counts 0 to 16, fast mode | quiet 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |  | extracted hw_column | R1 |
| Count errors over counts 0 to 16, quiet mode | quiet 1 | 0 | 0 | 0 | 0 | 0 | at most 0 |  | extracted hw_column | R1 |
| Bits read back wrong plus counts wrong, fast mode | quiet 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |  | extracted hw_column | R1 |
| Bits whose wells disagree with their value after power-on | quiet 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |  | extracted hw_column | R1 |
| Unit capacitance as a share of C_COL |  | 90.21 | 90.46 | 89.97 | 90.13 | 90.24 | at least 85 | % | extracted hw_column | R1 |
| C_DACN / C_COL - 1 |  | -0.03069 | -0.02565 | -0.03962 | -0.03205 | -0.03432 | at least -0.15, at most 0.15 | % | extracted hw_column | R1 |
| Hold SNM, mean - 3 sigma | vdda 0.45; 3sigma of 30 samples | 185.7 | 172.7 | 171.4 | 200.6 | 145.9 | at least 60 | mV | schematic | R1 |
| Hold SNM above a plain 6T cell | vdda 0.45 | 51.64 | 74.51 | 15.53 | 33.44 | 48.85 | at least 15 (stretch) | mV | schematic | R1 |
| Write time, both values | temp 0, vdda 0.45 | not yet run | 0.5641 | not yet run | 0.07575 | not yet run | at most 2 at ss, snfp | us | extracted hw_column | R1 |
| Comparator noise at COL, quiet mode (estimate from .noise) | quiet 1 | 0.251 | 0.2227 | 0.303 | 0.2405 | 0.2686 | at most 0.4 | mV | schematic | R1 |
| Comparator noise at COL, fast mode (estimate from .noise) | quiet 0 | 0.3148 | 0.2698 | 0.3871 | 0.2986 | 0.33 | at most 0.8 | mV | schematic | R1 |
| Worst threshold error at COL, mean + 3 sigma of each sample's largest error, no trim | quiet 1, temp 70, vdda 0.45; 3sigma of 25 samples | 3.834 | not yet run | not yet run | not yet run | not yet run | at most 6 | mV | extracted hw_column | R1 |
| Worst threshold's error at COL, mean +-3 sigma of its signed error, no trim | quiet 1, temp 70, vdda 0.45; 3sigma of 25 samples; worst at threshold 1 | 5.065 | not yet run | not yet run | not yet run | not yet run | at least -6, at most 6 | mV | extracted hw_column | R1 |
| Model thresholds against the transistors | quiet 0, 1 | 0.3038 | 0.2573 | 0.3774 | 0.2818 | 0.263 | at most 3 | mV | model against extracted hw_column | R1 |
| Model bench trials decided off the SAR's path | quiet 0, 1 | 0 | 0 | 0 | 0 | 0 | at most 0 |  | model against extracted hw_column | R1 |
| Wrong decisions at +-0.3 mV | pattern 0xA5C3, 0xFFFE, quiet 0, 1 | 0 | 0 | 0 | 0 | 0 | at most 0 |  | extracted hw_column | R1 |
| Comparator energy a decision, fast mode | pattern 0xA5C3, quiet 0 | 0.2857 | not yet run | not yet run | not yet run | not yet run | at most 0.3 at tt | pJ | extracted hw_column | R1 |
| COL within 0.2 mV after the rows switch on | pattern 0xA5C3, 0xFFFE, vdda 0.45 | not yet run | 0.6013 | not yet run | 0.1926 | not yet run | at most 1.5 at ss, snfp | us | extracted hw_column | R1 |
| Storage nodes' excursion while computing | quiet 0 | 4.675 | 4.742 | 5.577 | 4.88 | 8.168 | at most 10 | % | extracted hw_column | R1 |
| Lowest level of COL, DACN and every plate | quiet 0, 1 | -316 | -292 | -338.9 | -287.4 | -276.1 | at least -50 | mV | extracted hw_column | R1 |
| Analog power, fast mode, 100 kS/s | quiet 0 | 0.2405 | not yet run | not yet run | not yet run | not yet run | at most 1 at tt | uW | extracted hw_column | R1 |
| Array static power between conversions, 0xA5C3 | pattern 0xA5C3 | 31.29 | 0.7282 | 2646 | 1.196 | 173.5 | at most 70 (stretch) | nW | extracted hw_column | R2 |
| Array static power between conversions, 0xFFFF | pattern 0xFFFF | 44.71 | 1.03 | 3777 | 1.482 | 254.2 | at most 70 (stretch) | nW | extracted hw_column | R2 |
| Routed logic's power with its lines, fast mode, 100 kS/s |  | 0.7742 | not yet run | not yet run | not yet run | not yet run | at most 1 at tt | uW | routed logic | R1 |
| Failed checks of the logic bench around the model |  | 0 | not yet run | not yet run | not yet run | not yet run | at most 0 at tt |  | RTL and model | R1 |
| Outputs unknown after reset |  | 0 | not yet run | not yet run | not yet run | not yet run | at most 0 at tt |  | RTL and model | R1 |
| Routing and DRC violations of the routed logic |  | 0 | not yet run | not yet run | not yet run | not yet run | at most 0 at tt |  | routed logic | R1 |
| Worst slack at the slow corner, 5% derate |  | 0 | not yet run | not yet run | not yet run | not yet run | at least 0 at tt | ns | routed logic | R1 |
| Worst slack at the fast corner, 5% derate |  | 0 | not yet run | not yet run | not yet run | not yet run | at least 0 at tt | ns | routed logic | R1 |
| Count errors, quiet mode, VDDA 0.40 V | quiet 1, vdda 0.4 | 0 | 0 | 0 | 0 | 0 | at most 0 (stretch) |  | extracted hw_column | R1 |
<!-- end datasheet:characteristics -->

The runs behind these tables:

<!-- datasheet:runs -->
| Run | Folder | Kind | Corners | Benches | How it was made |
|---|---|---|---|---|---|
| R1 | humwell | signoff run, verdict OPEN | tt, ss, ff, snfp, fnsp | cnoise, colshare, decide, flow, func, logic, model, power, settle, snm, thresh, write | run E: .ci/run (signoff run signoff/humwell.toml, the whole configuration) on a clean clone of commit 892b786, 2026-12-25 |
| R2 | static | signoff sim | tt, ss, ff, snfp, fnsp | pnp, static | make datasheet-static (signoff sim doc/datasheet/static.toml static pnp at every corner), commit 5d1b04d, 2026-12-25 |

Tables and plots made by doc/datasheet/make_datasheet.py on commit 892b786. The two
threshold-error lines of the characteristics table were then written for the script of commit
327100b without refilling the sheet. That script gives them exactly as written from the folder of
.ci/run on a clean clone of 327100b, whose every figure equals run E's.
<!-- end datasheet:runs -->

### Power

The power bench converts the workload (weights 0xA5C3, then 4, 8, 12 and 16 rows active) back to
back at 100 kS/s in fast mode and averages each supply over exactly those 40 cycles. The
comparator is the only load on its VDD. VDDA feeds the plates, the DAC and offset drivers, the
resets and the array's static current together, so we take the static part from the static bench
(doc/datasheet/static.sp, the array holding 0xA5C3 with every line idle) at the same corner and
count the rest of VDDA as the plates, drivers and resets. No bench measures the power in quiet
mode, because the power bench clocks at 1 MHz in either mode. The static bench and the pnp bench below
are not part of sign-off, and `make datasheet-static` runs both at every corner in about half a
core-minute. The routed logic's figure, with the gate lines as its outputs' loads, comes from the
flow. The analog power and the routed logic's together must stay within the specification's 1 uW.

<!-- datasheet:power -->
| Part | Supply | Power (uW) | From | Run |
|---|---|---|---|---|
| Comparator | VDD | 0.1372 | extracted hw_column | R1 |
| Plates, DAC and offset drivers, resets | VDDA | 0.0720 | extracted hw_column | R1, R2 |
| Array static | VDDA | 0.0313 | extracted hw_column | R2 |
| Routed logic with its gate lines | VDD | 0.7742 | routed logic | R1 |
| Total (limit 1 uW) | | 1.0147 | | R1 |
| Interface cells driving the gate lines (cross-check, not in the total) | VDD | 0.0432 | kit cells on transistors | R1 |

signoff's goal figure total_power_uw (spec.power_analog + spec.power_logic, at most 1 uW) is 1.0147 uW in run R1.
<!-- end datasheet:power -->

<!-- datasheet:plot:power_split -->
![Power split](datasheet/power_split.png)

Power split at tt in fast mode at 100 kS/s, workload 0xA5C3 with 4, 8, 12 and 16 rows active (bench power), on transistors: comparator 0.137 uW, VDDA 0.103 uW, of which the array's static power between conversions is 0.031 uW (bench static); routed logic 0.774 uW (bench flow), a total of 1.015 uW. The hatched bar is the kit interface cells' own supply, printed apart as a cross-check of the gate lines. The dashed line is the 1 uW limit. Runs R1 (humwell, commit 892b786), R2 (static, commit 5d1b04d). Drawn by doc/datasheet/plots.py.
<!-- end datasheet:plot:power_split -->

The static bench gives each block on VDDA its own source. Nearly all of the static power is the
column's, and it is highest at the hot corners (ff and fnsp, 70 C).

<!-- datasheet:static -->
| Corner | Weights | Column (nW) | Write driver (nW) | DAC (nW) | Sum (nW) | Bits flipped | Run |
|---|---|---|---|---|---|---|---|
| tt | 0xA5C3 | 31.28 | 0.0106 | 0.001387 | 31.29 | 0 | R2 |
| tt | 0xFFFF | 44.7 | 0.0106 | 0.001387 | 44.71 | 0 | R2 |
| ss | 0xA5C3 | 0.7187 | 0.008506 | 0.001015 | 0.7282 | 0 | R2 |
| ss | 0xFFFF | 1.021 | 0.008506 | 0.001015 | 1.03 | 0 | R2 |
| ff | 0xA5C3 | 2646 | 0.02945 | 0.01379 | 2646 | 0 | R2 |
| ff | 0xFFFF | 3777 | 0.02945 | 0.01379 | 3777 | 0 | R2 |
| snfp | 0xA5C3 | 1.187 | 0.008506 | 0.001016 | 1.196 | 0 | R2 |
| snfp | 0xFFFF | 1.473 | 0.008506 | 0.001016 | 1.482 | 0 | R2 |
| fnsp | 0xA5C3 | 173.5 | 0.0275 | 0.009978 | 173.5 | 0 | R2 |
| fnsp | 0xFFFF | 254.2 | 0.0275 | 0.009978 | 254.2 | 0 | R2 |
<!-- end datasheet:static -->

### Decision timing

DEC must be settled before the rising edge that keeps it. The decide bench measures the settling
after CLKC falls for decisions near the middle of the range (5 and 7 rows active), and the logic's
timing constraints use that bound for those decisions only. A decision at the top of the range,
the trial of code 16 with every row active, settles later, still within the low half (bench func).
The decide bench also prints the largest difference between the comparator's kicks on COL and on
DACN in a decision.

<!-- datasheet:decide -->
| Corner | Mode | DEC settled after CLKC falls (ns) | Worst kick difference COL - DACN (mV) | Run |
|---|---|---|---|---|
| tt | fast | 66 | 0.001 | R1 |
| tt | quiet | 161 | 0.002 | R1 |
| ss | fast | 122 | 0.011 | R1 |
| ss | quiet | 283 | 0.002 | R1 |
| ff | fast | 41 | 0.001 | R1 |
| ff | quiet | 88 | 0.001 | R1 |
| snfp | fast | 89 | 0.005 | R1 |
| snfp | quiet | 191 | 0.001 | R1 |
| fnsp | fast | 102 | 0.002 | R1 |
| fnsp | quiet | 250 | 0.002 | R1 |
<!-- end datasheet:decide -->

## The column model

hw_model is a real-number SystemVerilog model of the column, the reference DAC and the
comparator. Its ports are the analog top's lines, so hw_sar runs around it in Icarus as it runs
around the transistors in ngspice. Its equations and parameters are given in
[The real-number model](model.md), sections Equations and Parameters.

The model bench takes the model's parameters from the transistors at the corner it runs at, finds
the model's 16 code thresholds in Icarus, and replays those 16 conversions on the transistors
(the extracted column, the other blocks as schematics). A difference is the transistors' input
less the model's at the decisive trial, and its magnitude must stay within 3 mV at every corner in
both modes. A trial before the decisive one that the transistors decided the other way would have
taken the conversion off the SAR's path, so such trials are counted as well.

<!-- datasheet:model -->
The worst difference of the 10 rows below is 0.377 mV, at ff in quiet mode, threshold 15 (run R1), against the limit of 3 mV.

| Corner | Mode | Worst difference (mV) | At threshold | Differences, lowest to highest (mV) | Trials off the SAR's path | Unit share of C_COL, 16 units (%) | Comparator trip (uV) | Kick after a 1, after a 0 (uV) | Transistors | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 0.304 | 15 | -0.304 to +0.155 | 0 | 89.98 | -8 | -74, 29 | extracted hw_column | R1 |
| tt | quiet | 0.287 | 15 | -0.287 to +0.166 | 0 | 89.98 | -8 | -73, 30 | extracted hw_column | R1 |
| ss | fast | 0.257 | 15 | -0.257 to +0.107 | 0 | 90.28 | -8 | -61, 18 | extracted hw_column | R1 |
| ss | quiet | 0.254 | 15 | -0.254 to +0.113 | 0 | 90.28 | 9 | -62, 18 | extracted hw_column | R1 |
| ff | fast | 0.374 | 15 | -0.374 to +0.178 | 0 | 89.58 | -8 | -93, 38 | extracted hw_column | R1 |
| ff | quiet | 0.377 | 15 | -0.377 to +0.247 | 0 | 89.58 | -8 | -99, 43 | extracted hw_column | R1 |
| snfp | fast | 0.282 | 15 | -0.282 to +0.142 | 0 | 89.89 | -8 | -66, 25 | extracted hw_column | R1 |
| snfp | quiet | 0.262 | 15 | -0.262 to +0.145 | 0 | 89.89 | -8 | -62, 25 | extracted hw_column | R1 |
| fnsp | fast | 0.263 | 15 | -0.263 to +0.146 | 0 | 89.86 | -8 | -71, 30 | extracted hw_column | R1 |
| fnsp | quiet | 0.260 | 15 | -0.260 to +0.131 | 0 | 89.86 | -5 | -72, 29 | extracted hw_column | R1 |
<!-- end datasheet:model -->

## The logic

hw_sar is synthesisable SystemVerilog, described in [The SAR logic (hw_sar)](logic.md). The logic
bench runs it around the column model at its typical parameters in Icarus, with fixed-seed random
weights, rows, modes and request timing, and checks every count against popcount(x & w), the
request and line rules, every write read back, and resets in the middle of conversions, writes and
the power-on write. The stock OpenROAD flow routes hw_sar on the kit's sky130hd cells and times it
at its slow and fast Liberty corners. Its power is taken at the typical Liberty corner with the
power workload's activity and each gate line's load, and it is the logic's part of the power
split. Neither bench simulates a process corner of the analog, so each runs once under the name
tt.

<!-- datasheet:logic -->
| Figure | Value | Bench | Run |
|---|---|---|---|
| Conversions checked against popcount(x & w) | 1101 | logic | R1 |
| of which in quiet mode | 619 | logic | R1 |
| Writes, each read back | 2939 | logic | R1 |
| Resets in conversions, writes and the power-on write | 24 | logic | R1 |
| Failed checks | 0 | logic | R1 |
| Outputs unknown after reset | 0 | logic | R1 |
| Routing, antenna, slew and capacitance violations of the routed logic | 0 | flow | R1 |
| Worst slack at the slow Liberty corner, 5% derate (ns) | 0 | flow | R1 |
| Worst slack at the fast Liberty corner, 5% derate (ns) | 0 | flow | R1 |
| Routed logic's power with its lines, workload, 100 kS/s (uW) | 0.7742 | flow | R1 |
<!-- end datasheet:logic -->

## Curves

<!-- datasheet:plot:transfer -->
![Count transfer in both modes](datasheet/transfer.png)

Counts converted by the whole column (bench func) with all ones stored and n rows active, run R1 (humwell, commit 892b786). func compares each count with n and prints only the number of wrong counts, so a series with none is drawn as count = n (markers moved apart sideways to be seen); 15 func runs. Drawn by doc/datasheet/plots.py.
<!-- end datasheet:plot:transfer -->

<!-- datasheet:plot:threshold_hist -->
![Threshold-error histogram](datasheet/threshold_hist.png)

Signed errors of the 16 decision thresholds from the ideal half-count levels at COL, over 25 mismatch samples (bench thresh, tt, quiet 1, temp 70, vdda 0.45), run R1 (humwell, commit 892b786). The dashed lines are the 6 mV limit. Drawn by doc/datasheet/plots.py.
<!-- end datasheet:plot:threshold_hist -->

<!-- datasheet:thresholds -->
400 signed thresholds from 25 mismatch samples at tt (quiet 1, temp 70, vdda 0.45), run R1 (humwell, commit 892b786): mean +0.121 mV, standard deviation 1.489 mV, lowest -3.554 mV, highest +3.023 mV.
<!-- end datasheet:thresholds -->

<!-- datasheet:plot:butterfly -->
![Hold butterfly against the plain 6T](datasheet/butterfly.png)

Hold butterfly at tt, VDDA 0.45 V, no mismatch (bench snm), run R1 (humwell, commit 892b786). Each point is a stable state of the series-source ramp mapped onto the half that it loads (q half: input qb + vn, output q; qb half: input q - vn, output qb), so the curves stop at the flip points and the unstable middle is not traced. SNM is the smaller flip point that the bench's post script reads from the same ramp. Drawn by doc/datasheet/plots.py.
<!-- end datasheet:plot:butterfly -->

<!-- datasheet:plot:layout -->
![Layout of hw_column](datasheet/layout.png)

hw_column from build/gds/hw_column.gds as drawn by layout/hw_column.py on commit 892b786, turned a quarter with row 0 on the left: 211.0 by 19.8 um. Above, the whole column (wells, metal 3, metal 4 and the MIM units); below, its first 46 um with every layer. Drawn with the klayout module by doc/datasheet/plots.py.
<!-- end datasheet:plot:layout -->

## Estimates that no simulation gives

### Comparator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the
comparator's noise is an estimate. The cnoise bench holds the comparator at its decision-phase
operating point, runs .noise at the lowest and highest common mode of a conversion, and
integrates the input-referred density over the integration window with a sinc^2 weight. A held
gate floats, and its capacitance grows when the tail turns on, so a difference on COL reaches the
pair scaled by the gate's charge gain (C_reset / C_eval). The bench measures that gain against a
copy with driven gates and divides the window noise by it, then adds the kT/C held on the gates
in quadrature. The worse common mode is the figure.

<!-- datasheet:noise -->
| Corner | Mode | Noise at COL (mV rms) | Window part, low and high common mode (mV) | Held on the gates (mV) | Held gate's gain, low and high | Run |
|---|---|---|---|---|---|---|
| tt | fast | 0.315 | 0.227, 0.210 | 0.221 | 0.626, 0.659 | R1 |
| tt | quiet | 0.251 | 0.124, 0.110 | 0.220 | 0.604, 0.647 | R1 |
| ss | fast | 0.270 | 0.181, 0.164 | 0.201 | 0.661, 0.714 | R1 |
| ss | quiet | 0.223 | 0.097, 0.084 | 0.201 | 0.623, 0.669 | R1 |
| ff | fast | 0.387 | 0.300, 0.285 | 0.247 | 0.614, 0.636 | R1 |
| ff | quiet | 0.303 | 0.178, 0.164 | 0.247 | 0.594, 0.623 | R1 |
| snfp | fast | 0.299 | 0.212, 0.192 | 0.210 | 0.635, 0.686 | R1 |
| snfp | quiet | 0.240 | 0.116, 0.099 | 0.210 | 0.604, 0.665 | R1 |
| fnsp | fast | 0.330 | 0.233, 0.223 | 0.235 | 0.698, 0.727 | R1 |
| fnsp | quiet | 0.269 | 0.133, 0.119 | 0.235 | 0.673, 0.718 | R1 |
<!-- end datasheet:noise -->

### Substrate current of the forward-biased wells

The conducting pull-up of every bit has its n-well at 0 V while its source sits at VDDA, so its
p+ source, the well and the p substrate form a vertical PNP with its emitter junction forward
biased. The kit's MOSFET models hold that junction as a diode to the well terminal only, so in
simulation all of its current returns through the bias inverter that holds the well and none
reaches the substrate. The kit's own vertical PNP (sky130_fd_pr__pnp_05v5_W0p68L0p68) is a
separate device and is not part of the cell's models, so the substrate current is an estimate and
not a simulated figure.

We bound the junction current from above by the column's static current in the static bench,
which also holds the devices' leakage. The pnp bench gives the kit PNP's current gain at each
corner for emitter currents of 1 nA to 1 uA. If the modelled diode current is the emitter current,
the substrate takes beta/(beta + 1) of it, so at most the whole current. If it is the base current,
the substrate takes beta times it in addition, which would also add that much to the VDDA current
that the simulated power holds. The kit provides no model of the PMOS's own parasitic PNP to decide
between the two views, so both are given.

<!-- datasheet:substrate -->
| Corner | Column static current, 0xA5C3 (nA) | PNP gain, 1 nA to 1 uA | Substrate current, emitter view (nA) | Substrate current, base view (nA) | Runs |
|---|---|---|---|---|---|
| tt | 62.6 | 9.6 to 13.6 | at most 62.6 | at most 851 | R2 |
| ss | 1.6 | 8.2 to 13.3 | at most 1.6 | at most 21.2 | R2 |
| ff | 4812 | 13.0 to 16.5 | at most 4812 | at most 79181 | R2 |
| snfp | 2.64 | 10.0 to 17.5 | at most 2.64 | at most 46 | R2 |
| fnsp | 386 | 8.8 to 10.3 | at most 386 | at most 3989 | R2 |
<!-- end datasheet:substrate -->

For comparison, the junction part alone from the kit's card (pfet_01v8 jsws 8e-10 A/m, njs 1.36)
is about 2 nA a bit at 0.5 V and 25 C and about 100 nA a bit at 0.55 V and 70 C.
