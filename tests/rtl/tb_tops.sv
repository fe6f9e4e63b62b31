// Icarus bench of the d_cosim tops against an ideal column; prints the schedules the decks use.

`timescale 1ns / 1ps

module tb_analog (
    input  logic [15:0] wl, xr, xb,
    input  logic        rst, ofsn, clkc, wen, dout,
    input  logic [4:0]  gn,
    output logic        dec
);
    logic [15:0] arr = '0;
    initial dec = 1'b0;
    function automatic int ones(input logic [15:0] v);
        int n = 0;
        for (int i = 0; i < 16; i++) n += (v[i] === 1'b1);
        return n;
    endfunction
    for (genvar i = 0; i < 16; i++) begin : g_row
        always @(negedge wl[i]) if (wen === 1'b1) arr[i] = dout;
    end
    always @(negedge clkc) begin
        int d;
        d = !gn[0] ? 16 : 8 * !gn[4] + 4 * !gn[3] + 2 * !gn[2] + !gn[1];
        dec = ones(xr & arr) >= d;
    end
endmodule

module tb_tops;
    logic clk_f = 1'b0, clk_q = 1'b0;       // fast 1 MHz, quiet 250 kHz
    initial forever begin #500  clk_f = 1'b1; #500  clk_f = 1'b0; end
    initial forever begin #2000 clk_q = 1'b1; #2000 clk_q = 1'b0; end
    int unsigned ef = 0, eq = 0;             // rising edges so far
    always @(posedge clk_f) ef++;
    always @(posedge clk_q) eq++;

    // ---- func, fast and quiet
    wire [15:0] f0_wl, f0_xr, f0_xb, f1_wl, f1_xr, f1_xb;
    wire [4:0]  f0_gn, f1_gn;
    wire [7:0]  f0_ce, f0_re, f1_ce, f1_re;
    wire        f0_rst, f0_ofs, f0_ofsn, f0_clkc, f0_qen, f0_wen, f0_dout, f0_fin, f0_conv, f0_pat, f0_dec;
    wire        f1_rst, f1_ofs, f1_ofsn, f1_clkc, f1_qen, f1_wen, f1_dout, f1_fin, f1_conv, f1_pat, f1_dec;
    func_top f0 (clk_f, 1'b0, f0_dec, f0_wl, f0_xr, f0_xb, f0_rst, f0_ofs, f0_ofsn, f0_gn, f0_clkc, f0_qen,
                 f0_wen, f0_dout, f0_ce, f0_re, f0_fin, f0_conv, f0_pat);
    tb_analog a0 (f0_wl, f0_xr, f0_xb, f0_rst, f0_ofsn, f0_clkc, f0_wen, f0_dout, f0_gn, f0_dec);
    func_top f1 (clk_q, 1'b1, f1_dec, f1_wl, f1_xr, f1_xb, f1_rst, f1_ofs, f1_ofsn, f1_gn, f1_clkc, f1_qen,
                 f1_wen, f1_dout, f1_ce, f1_re, f1_fin, f1_conv, f1_pat);
    tb_analog a1 (f1_wl, f1_xr, f1_xb, f1_rst, f1_ofsn, f1_clkc, f1_wen, f1_dout, f1_gn, f1_dec);

    // ---- power, fast
    wire [15:0] p_wl, p_xr, p_xb;
    wire [4:0]  p_gn;
    wire [7:0]  p_ce;
    wire        p_rst, p_ofs, p_ofsn, p_clkc, p_qen, p_wen, p_dout, p_pwin, p_fin, p_dec;
    power_top p (clk_f, 1'b0, p_dec, p_wl, p_xr, p_xb, p_rst, p_ofs, p_ofsn, p_gn, p_clkc, p_qen, p_wen,
                 p_dout, p_ce, p_pwin, p_fin);
    tb_analog ap (p_wl, p_xr, p_xb, p_rst, p_ofsn, p_clkc, p_wen, p_dout, p_gn, p_dec);

    // ---- thresh, quiet
    wire [15:0] t_wl, t_xr, t_xb;
    wire [4:0]  t_gn, t_count;
    wire        t_rst, t_ofs, t_ofsn, t_clkc, t_qen, t_wen, t_dout, t_done, t_conv, t_fin, t_dec;
    logic       t_adv = 1'b0;        // five conversions a threshold, as a search might ask
    thresh_top th (clk_q, 1'b1, t_dec, t_adv, t_wl, t_xr, t_xb, t_rst, t_ofs, t_ofsn, t_gn, t_clkc, t_qen, t_wen,
                   t_dout, t_count, t_done, t_conv, t_fin);
    tb_analog at (t_wl, t_xr, t_xb, t_rst, t_ofsn, t_clkc, t_wen, t_dout, t_gn, t_dec);

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t: %s", $realtime, what);
    endtask

    // fin edges (the edge at which fin rises), markers
    always @(posedge f0_fin) $display("func_fast_fin_edge = %0d", ef);
    always @(posedge f1_fin) $display("func_quiet_fin_edge = %0d", eq);
    always @(posedge p_fin)  $display("power_fin_edge = %0d", ef);
    always @(posedge t_fin)  $display("thresh_fin_edge = %0d", eq);
    always @(posedge f0_pat) $display("func_fast_pat_edge = %0d", ef);
    always @(posedge p_pwin) $display("power_pwin_rise_edge = %0d", ef);
    always @(negedge p_pwin) $display("power_pwin_fall_edge = %0d", ef);
    int conv_f0 = 0, conv_f1 = 0, conv_p = 0;
    always @(posedge f0_conv) begin
        conv_f0++;
        if (conv_f0 == 1) $display("func_fast_first_conv_edge = %0d", ef);
    end
    always @(posedge f1_conv) conv_f1++;
    always @(negedge p_rst) conv_p++;

    // thresh schedule: each conversion's accepting edge and the edge of its cycle 8 (done)
    int m = 0, first_accept = 0;
    always @(posedge t_conv) begin
        if (m == 0) first_accept = eq;
        else if (eq != first_accept + 10 * m) fail($sformatf("thresh conversion %0d accepted at edge %0d", m, eq));
        if (m < 2 || m == 79) $display("thresh_conv%0d_accept_edge = %0d", m, eq);
    end
    always @(posedge t_done) begin
        if (eq != first_accept + 10 * m + 8) fail($sformatf("thresh conversion %0d: done at edge %0d", m, eq));
        if (t_count != m / 5) fail($sformatf("thresh conversion %0d: count %0d, expected %0d", m, t_count, m / 5));
        if (m < 2 || m == 79) $display("thresh_conv%0d_done_edge = %0d", m, eq);
        m++;
        t_adv <= (m % 5 == 0);
    end

    initial begin
        wait (f0_fin && f1_fin && p_fin && t_fin);
        #10;
        $display("func_fast_count_err = %0d", f0_ce);
        $display("func_fast_read_err = %0d", f0_re);
        $display("func_fast_conversions = %0d", conv_f0);
        $display("func_quiet_count_err = %0d", f1_ce);
        $display("func_quiet_read_err = %0d", f1_re);
        $display("func_quiet_conversions = %0d", conv_f1);
        $display("power_count_err = %0d", p_ce);
        $display("power_conversions = %0d", conv_p);
        $display("thresh_conversions = %0d", m);
        $display("thresh_first_accept_edge = %0d", first_accept);
        if (f0_ce || f0_re || f1_ce || f1_re || p_ce) fail("a top counted errors against the ideal stand-in");
        if (conv_f0 != 17 + 33 || conv_f1 != 17 || conv_p != 4 || m != 80) fail("conversion counts");
        $display("failures = %0d", failures);
        if (failures) $fatal(1, "tops bench failed");
        $finish;
    end
    initial begin #20s; $fatal(1, "time-out"); end
endmodule
