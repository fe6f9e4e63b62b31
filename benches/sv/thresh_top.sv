// thresh_top: the bench's user of hw_sar for the threshold search in d_cosim.

`timescale 1ns / 1ps

module thresh_top (
    input  logic        clk,
    input  logic        quiet,
    input  logic        dec,
    input  logic        adv,        // sampled before each start: next threshold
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
    output logic        conv,       // from each accepting edge to the edge after done
    output logic        fin         // adv seen after threshold 16
);
    parameter int RESET_CYCLES = 4;
    parameter int PERIOD = 10;      // rising edges from one start to the next

    logic ready;
    sar_user u (.clk, .quiet, .dec, .wl, .xr, .xb, .rst, .ofs, .ofsn, .gn, .clkc, .qen, .wen, .dout,
                .count, .done, .ready);

    initial begin
        conv = 1'b0; fin = 1'b0;
    end

    int unsigned first, e, m = 0;
    int          k = 1;
    logic [4:0]  n;

    // Threshold k converts with k - 1 rows active. The deck sets adv between the two edges
    // before each start, so that it can choose each conversion's threshold from the last one.
    initial begin
        u.reset_for(RESET_CYCLES);
        for (int a = 0; a < 16; a++) u.write_bit(a, 1'b1);
        forever begin
            if (m > 0) begin
                u.until_edge(first + PERIOD * m);
                if (adv === 1'b1) k++;
            end
            if (k > 16) break;
            u.begin_convert((17'd1 << (k - 1)) - 1, e);
            if (m == 0) first = e;
            conv <= 1'b1;
            u.end_convert(n);
            conv <= 1'b0;
            m++;
        end
        fin <= 1'b1;
    end
endmodule
