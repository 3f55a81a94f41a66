# ==============================================================================
# sar.mk  Search logic benches and cosimulation build
# ==============================================================================

SAR_BUILD ?= build/sar
IVERILOG  ?= iverilog
VVP       ?= vvp
SAR_FLAGS := -g2012 -Wall

.PHONY: sar-tb sar-reset sar-cosim

# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------
$(SAR_BUILD)/sar_tb.vvp: rtl/sar.sv tb/sar_tb.sv
	@mkdir -p $(SAR_BUILD)
	@$(IVERILOG) $(SAR_FLAGS) -s sar_tb -o $@ $^

$(SAR_BUILD)/sar_reset_tb.vvp: rtl/sar.sv tb/sar_reset_tb.sv
	@mkdir -p $(SAR_BUILD)
	@$(IVERILOG) $(SAR_FLAGS) -s sar_reset_tb -o $@ $^

# Only the figure line and failures are shown, or the end of the log when vvp
# fails. A log without exactly one figure line fails the target.
define sar_run
@$(VVP) -n $(1) > $(2) 2>&1; status=$$?; \
grep -E '^([a-z_]+ = -?[0-9]|FAIL)' $(2); \
if [ $$status -ne 0 ]; then tail -n 20 $(2); exit $$status; fi; \
test $$(grep -cE '^$(3) = [0-9]+$$' $(2)) -eq 1 || \
  { echo "$(2): no single $(3) line" >&2; exit 1; }
endef

sar-tb: $(SAR_BUILD)/sar_tb.vvp
	$(call sar_run,$<,$(SAR_BUILD)/sar_tb.log,failures)

sar-reset: $(SAR_BUILD)/sar_reset_tb.vvp
	$(call sar_run,$<,$(SAR_BUILD)/sar_reset.log,unknown_outputs)

# ------------------------------------------------------------------------------
# Cosimulation
# ------------------------------------------------------------------------------
sar-cosim: $(SAR_BUILD)/sar_cosim.vvp

$(SAR_BUILD)/sar_cosim.vvp: rtl/sar.sv rtl/sar_cosim.sv
	@mkdir -p $(SAR_BUILD)
	@$(IVERILOG) $(SAR_FLAGS) -s sar_cosim -o $@ $^
