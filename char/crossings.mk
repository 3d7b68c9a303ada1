# Crossings and skewed-process REF hold, outside CI (make char-crossings)

CROSSINGS_CONFIG := char/crossings.toml
CROSSINGS_RUN := build/char/crossings
CROSSINGS_SIGNOFF := build/signoff/crossings

# name:vdd:temp, the corner's own supply and temperature, locked corners first for comparison
CROSSINGS := tt:0.40:27 ss_cold:0.38:0 ff_hot:0.45:70 \
  ss_cold_rc_low:0.38:0 ff_hot_rc_high:0.45:70 ss_high_cold:0.45:0 ff_low_cold:0.38:0 ss_low_hot:0.38:70
CROSSINGS_BENCHES := function enable delay powerdown inband hysteresis

# the two points of the ref_hold row, then the skewed process files
CROSSINGS_HOLD_POINTS := ss_cold:0.38:70 ff_hot:0.38:70 sf_low_hot:0.38:70 fs_low_hot:0.38:70 \
  sf_high_cold:0.45:0 fs_high_cold:0.45:0
CROSSINGS_REF_STEPS = $(shell LC_ALL=C seq 0.04 0.005 0.42)

.PHONY: char-crossings char-crossings-corners char-crossings-hold char-crossings-ref

char-crossings: char-crossings-corners char-crossings-hold char-crossings-ref

# A missed row at a crossing fails the target, but only after every crossing has run.
char-crossings-corners:
	@mkdir -p $(CROSSINGS_RUN)
	@failed=""; for point in $(CROSSINGS); do \
	  set -- $$(echo $$point | tr : " "); corner=$$1; vdd=$$2; temp=$$3; \
	  log=$(CROSSINGS_RUN)/$$corner.log; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --samples 0 \
	    --at vdd=$$vdd --at temp=$$temp -j 2 --out $(CROSSINGS_SIGNOFF)_$$corner > $$log 2>&1 \
	    || failed="$$failed $$corner"; \
	  echo "== $$corner"; grep -E '^(function|enable|delay|powerdown|inband|hysteresis) ' $$log \
	    || { echo "char-crossings: no figures at $$corner, see $$log"; exit 1; }; \
	  grep -E '^row .*(missed|failed)' $$log || true; \
	done; \
	[ -z "$$failed" ] || { echo "char-crossings: rows missed at$$failed"; exit 1; }

# sf and fs are outside the specification's corners, so misses here are printed, not fatal.
# The sign-off run judges the two ref_hold points. A run that ends without its rows is an error.
char-crossings-hold:
	@mkdir -p $(CROSSINGS_RUN)
	@for point in $(CROSSINGS_HOLD_POINTS); do \
	  set -- $$(echo $$point | tr : " "); corner=$$1; vdd=$$2; temp=$$3; \
	  log=$(CROSSINGS_RUN)/hold_$$corner.log; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --samples 0 \
	    --at vdd=$$vdd --at temp=$$temp -j 2 --out $(CROSSINGS_SIGNOFF)_hold_$$corner > $$log 2>&1; \
	  signoff sim $(CROSSINGS_CONFIG) hysteresis --corner $$corner --samples 20 --seed 3 \
	    --at vdd=$$vdd --at temp=$$temp -j 2 --out $(CROSSINGS_SIGNOFF)_samples_$$corner \
	    > $(CROSSINGS_RUN)/samples_$$corner.log 2>&1; \
	  echo "== $$corner, $$vdd V, $$temp C"; grep -E '^(function|enable|delay|powerdown|inband|hysteresis) ' $$log \
	    || { echo "char-crossings: no figures at $$corner, see $$log"; exit 1; }; \
	  grep -E '^row (ref_hold|offset_sigma|mismatch_yield)' $(CROSSINGS_RUN)/samples_$$corner.log \
	    || { echo "char-crossings: no ref_hold figure at $$corner"; exit 1; }; \
	done

# The hysteresis testbench as signoff wrote it, with REF moved off VDD/2. Each step keeps the
# run's .spiceinit, because ngspice gives other figures without it.
char-crossings-ref:
	@rm -rf $(CROSSINGS_RUN)/ref $(CROSSINGS_RUN)/ref_steps.txt
	@mkdir -p $(CROSSINGS_RUN)/ref
	@for point in $(CROSSINGS_HOLD_POINTS); do \
	  set -- $$(echo $$point | tr : " "); corner=$$1; vdd=$$2; temp=$$3; \
	  out=$(CROSSINGS_SIGNOFF)_ref_$$corner; \
	  signoff sim $(CROSSINGS_CONFIG) hysteresis --corner $$corner --samples 0 \
	    --at vdd=$$vdd --at temp=$$temp -j 2 --out $$out > $(CROSSINGS_RUN)/ref_$$corner.log 2>&1; \
	  source=$$(ls -d $$out/spec/hysteresis/*/); \
	  grep -q '^vref refsrc 0 {vsup/2}$$' $$source/run.sp \
	    || { echo "char-crossings: no REF source in $$source/run.sp"; exit 1; }; \
	  for ref in $(CROSSINGS_REF_STEPS); do \
	    step=$(CROSSINGS_RUN)/ref/$${corner}_$$ref; mkdir -p $$step; \
	    cp $$source/cells.spice $$out/spice/.spiceinit $$step/; \
	    sed "s|^vref refsrc 0 {vsup/2}$$|vref refsrc 0 $$ref|" $$source/run.sp > $$step/run.sp; \
	  done; \
	done
	@ls -d $(CROSSINGS_RUN)/ref/*/ | xargs -P 2 -I{} sh -c \
	  'cd {} && ngspice -b run.sp > run.log 2>&1; echo "$$(basename {}) $$(grep -E "^(width_mv|utp_mv|ltp_mv|correct) =" run.log | tr "\n" " ")"' \
	  | sort > $(CROSSINGS_RUN)/ref_steps.txt
	@rows=$$(grep -c 'correct = [01]' $(CROSSINGS_RUN)/ref_steps.txt); \
	  expected=$$(( $(words $(CROSSINGS_HOLD_POINTS)) * $(words $(CROSSINGS_REF_STEPS)) )); \
	  [ "$$rows" -eq "$$expected" ] || { echo "char-crossings: $$rows of $$expected REF steps ran"; exit 1; }
	@echo "== REF steps with both states kept (all steps in $(CROSSINGS_RUN)/ref_steps.txt)"
	@grep 'correct = 1' $(CROSSINGS_RUN)/ref_steps.txt
