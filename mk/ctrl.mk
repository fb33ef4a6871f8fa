CTRL_RTL := rtl/ladrem_ctrl.sv rtl/ladrem_transfer.sv
CTRL_INCLUDE := rtl/ladrem_transfer.svh
CTRL_TB := tb/ctrl_tb.sv
CTRL_DIR := $(BUILD)/ctrl
MODEL_RTL := rtl/ladrem_model.sv
RESET_TB := tb/reset_tb.sv
LOGIC_TB := tb/logic_tb.sv
RESET_DIR ?= $(CTRL_DIR)/reset
LOGIC_DIR ?= $(CTRL_DIR)/logic
COSIM_DIR := $(BUILD)/cosim
COSIM_SHIM := $(COSIM_DIR)/shim
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

.PHONY: ctrl-test ctrl-test-verilator reset-test logic-test cosim

# CONTROLLER TESTBENCH
ctrl-test: $(CTRL_DIR)/ctrl_tb.vvp
	vvp -n $< | tee $(CTRL_DIR)/ctrl_tb.log
	@grep -q '^failures = 0$$' $(CTRL_DIR)/ctrl_tb.log

$(CTRL_DIR)/ctrl_tb.vvp: $(CTRL_RTL) $(CTRL_INCLUDE) $(CTRL_TB)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I rtl -o $@ $(CTRL_RTL) $(CTRL_TB)

ctrl-test-verilator: $(CTRL_RTL) $(CTRL_INCLUDE) $(CTRL_TB)
	@mkdir -p $(CTRL_DIR)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Irtl --top-module ctrl_tb \
	  -Mdir $(CTRL_DIR)/verilator -o ctrl_tb $(CTRL_RTL) $(CTRL_TB) > $(CTRL_DIR)/verilator.log
	$(CTRL_DIR)/verilator/ctrl_tb | tee $(CTRL_DIR)/ctrl_tb_verilator.log
	@grep -q '^failures = 0$$' $(CTRL_DIR)/ctrl_tb_verilator.log

# RESET TEST IN ICARUS
# Prints unknown_bits, which signoff judges (bench reset). vvp exits non-zero if the
# sequence stops short.
reset-test: $(RESET_DIR)/reset_tb.vvp
	vvp -n $<

$(RESET_DIR)/reset_tb.vvp: $(CTRL_RTL) $(MODEL_RTL) $(RESET_TB) $(CTRL_INCLUDE)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I rtl -o $@ $(CTRL_RTL) $(MODEL_RTL) $(RESET_TB)

# LOGIC BENCH AROUND THE MODEL
# Prints failures and checks, which signoff judges (bench logic). ZERODLY is the model's
# computed comparator delay, which is intended. Every other warning stops the build.
logic-test: $(LOGIC_DIR)/obj/logic_tb
	$<

$(LOGIC_DIR)/obj/logic_tb: $(CTRL_RTL) $(MODEL_RTL) $(LOGIC_TB) $(CTRL_INCLUDE)
	@mkdir -p $(LOGIC_DIR)
	verilator --binary --timing --threads 1 --build-jobs 1 -Wno-ZERODLY -Irtl --top-module logic_tb \
	  -Mdir $(LOGIC_DIR)/obj -o logic_tb $(CTRL_RTL) $(MODEL_RTL) $(LOGIC_TB) > $(LOGIC_DIR)/verilator.log 2>&1 \
	  || { cat $(LOGIC_DIR)/verilator.log; exit 1; }

# CO-SIMULATION LIBRARY
# The stock verilator_shim.cpp tests output bits with (1 << i), an int, so
# bits 31 and up of the 53-bit output vector come out wrong. A copy with a
# 64-bit shift and a marker symbol is the only entry on the ngspice source
# path. ngspice lowercases that path, so it is given relative to the build
# folder, and the library is refused unless it carries the marker.
# vlnggen names the library after the first argument ending in .v, hence the
# link.
COSIM_MARKER := ladrem_shim_wide_outputs

cosim: $(COSIM_DIR)/ladrem_cosim.so

$(COSIM_DIR)/ladrem_cosim.so: rtl/ladrem_cosim.sv $(CTRL_RTL) $(CTRL_INCLUDE) mk/ctrl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_SHIM)/ngspice
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_SHIM)/
	cp $(NGSPICE_SCRIPTS)/src/ngspice/*.h $(COSIM_SHIM)/ngspice/
	sed -e 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $(COSIM_SHIM)/verilator_shim.cpp
	grep -q '(1ULL << i)' $(COSIM_SHIM)/verilator_shim.cpp
	printf 'extern "C" const int $(COSIM_MARKER) = 1;\n' >> $(COSIM_SHIM)/verilator_shim.cpp
	printf 'set sourcepath = ( ./shim )\n' > $(COSIM_DIR)/.spiceinit
	ln -s $(abspath rtl/ladrem_cosim.sv) $(COSIM_DIR)/ladrem_cosim.v
	cd $(COSIM_DIR) && ngspice $(NGSPICE_SCRIPTS)/vlnggen -- --top-module ladrem_cosim --build-jobs 1 -I$(abspath rtl) \
	  ladrem_cosim.v $(abspath $(CTRL_RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }
	@nm -D --defined-only $@ | grep -qw $(COSIM_MARKER) || { rm -f $@; echo "$@ was built from the stock shim"; exit 1; }
