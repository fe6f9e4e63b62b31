* sar_func: harness of the func bench, hw_sar and func_top in d_cosim with the interface cells
* Outputs at 0 or 1 V: count_err7..0, read_err7..0, fin, conv, pat. Build first: make rtl.

.include sar_lines.spice

.model hw_func_top d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/func_top.vvp"] delay=100e-12

ahw_func_top [ hwd_clk hwd_quiet hwd_dec ] [ hwd_wl15 hwd_wl14 hwd_wl13 hwd_wl12 hwd_wl11
+ hwd_wl10 hwd_wl9 hwd_wl8 hwd_wl7 hwd_wl6 hwd_wl5 hwd_wl4 hwd_wl3 hwd_wl2 hwd_wl1 hwd_wl0
+ hwd_x15 hwd_x14 hwd_x13 hwd_x12 hwd_x11 hwd_x10 hwd_x9 hwd_x8 hwd_x7 hwd_x6 hwd_x5 hwd_x4
+ hwd_x3 hwd_x2 hwd_x1 hwd_x0 hwd_xb15 hwd_xb14 hwd_xb13 hwd_xb12 hwd_xb11 hwd_xb10 hwd_xb9
+ hwd_xb8 hwd_xb7 hwd_xb6 hwd_xb5 hwd_xb4 hwd_xb3 hwd_xb2 hwd_xb1 hwd_xb0 hwd_rst hwd_ofs hwd_ofsn
+ hwd_gn4 hwd_gn3 hwd_gn2 hwd_gn1 hwd_gn0 hwd_clkc hwd_qen hwd_wen hwd_dout hwd_count_err7
+ hwd_count_err6 hwd_count_err5 hwd_count_err4 hwd_count_err3 hwd_count_err2 hwd_count_err1
+ hwd_count_err0 hwd_read_err7 hwd_read_err6 hwd_read_err5 hwd_read_err4 hwd_read_err3
+ hwd_read_err2 hwd_read_err1 hwd_read_err0 hwd_fin hwd_conv hwd_pat ] hw_func_top

* ---- BENCH OUTPUTS
* 0 or 1 V, not the IP's lines
.model hw_bench_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=100e-12 t_fall=100e-12
ahw_bench [ hwd_count_err7 hwd_count_err6 hwd_count_err5 hwd_count_err4 hwd_count_err3
+ hwd_count_err2 hwd_count_err1 hwd_count_err0 hwd_read_err7 hwd_read_err6 hwd_read_err5
+ hwd_read_err4 hwd_read_err3 hwd_read_err2 hwd_read_err1 hwd_read_err0 hwd_fin hwd_conv hwd_pat
+ ] [ count_err7 count_err6 count_err5 count_err4 count_err3 count_err2 count_err1 count_err0
+ read_err7 read_err6 read_err5 read_err4 read_err3 read_err2 read_err1 read_err0 fin conv pat ]
+ hw_bench_bridge
