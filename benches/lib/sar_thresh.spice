* sar_thresh: hw_sar with its bench user thresh_top in d_cosim, for the thresh bench
* The deck drives clk and adv, ties VDDL to {vdd} and connects the lines to humwell. Build
* first with make rtl. Conversion m is accepted at rising edge FIRST + PERIOD m (the constants
* in hwmeas.thresh), and the deck sets adv between the two edges before that.

.include sar_lines.spice

.model hw_thresh_top d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thresh_top.vvp"] delay=100e-12

* LOGIC
ahw_adv [adv] [hwd_adv] hw_in_bridge
ahw_thresh_top [ hwd_clk hwd_quiet hwd_dec hwd_adv ] [ hwd_wl15 hwd_wl14 hwd_wl13 hwd_wl12 hwd_wl11
+ hwd_wl10 hwd_wl9 hwd_wl8 hwd_wl7 hwd_wl6 hwd_wl5 hwd_wl4 hwd_wl3 hwd_wl2 hwd_wl1 hwd_wl0
+ hwd_x15 hwd_x14 hwd_x13 hwd_x12 hwd_x11 hwd_x10 hwd_x9 hwd_x8 hwd_x7 hwd_x6 hwd_x5 hwd_x4
+ hwd_x3 hwd_x2 hwd_x1 hwd_x0 hwd_xb15 hwd_xb14 hwd_xb13 hwd_xb12 hwd_xb11 hwd_xb10 hwd_xb9
+ hwd_xb8 hwd_xb7 hwd_xb6 hwd_xb5 hwd_xb4 hwd_xb3 hwd_xb2 hwd_xb1 hwd_xb0 hwd_rst hwd_ofs hwd_ofsn
+ hwd_gn4 hwd_gn3 hwd_gn2 hwd_gn1 hwd_gn0 hwd_clkc hwd_qen hwd_wen hwd_dout hwd_count4
+ hwd_count3 hwd_count2 hwd_count1 hwd_count0 hwd_done hwd_conv hwd_fin ] hw_thresh_top

* BENCH OUTPUTS
* 0 or 1 V, read by the deck's controller only
.model hw_bench_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=100e-12 t_fall=100e-12
ahw_bench [ hwd_count4 hwd_count3 hwd_count2 hwd_count1 hwd_count0 hwd_done ]
+ [ count4 count3 count2 count1 count0 done ] hw_bench_bridge
