// func_top: the user of the func bench (bench-only), around hw_sar, for d_cosim in ngspice.
//
// One input vector [clk quiet dec], one output vector: the IP's lines (wl, xr, xb, rst, ofsn,
// gn, clkc, qen, wen, dout; buses high bit first), then the bench's own outputs.
// Sequence (the plan, section Benches, func; the design review, DR2):
//   1. rst_n low over the first RESET_CYCLES rising edges, while the array supply ramps;
//   2. all ones written (16 writes), counts 0..16 converted (x = 2^n - 1, expect n);
//      each wrong count adds one to count_err;
//   3. only in fast mode (quiet = 0): the pattern 0xA5C3 written (bit i into row i), each
//      bit read as a single-row count (x = 1 << i, expect w_i), all rows converted (expect
//      8, its popcount), each bit read again; each wrong read (the all-rows count too)
//      adds one to read_err;
//   4. fin high, for good.
// Markers for the deck's windows: conv is high while a conversion runs (from its accepting
// edge to the edge after its cycle 7), pat from the pattern's first write on.
// Both error counts saturate at 255.

`timescale 1ns / 1ps

module func_top (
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
    output logic [7:0]  count_err,
    output logic [7:0]  read_err,
    output logic        fin,
    output logic        conv,
    output logic        pat
);
    parameter int RESET_CYCLES = 4;
    localparam logic [15:0] PATTERN = 16'hA5C3;

    logic [4:0] count;
    logic       done, ready;
    sar_user u (.clk, .quiet, .dec, .wl, .xr, .xb, .rst, .ofs, .ofsn, .gn, .clkc, .qen, .wen, .dout,
                .count, .done, .ready);

    initial begin
        count_err = '0; read_err = '0; fin = 1'b0; conv = 1'b0; pat = 1'b0;
    end

    task automatic read_count(input logic [15:0] xv, input int expected, inout logic [7:0] errors);
        int unsigned e;
        logic [4:0]  n;
        u.begin_convert(xv, e);
        conv <= 1'b1;
        u.end_convert(n);
        conv <= 1'b0;
        if (n !== expected && errors != 8'hFF) errors = errors + 1;
    endtask

    initial begin
        u.reset_for(RESET_CYCLES);
        for (int a = 0; a < 16; a++) u.write_bit(a, 1'b1);
        for (int n = 0; n <= 16; n++) read_count((17'd1 << n) - 1, n, count_err);
        if (!quiet) begin
            pat <= 1'b1;
            for (int a = 0; a < 16; a++) u.write_bit(a, PATTERN[a]);
            for (int i = 0; i < 16; i++) read_count(16'd1 << i, PATTERN[i], read_err);
            read_count(16'hFFFF, 8, read_err);
            for (int i = 0; i < 16; i++) read_count(16'd1 << i, PATTERN[i], read_err);
        end
        fin <= 1'b1;
    end
endmodule
