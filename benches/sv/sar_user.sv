// Bench-only user around hw_sar: requests at rising edges by the valid/ready rule.

`timescale 1ns / 1ps

module sar_user (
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
    output logic        ready
);
    logic        rst_n;                   // X until the top's first statement: a real falling edge
    logic        start = 1'b0, we = 1'b0, din = 1'b0;
    logic [15:0] x = '0;
    logic [3:0]  addr = '0;
    int unsigned edge_n = 0;

    hw_sar u_sar (.clk, .rst_n, .quiet, .start, .x, .we, .addr, .din, .dec,
                  .count, .done, .ready, .wl, .xr, .xb, .rst, .ofs, .ofsn, .gn, .clkc, .qen, .wen, .dout);

    task automatic tick();
        @(posedge clk);
        edge_n++;
    endtask

    // hold rst_n low from t = 0 over the first n rising edges, release it at edge n
    task automatic reset_for(input int n);
        rst_n = 1'b0;
        repeat (n) tick();
        rst_n <= 1'b1;
    endtask

    // one write, returns at the edge that accepts it
    task automatic write_bit(input logic [3:0] a, input logic d);
        we <= 1'b1; addr <= a; din <= d;
        tick();
        while (!ready) tick();
        we <= 1'b0;
    endtask

    // a conversion's start: held until accepted; returns at the accepting edge
    task automatic begin_convert(input logic [15:0] xv, output int unsigned accepted);
        start <= 1'b1; x <= xv;
        tick();
        while (!(ready && !we)) tick();
        accepted = edge_n;
        start <= 1'b0;
    endtask

    // the conversion's end: returns at the edge that sees done, with the count
    task automatic end_convert(output logic [4:0] n);
        tick();
        while (!done) tick();
        n = count;
    endtask

    // wait until the edge before e has passed, so that a request raised now meets edge e
    task automatic until_edge(input int unsigned e);
        while (edge_n + 1 < e) tick();
    endtask
endmodule
