* sar_lines: kit interface cells between hw_sar in d_cosim and the analog top, on their own VDDL
* Each line leaves the logic through a kit inverter at transistor level, so that every analog
* input sees a real edge and a real drive; the dac_bridge before it gives the inverted level.
* Inverters rather than buffers halved a whole-column run's time. Sizes by load:
*   X, XB, WL, RST, OFS, OFSN, QEN, WEN, DOUT, GN2..GN0   inv_1
*   GN4, GN3, CLKC                                         inv_2
.model hw_line_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15
+ t_rise=100e-12 t_fall=100e-12
.model hw_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10e-12 fall_delay=10e-12

* ---- LOGIC INPUTS
* [clk quiet dec]
ahw_in [clk hwa_quiet hwa_dec] [hwd_clk hwd_quiet hwd_dec] hw_in_bridge
vhw_quiet hwa_quiet VSS {quiet*vdd}
xhw_dec dec VSS VSS VDDL VDDL hwa_dec sky130_fd_sc_hd__buf_1

* ---- LINES
* d_cosim's outputs, in the order of the tops' ports
ahw_lines [ hwd_wl15 hwd_wl14 hwd_wl13 hwd_wl12 hwd_wl11 hwd_wl10 hwd_wl9 hwd_wl8 hwd_wl7
+ hwd_wl6 hwd_wl5 hwd_wl4 hwd_wl3 hwd_wl2 hwd_wl1 hwd_wl0 hwd_x15 hwd_x14 hwd_x13 hwd_x12
+ hwd_x11 hwd_x10 hwd_x9 hwd_x8 hwd_x7 hwd_x6 hwd_x5 hwd_x4 hwd_x3 hwd_x2 hwd_x1 hwd_x0 hwd_xb15
+ hwd_xb14 hwd_xb13 hwd_xb12 hwd_xb11 hwd_xb10 hwd_xb9 hwd_xb8 hwd_xb7 hwd_xb6 hwd_xb5 hwd_xb4
+ hwd_xb3 hwd_xb2 hwd_xb1 hwd_xb0 hwd_rst hwd_ofs hwd_ofsn hwd_gn4 hwd_gn3 hwd_gn2 hwd_gn1 hwd_gn0
+ hwd_clkc hwd_qen hwd_wen hwd_dout ] [ hwa_wl15 hwa_wl14 hwa_wl13 hwa_wl12 hwa_wl11 hwa_wl10
+ hwa_wl9 hwa_wl8 hwa_wl7 hwa_wl6 hwa_wl5 hwa_wl4 hwa_wl3 hwa_wl2 hwa_wl1 hwa_wl0 hwa_x15
+ hwa_x14 hwa_x13 hwa_x12 hwa_x11 hwa_x10 hwa_x9 hwa_x8 hwa_x7 hwa_x6 hwa_x5 hwa_x4 hwa_x3
+ hwa_x2 hwa_x1 hwa_x0 hwa_xb15 hwa_xb14 hwa_xb13 hwa_xb12 hwa_xb11 hwa_xb10 hwa_xb9 hwa_xb8
+ hwa_xb7 hwa_xb6 hwa_xb5 hwa_xb4 hwa_xb3 hwa_xb2 hwa_xb1 hwa_xb0 hwa_rst hwa_ofs hwa_ofsn hwa_gn4
+ hwa_gn3 hwa_gn2 hwa_gn1 hwa_gn0 hwa_clkc hwa_qen hwa_wen hwa_dout ] hw_line_bridge

