# ICARUS

IVERILOG       ?= iverilog
VVP            ?= vvp
IVERILOG_FLAGS ?= -g2012 -Wall

RTL_DIR       ?= rtl
LOGIC_TB_DIR  ?= tb/logic
RTL_BUILD_DIR ?= build/rtl

LOGIC_SOURCES := $(RTL_DIR)/hulwake_logic.sv
COSIM_VVP     := $(RTL_BUILD_DIR)/hulwake_cosim.vvp
LOGIC_BENCHES := mode_change_tb reset_tb
LOGIC_VVPS    := $(LOGIC_BENCHES:%=$(RTL_BUILD_DIR)/%.vvp)

.PHONY: rtl logic-test

# D_COSIM IMAGE

rtl: $(COSIM_VVP)

$(COSIM_VVP): $(RTL_DIR)/hulwake_cosim.sv $(LOGIC_SOURCES) | $(RTL_BUILD_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s hulwake_cosim -o $@ $^

# LOGIC BENCHES

$(RTL_BUILD_DIR)/%_tb.vvp: $(LOGIC_TB_DIR)/%_tb.sv $(LOGIC_TB_DIR)/vtc_model.sv $(LOGIC_SOURCES) $(LOGIC_TB_DIR)/half_clock_reference.svh | $(RTL_BUILD_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -I $(LOGIC_TB_DIR) -s $*_tb -o $@ $(filter-out %.svh,$^)

# Every bench runs even when an earlier one fails, and the target fails if any did.
logic-test: $(LOGIC_VVPS)
	@status=0; \
	for image in $(LOGIC_VVPS); do \
	  echo "== $$image"; \
	  $(VVP) -n $$image || status=1; \
	done; \
	exit $$status

$(RTL_BUILD_DIR):
	mkdir -p $@
