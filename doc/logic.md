# The SAR logic (hw_sar)

hw_sar sequences the column's conversions and writes and runs the power-on write. It is built to
clock as few flops as it can. The phase of a conversion is a five-bit Johnson ring, in which one
bit moves at each rising edge, and every line to the analog is decoded from two ring bits, from
one flop or from a decision latch that has settled before the line depends on it, so no line
glitches. Each ring bit and the rows' half-cycle flop has its own clock gate and sees an edge
only when it changes. The SAR keeps no flops: each decision is held in a latch that is open in
the low half of its own trial. The row pattern, the mode and the write's address and data are
held in latches that the accepting edge closes.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | 1 MHz in fast mode, 250 kHz in quiet mode |
| rst_n | in | asynchronous assert, released just after a rising edge |
| start, x[15:0], quiet | in | conversion request, its active rows and its mode |
| we, addr[3:0], din | in | write request, the bit and its value |
| dec | in | the comparator's decision (1: COL above DACN) |
| ready | out | high exactly when a request raised now is accepted at the next edge |
| count[4:0], done | out | the count, valid while done is high (cycle 8) |
| xr[15:0], xb[15:0] | out | each row's plate switch to its bit, and to VSS |
| rst | out | column, DACN and offset midpoints to their reset levels |
| ofs, ofsn | out | the offset's driven plate to VDDA while ofsn is low |
| gn[4:0] | out | DAC groups 1 (the fifth unit, b4), 1, 2, 4 and 8 to VDDA while low |
| clkc | out | the comparator fires on its falling edge |
| qen | out | quiet mode's capacitors on |
| wl[15:0], wen, dout | out | word lines, bitline drive and its data |

## Conversion

A conversion takes 10 cycles from the edge that accepts its start. Rows switch only for the
bits set in the captured x; the others keep XB high throughout.

| cycle | ring | at the rising edge | at the falling edge |
|---|---|---|---|
| 0 | 00000 | start accepted, RST still high | |
| 1 | 00001 | RST low, XB of the active rows low | X of the active rows high, OFSN low |
| 2 | 00011 | settling | |
| 3 | 00111 | GN: code 16 (every group) | CLKC falls, trial 16 |
| 4 | 01111 | b4 kept; GN: code 8, or 16 once b4 is kept | CLKC falls, trial 8 (not once b4 is kept) |
| 5 | 11111 | b3 kept; GN: trial 4 | CLKC falls |
| 6 | 11110 | b2 kept; GN: trial 2 | CLKC falls |
| 7 | 11100 | b1 kept; GN: trial 1 | CLKC falls |
| 8 | 11000 | b0 kept; X low; done high, count valid | XB, GN and OFSN back high |
| 9 | 10000 | RST high; ready high | |

Notes on the timing:

- X and XB of a row are half a cycle apart at both ends, so a row is never driven both ways.
- RST rises one cycle after X closes and half a cycle after XB, GN and OFSN have returned every
  bottom plate to VSS. COL and DACN then come back to their reset levels by charge conservation
  (DR32).
- Each decision latch is open in the low half of its trial and closed by the rising edge that
  keeps the bit. While it is open, its group's line is held low by the trial's window, so DEC
  reaches the line only after it has settled, and the window then closes with one input moving.
  A group line is low in trial 16, in its own trial, and afterwards while its own decision or
  b4's is 1. The decision left from the last conversion is masked by a window that opens with
  the group's trial (group 8's opens with trial 16, where b4's decision already holds it low).
- The group lines and CLKC's enable are kept as their own cells through synthesis, so that each
  sees a window as one input and cannot be refolded into a mux of ring bits, whose select would
  move at the edge that keeps b4.
- Once b4 is kept the count is 16: the lower bits are masked and the comparator does not fire
  again.
- DEC must settle before the rising edge that keeps it, 500 ns after CLKC's fall in fast mode and
  2000 ns in quiet mode. For decisions near the middle of the range (bench decide, 5 and 7 rows
  active), DEC settles within 122.5 ns in fast mode and 283.3 ns in quiet mode at ss (run E). A
  decision at the top of the range, the trial of code 16 with every row active, settles later,
  still within the low half (bench func).
