VERILATOR ?= verilator
MODEL_BIN := build/model/mintx_model
MODEL_OBJ := build/model/obj
MODEL_SOURCES := model/mintx_model.sv model/harness.cpp

.PHONY: model

model: $(MODEL_BIN)
	@:

# The generated makefile is run through $(MAKE), so it shares the caller's job slots.
$(MODEL_BIN): $(MODEL_SOURCES) model/model.mk
	@mkdir -p $(MODEL_OBJ)
	@$(VERILATOR) --cc --exe --quiet -Wall --top-module mintx_model -Mdir $(MODEL_OBJ) \
		-o ../mintx_model $(MODEL_SOURCES)
	@$(MAKE) -s --no-print-directory -C $(MODEL_OBJ) -f Vmintx_model.mk
