# ---------------------------------------------------------------
# model.mk  OpenVAF build of the Verilog-A model
# ---------------------------------------------------------------
MODEL_BUILD   := build/model
MODEL_SOURCES := $(wildcard model/*.va)
MODEL_OSDI    := $(patsubst model/%.va,$(MODEL_BUILD)/%.osdi,$(MODEL_SOURCES))

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_BUILD)/%.osdi: model/%.va
	@mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@
