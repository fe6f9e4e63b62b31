// hw_sar: the SAR sequencing logic of humwell (synthesisable SystemVerilog).
//
// It sequences one conversion of the column (the plan, section Conversion), writes one bit
// of the array, and drives every 1.8 V gate line of the analog top: WL, X, XB, RST, OFSN,
// GN, CLKC, QEN, WEN and DOUT. The logic counts clock edges only; the clock is 1 MHz in
// fast mode and 250 kHz in quiet mode, set by whoever drives clk.
//
// Reset: rst_n is asserted asynchronously; its release must be synchronous to clk (from
// the system's reset synchroniser: this block has none of its own, which saves two
// free-running flip-flops). In reset rst, every xb, every gn and ofsn are high and clkc
// is high: every bottom plate and node at VSS, the comparator in reset.
//
// Requests (valid/ready). ready is high only when a request will be accepted at the next
// rising edge: in idle, and in the last cycle (cycle 7) of a conversion. A request is
// accepted at a rising edge where it is high and ready is high. start captures x and
// quiet; we captures addr and din. If start and we are both high at an accepted edge,
// the write wins and start is not accepted: the user keeps start high until it is. A
// request that arrives while a conversion or a write runs just waits: a write waits for
// the conversion's end, a start waits while a write runs. Conversions can follow each
// other every 8 cycles; a write takes 3 cycles and one idle cycle before the next request.
//
// Conversion, 8 cycles from the accepting edge (cycle 0 begins there):
//   cycle 0  rst high (COL to VCR, DACN and the offset midpoints to VSS), xb high on every
//            row, gn and ofsn high, clkc high (comparator reset); x and quiet captured,
//            qen = the captured quiet.
//   cycle 1  rising edge: rst low, xb low on active rows (x_i = 1);
//            falling edge: xr high on active rows, ofsn low.
//   2..6     rising edge: the last decision is kept and gn shows the next trial;
//            falling edge: clkc falls and fires the comparator (back high at the next
//            rising edge, where the decision dec is taken).
//   cycle 7  rising edge: the last decision kept, count valid and done high, xr low, gn
//            back high; falling edge: xb high on the rows that were active.
//   then     at the next rising edge (idle, or cycle 0 of the next conversion) ofsn and
//            rst go high again: between conversions everything is in reset.
// xr and xb of a row are one clock edge (half a cycle) apart and never high together;
// inactive rows keep xb high throughout. The comparator keeps a bit when dec = 1 (COL >
// DACN, i.e. n >= D). Trials: D = 16 first (b4). If b4 is kept the count is 16 and the four
// lower bits are cleared without trials: the remaining trial cycles (3..6) still pass with
// gn showing code 16 (all low) held, and clkc stays high in them (no comparator energy).
// Otherwise a binary search on b3..b0, D = b3*8 + b2*4 + b1*2 + b0. gn is active low:
// gn = ~{b3|b4, b2|b4, b1|b4, b0|b4, b4} of the trial code, high outside trial cycles.
// done is a one-cycle pulse (cycle 7) with count valid; count then holds until the end of
// cycle 2 of the next conversion.
//
// Write, 3 cycles from the accepting edge: cycle W0 wen high and dout = din; W1 the word
// line wl[addr] high for the whole cycle; W2 wl low, wen and dout held; wen falls at the
// next edge. dout keeps the last written value afterwards (the write driver ignores it
// while wen is low).
//
// Clock gating by phase (the plan, section Budgets; the design review, DR8). One clock
// gate on the free-running clock (gclk_seq) runs only in cycles with a conversion or a
// write, or with a request waiting; under it, the capture registers (x, quiet, addr, din)
// are clocked once a request (gclk_cap), and clkc is a gated clock that runs only in the
// trial cycles' second halves. The count register is clocked by clkc's rising edges, so
// idle cycles cost no clock power on any register. Flip-flops: 5 sequencer (a Johnson
// code), 1 falling-edge phase, 5 count, 22 capture (clocked only at an accepted request).
//
// Glitches: the state is a Johnson-like code in which every transition that a line's
// decode sees changes one flip-flop, and each line is a single-literal or a two-level
// function of flip-flops that change at different edges, so rst, xr, xb, ofsn, wl and wen
// cannot glitch inside a conversion or a write. clkc comes from a latch-based clock gate
// and cannot pulse outside the trial cycles' second halves. gn may show a sub-nanosecond
// hazard where several bits of the trial code move at one rising edge; the decision is
// half a cycle later. A write accepted at the end of cycle 7 (three state bits move) may
// show such a hazard on gn and on the xb of the rows that were active, at the edge where
// rst rises: the plates are at VSS and COL and DACN are being reset then.

