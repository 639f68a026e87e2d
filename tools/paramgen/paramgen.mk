# Model parameter sets of the logic bench, from the latest model bench run at each corner and 105 C
PARAM_SETS := tt ss ff
PARAM_SET_DIR := tests/cases/model

.PHONY: param-sets

# A corner without a run keeps its old set and fails the target after the others are written.
param-sets:
	@status=0; for corner in $(PARAM_SETS); do \
	  run=$$(ls -td $(BUILD)/signoff/*/spec/model/$${corner}_temp_105 $(BUILD)/signoff/*/spec/model/$${corner}_temp_105.0 2> /dev/null | head -n 1); \
	  if [ -z "$$run" ]; then echo "param-sets: no model run at $$corner and 105 C under $(BUILD)/signoff" >&2; status=1; continue; fi; \
	  bash tools/paramgen/paramgen.sh $$corner $$run $(PARAM_SET_DIR)/$$corner.params || status=1; \
	done; exit $$status