xhw_wl15 hwa_wl15 VSS VSS VDDL VDDL wl15 sky130_fd_sc_hd__inv_1
xhw_wl14 hwa_wl14 VSS VSS VDDL VDDL wl14 sky130_fd_sc_hd__inv_1
xhw_wl13 hwa_wl13 VSS VSS VDDL VDDL wl13 sky130_fd_sc_hd__inv_1
xhw_wl12 hwa_wl12 VSS VSS VDDL VDDL wl12 sky130_fd_sc_hd__inv_1
xhw_wl11 hwa_wl11 VSS VSS VDDL VDDL wl11 sky130_fd_sc_hd__inv_1
xhw_wl10 hwa_wl10 VSS VSS VDDL VDDL wl10 sky130_fd_sc_hd__inv_1
xhw_wl9 hwa_wl9 VSS VSS VDDL VDDL wl9 sky130_fd_sc_hd__inv_1
xhw_wl8 hwa_wl8 VSS VSS VDDL VDDL wl8 sky130_fd_sc_hd__inv_1
xhw_wl7 hwa_wl7 VSS VSS VDDL VDDL wl7 sky130_fd_sc_hd__inv_1
xhw_wl6 hwa_wl6 VSS VSS VDDL VDDL wl6 sky130_fd_sc_hd__inv_1
xhw_wl5 hwa_wl5 VSS VSS VDDL VDDL wl5 sky130_fd_sc_hd__inv_1
xhw_wl4 hwa_wl4 VSS VSS VDDL VDDL wl4 sky130_fd_sc_hd__inv_1
xhw_wl3 hwa_wl3 VSS VSS VDDL VDDL wl3 sky130_fd_sc_hd__inv_1
xhw_wl2 hwa_wl2 VSS VSS VDDL VDDL wl2 sky130_fd_sc_hd__inv_1
xhw_wl1 hwa_wl1 VSS VSS VDDL VDDL wl1 sky130_fd_sc_hd__inv_1
xhw_wl0 hwa_wl0 VSS VSS VDDL VDDL wl0 sky130_fd_sc_hd__inv_1
xhw_x15 hwa_x15 VSS VSS VDDL VDDL x15 sky130_fd_sc_hd__inv_1
xhw_x14 hwa_x14 VSS VSS VDDL VDDL x14 sky130_fd_sc_hd__inv_1
xhw_x13 hwa_x13 VSS VSS VDDL VDDL x13 sky130_fd_sc_hd__inv_1
xhw_x12 hwa_x12 VSS VSS VDDL VDDL x12 sky130_fd_sc_hd__inv_1
xhw_x11 hwa_x11 VSS VSS VDDL VDDL x11 sky130_fd_sc_hd__inv_1
xhw_x10 hwa_x10 VSS VSS VDDL VDDL x10 sky130_fd_sc_hd__inv_1
xhw_x9 hwa_x9 VSS VSS VDDL VDDL x9 sky130_fd_sc_hd__inv_1
xhw_x8 hwa_x8 VSS VSS VDDL VDDL x8 sky130_fd_sc_hd__inv_1
xhw_x7 hwa_x7 VSS VSS VDDL VDDL x7 sky130_fd_sc_hd__inv_1
xhw_x6 hwa_x6 VSS VSS VDDL VDDL x6 sky130_fd_sc_hd__inv_1
xhw_x5 hwa_x5 VSS VSS VDDL VDDL x5 sky130_fd_sc_hd__inv_1
xhw_x4 hwa_x4 VSS VSS VDDL VDDL x4 sky130_fd_sc_hd__inv_1
xhw_x3 hwa_x3 VSS VSS VDDL VDDL x3 sky130_fd_sc_hd__inv_1
xhw_x2 hwa_x2 VSS VSS VDDL VDDL x2 sky130_fd_sc_hd__inv_1
xhw_x1 hwa_x1 VSS VSS VDDL VDDL x1 sky130_fd_sc_hd__inv_1
xhw_x0 hwa_x0 VSS VSS VDDL VDDL x0 sky130_fd_sc_hd__inv_1
xhw_xb15 hwa_xb15 VSS VSS VDDL VDDL xb15 sky130_fd_sc_hd__inv_1
xhw_xb14 hwa_xb14 VSS VSS VDDL VDDL xb14 sky130_fd_sc_hd__inv_1
xhw_xb13 hwa_xb13 VSS VSS VDDL VDDL xb13 sky130_fd_sc_hd__inv_1
xhw_xb12 hwa_xb12 VSS VSS VDDL VDDL xb12 sky130_fd_sc_hd__inv_1
xhw_xb11 hwa_xb11 VSS VSS VDDL VDDL xb11 sky130_fd_sc_hd__inv_1
xhw_xb10 hwa_xb10 VSS VSS VDDL VDDL xb10 sky130_fd_sc_hd__inv_1
xhw_xb9 hwa_xb9 VSS VSS VDDL VDDL xb9 sky130_fd_sc_hd__inv_1
xhw_xb8 hwa_xb8 VSS VSS VDDL VDDL xb8 sky130_fd_sc_hd__inv_1
xhw_xb7 hwa_xb7 VSS VSS VDDL VDDL xb7 sky130_fd_sc_hd__inv_1
xhw_xb6 hwa_xb6 VSS VSS VDDL VDDL xb6 sky130_fd_sc_hd__inv_1
xhw_xb5 hwa_xb5 VSS VSS VDDL VDDL xb5 sky130_fd_sc_hd__inv_1
xhw_xb4 hwa_xb4 VSS VSS VDDL VDDL xb4 sky130_fd_sc_hd__inv_1
xhw_xb3 hwa_xb3 VSS VSS VDDL VDDL xb3 sky130_fd_sc_hd__inv_1
xhw_xb2 hwa_xb2 VSS VSS VDDL VDDL xb2 sky130_fd_sc_hd__inv_1
xhw_xb1 hwa_xb1 VSS VSS VDDL VDDL xb1 sky130_fd_sc_hd__inv_1
xhw_xb0 hwa_xb0 VSS VSS VDDL VDDL xb0 sky130_fd_sc_hd__inv_1
xhw_rst hwa_rst VSS VSS VDDL VDDL rst sky130_fd_sc_hd__inv_1
xhw_ofs hwa_ofs VSS VSS VDDL VDDL ofs sky130_fd_sc_hd__inv_1
xhw_ofsn hwa_ofsn VSS VSS VDDL VDDL ofsn sky130_fd_sc_hd__inv_1
xhw_gn4 hwa_gn4 VSS VSS VDDL VDDL gn4 sky130_fd_sc_hd__inv_2
xhw_gn3 hwa_gn3 VSS VSS VDDL VDDL gn3 sky130_fd_sc_hd__inv_2
xhw_gn2 hwa_gn2 VSS VSS VDDL VDDL gn2 sky130_fd_sc_hd__inv_1
xhw_gn1 hwa_gn1 VSS VSS VDDL VDDL gn1 sky130_fd_sc_hd__inv_1
xhw_gn0 hwa_gn0 VSS VSS VDDL VDDL gn0 sky130_fd_sc_hd__inv_1
xhw_clkc hwa_clkc VSS VSS VDDL VDDL clkc sky130_fd_sc_hd__inv_2
xhw_qen hwa_qen VSS VSS VDDL VDDL qen sky130_fd_sc_hd__inv_1
xhw_wen hwa_wen VSS VSS VDDL VDDL wen sky130_fd_sc_hd__inv_1
xhw_dout hwa_dout VSS VSS VDDL VDDL dout sky130_fd_sc_hd__inv_1