`timescale 1ns / 1ps

module hw_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        quiet,
    input  logic        start,
    input  logic [15:0] x,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic        din,
    input  logic        dec,
    output logic [4:0]  count,
    output logic        done,
    output logic        ready,
    output logic [15:0] wl,
    output logic [15:0] xr,
    output logic [15:0] xb,
    output logic        rst,
    output logic        ofsn,
    output logic [4:0]  gn,
    output logic        clkc,
    output logic        qen,
    output logic        wen,
    output logic        dout
);

    // ---- sequencer state: a Johnson ring for the conversion, three states for a write.
    // Bit j[i] of the ring is high in five consecutive conversion cycles, so each line
    // below is a one- or two-literal function of it.
    localparam logic [4:0] S_IDLE = 5'b00000;
    localparam logic [4:0] S_C0   = 5'b00001;
    localparam logic [4:0] S_C1   = 5'b00011;
    localparam logic [4:0] S_C2   = 5'b00111;
    localparam logic [4:0] S_C3   = 5'b01111;
    localparam logic [4:0] S_C4   = 5'b11111;
    localparam logic [4:0] S_C5   = 5'b11110;
    localparam logic [4:0] S_C6   = 5'b11100;
    localparam logic [4:0] S_C7   = 5'b11000;
    localparam logic [4:0] S_W0   = 5'b00100;
    localparam logic [4:0] S_W1   = 5'b00110;
    localparam logic [4:0] S_W2   = 5'b00010;

    logic [4:0]  j;          // sequencer state
    logic        n1;         // p, half a cycle later (falling edges)
    logic [4:0]  r;          // count register (kept bits)
    logic [15:0] xc;         // captured x
    logic [3:0]  ac;         // captured addr
    logic        dc;         // captured din
    logic        qc;         // captured quiet

    // ---- decodes (each line's hazard analysis is in the header)
    logic idle, c7, a, p, t, first, w1, wdec;
    logic [3:0] ptr;         // the trial bit of b3..b0 in trial cycles 3..6
    assign idle  = ~(j[0] | j[1] | j[2] | j[3]);        // j[4] is never high alone
    assign c7    = j[3] & ~j[2];                        // cycle 7
    assign a     = j[3] | (j[1] & j[0]);                // cycles 1..7 (rst low)
    assign p     = (j[1] | j[2]) & (j[0] | j[3]);       // cycles 1..6
    assign t     = j[2] & (j[0] | j[3]);                // cycles 2..6 (trials)
    assign first = ~j[3];                               // within t: cycle 2 (trial b4)
    assign ptr   = {j[3] & ~j[4], j[4] & j[0], j[1] & ~j[0], ~j[1]};  // within t: cycles 3..6
    assign w1    = j[2] & j[1] & ~j[0] & ~j[3];         // write cycle W1 (word line)
    assign wdec  = (j[2] | j[1]) & ~j[0] & ~j[3];       // write cycles W0..W2

    // ---- requests
    logic acc_we, acc_st;
    assign ready  = rst_n & (idle | c7);
    assign acc_we = ready & we;
    assign acc_st = ready & start & ~we;

    // ---- clocks
    logic gclk_seq, gclk_cap, gclk_c, ck_n;
    // registers that move only in a conversion or a write, or at a request's acceptance
    hw_sar_cg u_cg_seq (.clk(clk),      .en(~idle | start | we),          .rst_n(rst_n), .gclk(gclk_seq));
    // capture registers: one pulse at each accepted request
    hw_sar_cg u_cg_cap (.clk(gclk_seq), .en(acc_we | acc_st),             .rst_n(rst_n), .gclk(gclk_cap));
    // comparator clock: high pulses of the inverted clock in trial cycles, b4 rule applied
    assign ck_n = ~gclk_seq;
    hw_sar_cg u_cg_cmp (.clk(ck_n),     .en(t & (first | ~r[4])),          .rst_n(rst_n), .gclk(gclk_c));
    assign clkc = ~gclk_c;

    // ---- sequencer
    always_ff @(posedge gclk_seq or negedge rst_n) begin
        if (!rst_n) begin
            j <= S_IDLE;
        end else begin
            case (j)
                S_IDLE, S_C7: j <= acc_we ? S_W0 : (acc_st ? S_C0 : S_IDLE);
                S_C0, S_C1, S_C2, S_C3, S_C4, S_C5, S_C6: j <= {j[3:0], ~j[4]};
                S_W0: j <= S_W1;
                S_W1: j <= S_W2;
                S_W2: j <= S_IDLE;
                default: j <= S_IDLE;
            endcase
        end
    end

    // p delayed to the falling edge: the X window opens and OFSN falls half a cycle after
    // RST falls, and XB closes half a cycle after X
    always_ff @(negedge gclk_seq or negedge rst_n) begin
        if (!rst_n) n1 <= 1'b0;
        else        n1 <= p;
    end

    // ---- capture registers
    always_ff @(posedge gclk_cap or negedge rst_n) begin
        if (!rst_n) begin
            xc <= '0;
            ac <= '0;
            dc <= 1'b0;
            qc <= 1'b0;
        end else begin
            xc <= x;                       // only a conversion uses it
            ac <= addr;                    // only a write uses it
            if (acc_we) dc <= din;         // dout moves only with a write
            if (acc_st) qc <= quiet;       // qen moves only with a conversion
        end
    end

    // ---- count register, clocked at the end of each trial cycle (clkc rising)
    always_ff @(posedge clkc or negedge rst_n) begin
        if (!rst_n)        r <= '0;
        else if (first)    r <= {dec, 4'b0000};        // b4 kept or not; lower bits cleared
        else if (!r[4])    r[3:0] <= r[3:0] | (ptr & {4{dec}});
    end

    // ---- outputs
    logic [4:0] code;        // trial code in trial cycles: b4 forces all groups
    assign code  = {first | r[4], r[3:0] | ptr};
    assign gn    = ~({5{t}} & {code[3] | code[4], code[2] | code[4], code[1] | code[4],
                               code[0] | code[4], code[4]});
    assign rst   = ~a;
    assign xr    = xc & {16{p & n1}};
    assign xb    = ~(xc & {16{p | n1}});
    assign ofsn  = ~(n1 | c7);
    assign wl    = {16{w1}} & (16'b1 << ac);
    assign wen   = wdec;
    assign dout  = dc;
    assign qen   = qc;
    assign count = r;
    assign done  = c7;

endmodule

// hw_sar_cg: latch-based clock gate (the kit's sky130_fd_sc_hd__dlclkp does the same with
// no reset). The enable is latched while clk is low, so gclk = clk & en_l cannot glitch;
// rst_n clears the latch so that no gated clock is unknown in reset.
module hw_sar_cg (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic gclk
);
    logic en_l;
    always_latch begin
        if (!rst_n)    en_l = 1'b0;
        else if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
endmodule