- The count holds from cycle 8 to the next conversion's cycle 2; done marks it. In cycles 3 to 7
  it follows the decision latches and may move in a low half.

## Requests

The user raises a request just after a rising edge and holds it until an edge where ready is
high. That edge accepts it, and the data beside it may change right after.

- ready is high while idle and in cycle 9 of a conversion, so starts held high run back to back
  every 10 cycles. It is low during the power-on write and a write.
- x and quiet are taken with an accepted start, addr and din with an accepted we. Their latches
  are open in the low half before the accepting edge, so qen and dout may follow quiet and din
  there while the comparator and the bitlines are idle.
- A write wins over a start raised at the same edge; the start then waits for the write's end.
- A write raised during a conversion waits for its cycle 9.
- A request may rise in the low half, but must not fall before it is accepted: the requests
  reach OR-type clock gates with no latch.

A write takes three cycles: WEN in all three, the addressed word line in the middle one, and
dout held from the accepting edge. ready returns after the third.

## Reset and the power-on write

rst_n clears every flop and latch at once. In reset RST, every XB, every GN and OFSN are high
and X, WL and WEN low, so every bottom plate and node sits at VSS; CLKC is high, ready and done
low. No output is unknown in reset, even with every other input unknown.

The release of reset starts the power-on write: a cycle for the release, then four cycles with
WEN high, every word line high in the second and third, and dout low. ready rises after it. Every
bit and its wells then leave the metastable point at 0. A reset in the middle of a conversion,
a write or the power-on write starts the power-on write again.

## Clocking

An enable that comes from rising-edge state, or a request, is steady while the clock is low, so
each gate is an OR of the clock and the enable's complement (hw_sar_og, kept as its own cell
through synthesis). The clock meets eight gates: the five ring bits, the half-cycle flop, the
write block and CLKC's. Every other gate hangs below the gate of a ring bit or of the write,
and opens only in a cycle where its parent does:

| gate | parent | open in |
|---|---|---|
| capture latches (x and quiet) | ring bit 4 | cycle 9 with an accepted start |
| decision b4 | ring bit 3 | cycle 3 (masked in cycle 8 by ring bit 4) |
| decision b3 | ring bit 4 | cycle 4 (masked in cycle 9 by ring bit 4) |
| decision b2 | ring bit 0 | cycle 5 (masked in cycle 0 by RST) |
| decision b1 | ring bit 1 | cycle 6 (masked in cycle 1 by ring bit 0) |
| decision b0 | ring bit 2 | cycle 7 (masked in cycle 2 by ring bit 1) |
| address and data latches | write block | the accepting edge of a write |

| what | edges a conversion |
|---|---|
| ring, one bit a cycle | 10 |
| half-cycle flop (rows and offset) | 2 |
| decision latches | 5 latches, once |
| capture latches (x and quiet) | 17 latches, once |

The power workload (0xA5C3 written, then 4, 8, 12 and 16 active rows in turn, fast mode, starts
back to back) clocks 1.20 flops a cycle and opens 2.16 latches a cycle, taken from the edges on
each flop's and latch's clock pin in the gate-level simulation of the routed netlist (flow run
below).

## Verification

- tests/rtl/tb_hw_sar.sv compares every line with a model written by cycle number in the middle
  of every half cycle, fails a line that moves away from a clock edge or twice at one edge, and
  fails an RST that rises while a row, group or offset line is active (pytest, with slips planted
  in copies of the RTL).
- benches/sv/logic_bench.sv is the sign-off bench (command bench logic): hw_sar around the column
  model at its typical parameters, with fixed-seed random weights, rows, modes, supplies and
  request timing, every count against popcount(x & w), the request and line rules, writes read
  back from the model, and 24 resets in conversions, writes and the power-on write. It prints
  logic.failures and logic.unknown_outputs.
- tests/faults/logic_start_beats_write.patch drops the write-wins rule. Planted in a copy of
  commit b13f1d6 and run through `signoff sim ... logic`, it gave 10168 failures (row logic_bench
  missed) and no unknown output.

