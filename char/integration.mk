# Integration figures on the extracted core, outside CI (make char-integration)

INTEGRATION_CONFIG := char/integration.toml
INTEGRATION_RUN := build/char/integration
INTEGRATION_SIGNOFF := build/signoff/integration
INTEGRATION_CORNERS := tt ss_cold ff_hot
INTEGRATION_BENCHES := inputs kick supply esd pnp

# every figure that each corner must print
INTEGRATION_FIGURES := \
  pad_low_on_pa pad_high_on_pa pad_mid_on_pa pad_low_off_pa pad_high_off_pa pad_mid_off_pa \
  ref_low_on_pa ref_high_on_pa ref_mid_on_pa ref_low_off_pa ref_high_off_pa ref_mid_off_pa \
  kick_100k_mv settle_100k_ns kick_1meg_mv settle_1meg_ns \
  idd_high_na idd_low_na idd_na active_nw \
  pad_high_ua primary_high_ua resistor_high_ua secondary_high_ua padi_high_mv \
  pad_low_ua primary_low_ua resistor_low_ua secondary_low_ua padi_low_mv \
  pnp_collector_na pnp_base_na

.PHONY: char-integration

char-integration: layout
	@rm -rf $(INTEGRATION_RUN) && mkdir -p $(INTEGRATION_RUN)
	@for corner in $(INTEGRATION_CORNERS); do \
	  log=$(INTEGRATION_RUN)/$$corner.log; \
	  signoff sim $(INTEGRATION_CONFIG) $(INTEGRATION_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out $(INTEGRATION_SIGNOFF)_$$corner > $$log 2>&1 \
	    || { tail -5 $$log; echo "char-integration: signoff sim failed at $$corner"; exit 1; }; \
	  echo "== $$corner"; \
	  grep -E '^(inputs|kick|supply|esd|pnp) ' $$log | tr -s ' ' | sed 's/, /\n  /g'; \
	  for figure in $(INTEGRATION_FIGURES); do \
	    grep -qE "[ ,]$$figure=-?[0-9.]+(e[-+]?[0-9]+)?(,|$$)" $$log \
	      || { echo "char-integration: no $$figure at $$corner, see $$log"; exit 1; }; \
	  done; \
	done
