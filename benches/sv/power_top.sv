// Bench-only user of hw_sar for the power bench: 0xA5C3 and four back-to-back conversions.

`timescale 1ns / 1ps

module power_top (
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
    output logic        pwin,
    output logic        fin
);
    parameter int RESET_CYCLES = 4;
    parameter int PERIOD = 10;                  // rising edges from one start to the next
    localparam logic [15:0] PATTERN = 16'hA5C3;

    logic [4:0] count;
    logic       done, ready;
    sar_user u (.clk, .quiet, .dec, .wl, .xr, .xb, .rst, .ofs, .ofsn, .gn, .clkc, .qen, .wen, .dout,
                .count, .done, .ready);

    initial begin
        count_err = '0; pwin = 1'b0; fin = 1'b0;
    end

    function automatic int ones(input logic [15:0] v);
        int n = 0;
        for (int i = 0; i < 16; i++) n += v[i];
        return n;
    endfunction

    logic [15:0] rows [4] = '{16'h000F, 16'h00FF, 16'h0FFF, 16'hFFFF};
    int unsigned first, e;
    logic [4:0]  n;

    initial begin
        u.reset_for(RESET_CYCLES);
        for (int a = 0; a < 16; a++) u.write_bit(a, PATTERN[a]);
        for (int k = 0; k < 4; k++) begin
            if (k > 0) u.until_edge(first + PERIOD * k);
            u.begin_convert(rows[k], e);
            if (k == 0) begin
                first = e;
                pwin <= 1'b1;
            end
            if (e != first + PERIOD * k && count_err != 8'hFF) count_err = count_err + 1;
            u.end_convert(n);
            if (n !== ones(rows[k] & PATTERN) && count_err != 8'hFF) count_err = count_err + 1;
        end
        u.until_edge(first + PERIOD * 4);
        u.tick();                               // edge first + 40
        pwin <= 1'b0;
        fin <= 1'b1;
    end
endmodule