| figure | value | run |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/humwell.toml logic`, commit b13f1d6, 2026-12-25 |
| logic.unknown_outputs | 0 | same run: 1101 conversions (619 quiet), 2939 writes, 24 resets |
| func at tt, fast mode: count and readback errors | 0 | `signoff sim ... func --corner tt --at quiet=0`, commit b13f1d6, 2026-12-25 (also 0 at vdda 0.40) |
| power_analog at tt | 0.2405 uW | `signoff sim ... power --corner tt`, commit b13f1d6, 2026-12-25 |

## The stock flow

flow/run_flow.py runs the kit's stock OpenROAD flow scripts (platform sky130hd) on hw_sar in a
run folder outside the repository, with flow/hw_sar.sdc. It then times the routed netlist at the
slow and fast files in one session each, and takes its power at tt with the workload's activity
from a gate-level Icarus run of 6_final.v (the kit's primitives.v and sky130_fd_sc_hd.v,
-DFUNCTIONAL -DUNIT_DELAY=#1) and the flow's parasitics.

- Corners: slow ss_100C_1v60 and fast ff_n40C_1v95. The slow file lies beyond the readout's
  1.62 V and 70 C. The kit has no file above 1.95 V, so the fast file brackets the range's fast
  end by temperature only (40 C colder, 30 mV short of 1.98 V).
- 5% derate, early and late, on cells and nets; a 1 MHz clock. Requests and results are budgeted
  from the mean clock arrival at the registers. DEC arrives 130 ns after the clock's fall.
- Loads: each line's capacitance from its energy budget at 1.8 V and its edges in the workload:
  CLKC 24.7 fF, X, XB and WL 7.7 fF, RST 37 fF, GN, OFS and OFSN 11.6 fF, the rest 5 fF.
- CLKC's edge is held at 0.15 ns at the slow file, as sharp as the benches' inv_2 (0.19 ns there
  and 0.12 ns at tt with this load), which leaves about 0.09 ns at tt (DR34). Its gate is sized
  by hand (or2_4), because repair leaves a clock net alone.
- Clock: one clkbuf_1 drives the clock's eight gates; no tree is built under the gated clocks and
  no delay buffer balances them. Ports are not buffered: each line is driven by its own gate.
- Synthesis maps no adder cells.
- Before CTS the placement's buffers are removed and every cell but CLKC's gate and the clock
  buffer is set to its smallest drive. ABC maps some cells at x2 to x4 (ready's driver, the
  group lines), and the power recovery after the timing repair left them there. The global
  route's repair then restores any cell that misses a slew limit (ready's driver goes back to
  x2).
- The setup slack reads 0.000 at both files. DEC arrives 130 ns after the decision latches open,
  so OpenSTA reports their D pins at zero slack while they borrow (128.7 ns of 499.2 ns at the
  slow file); the borrowed time is checked on the paths from Q. The hold slack is the positive
  part of the figure.

| figure | value | run |
|---|---|---|
| flow.violations (routing, antenna, slew and capacitance) | 0 | `signoff sim signoff/humwell.toml flow`, commit b13f1d6, 2026-12-25 |
| flow.slack_slow_ns (worst of setup and hold) | 0.000 (hold 0.278) | same run |
| flow.slack_fast_ns | 0.000 (hold 0.264) | same run |
| flow.power_uw at tt, workload | 0.774 | same run |

The routed logic meets the specification's 1 uW for itself but not our 0.55 uW budget, and with
0.2405 uW of analog power the total is 1.015 uW against the 1 uW limit, which needs 0.759 uW or
less here. By block the routed power is:

| block | nW |
|---|---|
| ring: flops 116, gates 33, enables 26 | 175 |
| row lines: drivers with their loads 85, enables 34 | 119 |
| SAR: decision latches, group lines with their loads, CLKC's enable | 103 |
| clock buffer and its net | 98 |
| capture latches and their gate | 81 |
| CLKC's gate and line | 69 |
| phase decode and request logic | 62 |
| RST, OFSN, done and ready | 37 |
| half-cycle flop | 25 |
| count | 7 |

The SDC's line loads alone draw 146 nW of this. The flops and latches cost what their edges cost
(about 40 fJ a flop's clock pulse, 27 fJ a latch's and 20 fJ a Q edge in the kit's Liberty), and
the clock's root net alone is 25 fF (8 gate inputs and 11 fF of wire) at 2 MHz of edges.
