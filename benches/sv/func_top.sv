// Bench-only user of hw_sar for the func bench: all ones and every count, then 0xA5C3 read back.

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
