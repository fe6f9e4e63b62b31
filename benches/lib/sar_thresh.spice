* sar_thresh: the mixed-signal harness of the thresh bench (bench-only): hw_sar with its user
* (thresh_top, benches/sv/thresh_top.sv) in d_cosim with Icarus, and its interface cells.
* The deck includes it, drives clk, ties VDDL to {vdd} through its own source, connects the
* lines to humwell and dec from it. Build first: make rtl (build/rtl/thresh_top.vvp).
* The bench's outputs, 0 or 1 V: count4..count0 and done (the count is valid while done is
* high), conv (high from each accepting edge to the edge after cycle 7), fin.
* Schedule, with the clock low over its first half period (rising edge n at (n - 1/2) T):
* all ones written from edge 5; conversion m = 0..79 (threshold k = m div 5 + 1, k - 1 rows
* active) is accepted at edge E = 69 + 9 m: rst falls at E + 1, trials in cycles E + 2 ..
* E + 6, done and the count from edge E + 7 to E + 8; rst is high again from edge E + 8 to
* E + 10, the next conversion's E' + 1. Move VCR after edge E + 7 (the last decision was at
* the falling edge in cycle E + 6) and have it settled before edge E + 10. fin at edge 788:
* stop at 788 T (3152 us at 250 kHz).

.include sar_lines.spice

.model hw_thresh_top d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thresh_top.vvp"] delay=100e-12

ahw_thresh_top [ hwd_clk hwd_quiet hwd_dec ] [ hwd_wl15 hwd_wl14 hwd_wl13 hwd_wl12 hwd_wl11
+ hwd_wl10 hwd_wl9 hwd_wl8 hwd_wl7 hwd_wl6 hwd_wl5 hwd_wl4 hwd_wl3 hwd_wl2 hwd_wl1 hwd_wl0
+ hwd_x15 hwd_x14 hwd_x13 hwd_x12 hwd_x11 hwd_x10 hwd_x9 hwd_x8 hwd_x7 hwd_x6 hwd_x5 hwd_x4
+ hwd_x3 hwd_x2 hwd_x1 hwd_x0 hwd_xb15 hwd_xb14 hwd_xb13 hwd_xb12 hwd_xb11 hwd_xb10 hwd_xb9
+ hwd_xb8 hwd_xb7 hwd_xb6 hwd_xb5 hwd_xb4 hwd_xb3 hwd_xb2 hwd_xb1 hwd_xb0 hwd_rst hwd_ofs hwd_ofsn
+ hwd_gn4 hwd_gn3 hwd_gn2 hwd_gn1 hwd_gn0 hwd_clkc hwd_qen hwd_wen hwd_dout hwd_count4
+ hwd_count3 hwd_count2 hwd_count1 hwd_count0 hwd_done hwd_conv hwd_fin ] hw_thresh_top

* ---- the bench's own outputs: 0 or 1 V, not the IP's lines
.model hw_bench_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=100e-12 t_fall=100e-12
ahw_bench [ hwd_count4 hwd_count3 hwd_count2 hwd_count1 hwd_count0 hwd_done hwd_conv hwd_fin ]
+ [ count4 count3 count2 count1 count0 done conv fin ] hw_bench_bridge
