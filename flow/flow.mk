# ==============================================================================
# flow.mk  Search logic through the stock OpenROAD flow
# ==============================================================================

FLOW_CORES ?= 2

.PHONY: sar-flow

sar-flow:
	@$(PYTHON) flow/sar_flow.py --cores $(FLOW_CORES)
