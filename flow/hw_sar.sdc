# CLOCK
# 1 MHz in fast mode; quiet mode runs the same logic at 250 kHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LINE LOADS (pF)
# Each line's capacitance from its energy budget a conversion at 1.8 V and its rising edges in
# the power workload: CLKC 0.4 pJ over 5 trials, X and XB 0.5 pJ over 20 edges (10 active
# rows on average), RST 0.12 pJ over one edge, GN 0.3 pJ over 8 edges. OFS and OFSN gate the
# offset's switches like a GN line, and a word line loads like a row line.
set_load 0.0247 [get_ports clkc]
set_load 0.0077 [get_ports {xr[*] xb[*] wl[*]}]
set_load 0.0370 [get_ports rst]
set_load 0.0116 [get_ports {gn[*] ofs ofsn}]
set_load 0.0050 [get_ports {qen wen dout count[*] done ready}]

# PORT BUDGETS
# Requests and results count from the mean clock arrival at the registers once the tree is
# built, as the user's own registers on this clock see it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Requests and their data are launched by the user's flops on the rising edge. They must settle
# before the falling edge, because the requests reach OR-type clock gates and the capture latches
# open in the low half.
set requests [get_ports {rst_n start we quiet x[*] addr[*] din}]
set_input_delay {*}$outside -max 200 $requests
set_input_delay {*}$outside -min 1 $requests
set_output_delay {*}$outside -max 200 [get_ports {count[*] done ready}]
set_output_delay {*}$outside -min 0 [get_ports {count[*] done ready}]

# For decisions near the middle of the range (bench decide, 5 and 7 rows active), DEC settles
# within 122.5 ns of CLKC's fall at ss in fast mode (run E). CLKC falls with the clock's falling
# edge, and 6 ns more covers the path from the clock pin to the CLKC port. The 130 ns covers those
# decisions only. The trial of code 16 with every row active settles later, still within the low
# half (bench func).
set_input_delay -clock clk -clock_fall -max 130 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 1 [get_ports dec]

# The comparator's sampling switches need a sharp CLKC edge, at least as sharp as the kit inv_2
# that drives CLKC in the benches: 0.12 ns at tt and 0.19 ns at the slow file with this load.
# The limit at the slow file is 0.15 ns, which leaves about 0.09 ns at tt.
set_max_transition 0.15 [get_ports clkc]
