// thresh_top: the user of the thresh bench (bench-only), around hw_sar, for d_cosim in ngspice.
//
// One input vector [clk quiet dec], one output vector: the IP's lines (as func_top), then
// count[4:0], done, conv, fin.
// Sequence (the plan, section Benches, thresh): rst_n low over the first RESET_CYCLES rising
// edges; all ones written; then for k = 1..16, S = 5 conversions with k - 1 rows active
// (x = 2^(k-1) - 1), one start accepted every 9 rising edges, so that the deck's controller
// can move the column's reset level VCR between conversions. The count and done of each
// conversion leave on the bench's outputs (valid while done is high, in the conversion's
// cycle 7); conv is high from each accepting edge to the edge after cycle 7. The counts are
// not judged here: VCR moves them on purpose. fin rises at the edge after the last cycle 7.
// Conversion m (0..79) is accepted at edge FIRST + 9 m: see the schedule in the harness's
// notes.

`timescale 1ns / 1ps

module thresh_top (
    input  logic        clk,
    input  logic        quiet,
    input  logic        dec,
    output logic [15:0] wl,
    output logic [15:0] xr,
    output logic [15:0] xb,
    output logic        rst,
    output logic        ofs,
    output logic        ofsn,
    output logic [4:0]  gn,
    output logic        clkc,
    output logic        qen,
    output logic        wen,
    output logic        dout,
    output logic [4:0]  count,
    output logic        done,
    output logic        conv,
    output logic        fin
);
    parameter int RESET_CYCLES = 4;
    parameter int PERIOD = 10;                  // rising edges from one start to the next
    parameter int S = 5;                        // conversions a threshold

    logic ready;
    sar_user u (.clk, .quiet, .dec, .wl, .xr, .xb, .rst, .ofs, .ofsn, .gn, .clkc, .qen, .wen, .dout,
                .count, .done, .ready);

    initial begin
        conv = 1'b0; fin = 1'b0;
    end

    int unsigned first, e, m = 0;
    logic [4:0]  n;

    initial begin
        u.reset_for(RESET_CYCLES);
        for (int a = 0; a < 16; a++) u.write_bit(a, 1'b1);
        for (int k = 1; k <= 16; k++) begin
            for (int s = 0; s < S; s++) begin
                if (m > 0) u.until_edge(first + PERIOD * m);
                u.begin_convert((17'd1 << (k - 1)) - 1, e);
                if (m == 0) first = e;
                conv <= 1'b1;
                u.end_convert(n);
                conv <= 1'b0;
                m++;
            end
        end
        fin <= 1'b1;
    end
endmodule
