# -----------------------------------------------------------------------------
# Makefile.inc  Pair model build and testbench
# -----------------------------------------------------------------------------

MODEL_SV    := model/noriq_pair_model.sv
MODEL_RUN   := model/noriq_model_run.sv
MODEL_SEQ   := model/noriq_model_seq.sv
MODEL_TB    := tests/model/tb_pair_model.sv
MODEL_CASE  := tests/cases/model_weights.txt tests/cases/model_dies.txt
MODEL_BUILD := build/model

.PHONY: model model-test

model: $(MODEL_BUILD)/noriq_model_run.vvp $(MODEL_BUILD)/noriq_model_seq.vvp $(MODEL_BUILD)/tb_pair_model.vvp

# The package is defined in the model file, which must come first.
$(MODEL_BUILD)/noriq_model_run.vvp: $(MODEL_SV) $(MODEL_RUN)
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s noriq_model_run $(MODEL_SV) $(MODEL_RUN)

$(MODEL_BUILD)/noriq_model_seq.vvp: $(MODEL_SV) $(RTL_SEQ) $(MODEL_SEQ)
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s noriq_model_seq $(MODEL_SV) $(RTL_SEQ) $(MODEL_SEQ)

$(MODEL_BUILD)/tb_pair_model.vvp: $(MODEL_SV) $(RTL_SEQ) $(MODEL_TB)
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s tb_pair_model $(MODEL_SV) $(RTL_SEQ) $(MODEL_TB)

# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

# The log must end with the summary line, so a bench that stops early never
# passes.
model-test: $(MODEL_BUILD)/tb_pair_model.vvp $(MODEL_CASE)
	$(VVP) -n $< +model_weights=tests/cases/model_weights.txt +model_dies=tests/cases/model_dies.txt \
	  > $(MODEL_BUILD)/tb_pair_model.log; status=$$?; cat $(MODEL_BUILD)/tb_pair_model.log; test $$status -eq 0
	@test "$$(tail -n 1 $(MODEL_BUILD)/tb_pair_model.log)" = "failures = 0"
