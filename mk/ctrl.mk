# Controller: d_cosim library, self-checking bench, reset test and cosim smoke deck

CTRL_BUILD := build/ctrl
CTRL_RTL := rtl/sar_ctrl.sv
CTRL_COSIM := $(CTRL_BUILD)/sar_ctrl_cosim.so

.PHONY: ctrl-cosim ctrl-bench ctrl-reset ctrl-smoke

ctrl-cosim: $(CTRL_COSIM)

# vlnggen names its library after the first source ending in .v, hence the link.
# It exits 0 on a failed build, so the move is what fails then.
$(CTRL_COSIM): $(CTRL_RTL) rtl/sar_ctrl_cosim.sv
	rm -rf $(CTRL_BUILD)/cosim
	mkdir -p $(CTRL_BUILD)/cosim
	ln -s $(abspath rtl/sar_ctrl_cosim.sv) $(CTRL_BUILD)/cosim/sar_ctrl_cosim.v
	cd $(CTRL_BUILD)/cosim && ngspice vlnggen -- --top-module sar_ctrl_cosim \
		$(abspath $(CTRL_RTL)) sar_ctrl_cosim.v > vlnggen.log 2>&1
	mv $(CTRL_BUILD)/cosim/sar_ctrl_cosim.so $@

$(CTRL_BUILD)/bench/Vsar_ctrl_tb: tb/sar_ctrl_tb.sv $(CTRL_RTL)
	rm -rf $(CTRL_BUILD)/bench
	mkdir -p $(CTRL_BUILD)
	verilator --binary --timing --top-module sar_ctrl_tb -Mdir $(CTRL_BUILD)/bench \
		tb/sar_ctrl_tb.sv $(CTRL_RTL) > $(CTRL_BUILD)/bench.log 2>&1 || (cat $(CTRL_BUILD)/bench.log; exit 1)

ctrl-bench: $(CTRL_BUILD)/bench/Vsar_ctrl_tb
	$<

$(CTRL_BUILD)/reset.vvp: tb/sar_ctrl_reset_tb.sv $(CTRL_RTL)
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $@ tb/sar_ctrl_reset_tb.sv $(CTRL_RTL)

ctrl-reset: $(CTRL_BUILD)/reset.vvp
	vvp -n $<

# Plain ngspice reads no $ROOT, so the deck is copied with the project's path put in.
ctrl-smoke: $(CTRL_COSIM)
	sed 's|\$$ROOT|$(CURDIR)|' benches/ctrl_cosim_smoke.sp > $(CTRL_BUILD)/ctrl_cosim_smoke.sp
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $(CTRL_BUILD)/.spiceinit
	cd $(CTRL_BUILD) && ngspice -b ctrl_cosim_smoke.sp
