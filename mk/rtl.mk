# mk/rtl.mk: the SAR logic's Icarus builds (a fragment; the project's Makefile includes it,
# and `make -f mk/rtl.mk rtl` runs it alone). Paths are from the project's root.
#   rtl       every compiled file under build/rtl/ from source: the d_cosim tops of the
#             mixed-signal benches (func_top, power_top, thresh_top: named in the decks as
#             sim_args=["$ROOT/build/rtl/NAME.vvp"]) and the two Icarus benches
#   rtl-test  the Icarus benches of the logic and of the tops (tests/test_rtl.py)

RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_IVERILOG ?= iverilog
RTL_PYTHON   ?= python3
RTL_BUILD    := build/rtl
RTL_SOURCE   := rtl/hw_sar.sv
RTL_USER     := benches/sv/sar_user.sv
RTL_TOPS     := func_top power_top thresh_top
RTL_FILES    := $(RTL_TOPS:%=$(RTL_BUILD)/%.vvp) $(RTL_BUILD)/tb_hw_sar.vvp $(RTL_BUILD)/tb_tops.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_FILES)

$(RTL_BUILD):
	mkdir -p $@

# one root module each: d_cosim takes the first top-level module it finds
$(RTL_BUILD)/%_top.vvp: benches/sv/%_top.sv $(RTL_USER) $(RTL_SOURCE) | $(RTL_BUILD)
	$(RTL_IVERILOG) -g2012 -s $*_top -o $@ $^

$(RTL_BUILD)/tb_hw_sar.vvp: tests/rtl/tb_hw_sar.sv $(RTL_SOURCE) | $(RTL_BUILD)
	$(RTL_IVERILOG) -g2012 -s tb_hw_sar -o $@ $^

$(RTL_BUILD)/tb_tops.vvp: tests/rtl/tb_tops.sv $(RTL_TOPS:%=benches/sv/%.sv) $(RTL_USER) $(RTL_SOURCE) | $(RTL_BUILD)
	$(RTL_IVERILOG) -g2012 -s tb_tops -o $@ $^

rtl-test:
	$(RTL_PYTHON) -m pytest -q tests/test_rtl.py

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
