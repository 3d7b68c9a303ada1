# Long record with the Verilog-A model, outside CI (make char-record)

RECORD_CONFIG := signoff/houpad.toml
RECORD_RUN := build/char/record
RECORD_SIGNOFF := build/signoff/record
RECORD_CORNERS := tt ss_cold ff_hot
RECORD_PYTHON ?= build/venv/bin/python

.PHONY: char-record

# The model bench leaves its fitted card and both loop decks at each corner, and
# char/record.py starts from copies of those.
char-record: layout model
	@test -x $(RECORD_PYTHON) || { echo "char-record: no $(RECORD_PYTHON), make it with python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt"; exit 1; }
	@rm -rf $(RECORD_RUN) && mkdir -p $(RECORD_RUN)
	@for corner in $(RECORD_CORNERS); do \
	  log=$(RECORD_RUN)/signoff_$$corner.log; \
	  signoff sim $(RECORD_CONFIG) model --corner $$corner --out $(RECORD_SIGNOFF)_$$corner -j 1 > $$log 2>&1 \
	    || { tail -5 $$log; echo "char-record: signoff sim failed at $$corner"; exit 1; }; \
	  grep -E '^row model_(utp|ltp)' $$log || { echo "char-record: no model rows at $$corner, see $$log"; exit 1; }; \
	done
	$(RECORD_PYTHON) char/record.py --signoff $(RECORD_SIGNOFF) --out $(RECORD_RUN) --corners $(RECORD_CORNERS)
	@echo "char-record: tables in $(RECORD_RUN)/results.md"
