VERILATOR ?= verilator
MODEL_BIN := build/model/mintx_model
MODEL_OBJ := build/model/obj
MODEL_SOURCES := model/mintx_model.sv model/harness.cpp

.PHONY: model

model: $(MODEL_BIN)
	@:

# The generated makefile is run through $(MAKE), so it shares the caller's job slots.
$(MODEL_BIN): $(MODEL_SOURCES) model/params.hpp model/model.mk
	@mkdir -p $(MODEL_OBJ)
	@$(VERILATOR) --cc --exe --quiet -Wall --top-module mintx_model -Mdir $(MODEL_OBJ) \
		-o ../mintx_model $(MODEL_SOURCES)
	@$(MAKE) -s --no-print-directory -C $(MODEL_OBJ) -f Vmintx_model.mk

# the modulator in front of the model, for the logic bench
LINK_BIN := build/model/mintx_tx_model
LINK_OBJ := build/model/tx_obj
LINK_SOURCES := model/mintx_tx_model.sv model/mintx_model.sv rtl/mintx_mod.sv model/tx_harness.cpp

model: $(LINK_BIN)

$(LINK_BIN): $(LINK_SOURCES) model/params.hpp model/model.mk
	@mkdir -p $(LINK_OBJ)
	@$(VERILATOR) --cc --exe --quiet -Wall --top-module mintx_tx_model -Mdir $(LINK_OBJ) \
		-o ../mintx_tx_model $(LINK_SOURCES)
	@$(MAKE) -s --no-print-directory -C $(LINK_OBJ) -f Vmintx_tx_model.mk
