# Datasheet plots from the sign-off testbenches on the extracted core (make plots)

PLOTS_CONFIG := signoff/houpad.toml
PLOTS_RUN := build/plots
PLOTS_SIGNOFF := build/signoff/plots
PLOTS_PYTHON ?= build/venv/bin/python

# name:vdd:temp, each corner at its own supply and temperature, as signoff names the run folder
PLOTS_CORNERS := tt:0.4:27 ss_cold:0.38:0 ff_hot:0.45:70

.PHONY: plots plots-runs plots-waves

plots: plots-waves
	$(PLOTS_PYTHON) char/plots.py $(PLOTS_RUN) doc

# Every hysteresis run covers the nine supply and temperature points of the width row.
plots-runs: layout
	@rm -rf $(PLOTS_RUN) && mkdir -p $(PLOTS_RUN)
	@for point in $(PLOTS_CORNERS); do \
	  corner=$${point%%:*}; \
	  signoff sim $(PLOTS_CONFIG) hysteresis --corner $$corner --samples 0 -j 2 \
	    --out $(PLOTS_SIGNOFF)_hysteresis_$$corner > $(PLOTS_RUN)/hysteresis_$$corner.log 2>&1 \
	    || { tail -5 $(PLOTS_RUN)/hysteresis_$$corner.log; echo "plots: hysteresis failed at $$corner"; exit 1; }; \
	done
	@for bench in delay enable; do \
	  signoff sim $(PLOTS_CONFIG) $$bench --corner ss_cold --samples 0 -j 2 \
	    --out $(PLOTS_SIGNOFF)_$${bench}_ss_cold > $(PLOTS_RUN)/$${bench}_ss_cold.log 2>&1 \
	    || { tail -5 $(PLOTS_RUN)/$${bench}_ss_cold.log; echo "plots: $$bench failed at ss_cold"; exit 1; }; \
	done

# Each step is the deck that signoff wrote, with its cells and .spiceinit, and a wrdata line
# after the tran. The enable testbench runs its tran once per pad level, so its file name
# carries the level.
define plots_step
  bench=$$1; corner=$$2; source=$$3; shift 3; \
  step=$(PLOTS_RUN)/$${bench}_$$corner; out=$(PLOTS_SIGNOFF)_$${bench}_$$corner; \
  test -f $$source/run.sp || { echo "plots: no deck $$source/run.sp"; exit 1; }; \
  test $$(grep -c '^tran ' $$source/run.sp) -eq 1 || { echo "plots: not one tran in $$source/run.sp"; exit 1; }; \
  mkdir -p $$step; \
  cp $$source/cells.spice $$out/spice/.spiceinit $$step/; \
  cp $$source/run.log $$step/signoff.log; \
  echo "signoff sim $(PLOTS_CONFIG) $$bench --corner $$corner --samples 0" > $$step/command.txt; \
  cp $$out/spec/values.csv $$step/; \
  sed "/^tran /a set wr_singlescale\nset wr_vecnames\nwrdata $$*" $$source/run.sp > $$step/run.sp
endef

plots-waves: plots-runs
	@set -e; for point in $(PLOTS_CORNERS); do \
	  set -- $$(echo $$point | tr : " "); corner=$$1; \
	  set -- hysteresis $$corner $(PLOTS_SIGNOFF)_hysteresis_$$corner/spec/hysteresis/$${corner}_temp_$$3_vdd_$$2 \
	    'waves.txt v(pad) v(outp) v(outn)'; \
	  $(plots_step); \
	done
	@set -- delay ss_cold $(PLOTS_SIGNOFF)_delay_ss_cold/spec/delay/ss_cold 'waves.txt v(pad) v(outp) v(outn)'; \
	  $(plots_step)
	@set -- enable ss_cold $(PLOTS_SIGNOFF)_enable_ss_cold/spec/enable/ss_cold 'waves_$$level v(en) v(outp) v(outn)'; \
	  $(plots_step)
	@ls -d $(PLOTS_RUN)/*/ | xargs -P 2 -I{} sh -c \
	  'cd {} && ngspice -b run.sp > run.log 2>&1 || { echo "plots: ngspice failed in {}"; exit 255; }'
