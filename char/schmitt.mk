# Switching-point drift of the comparator inverter per bin and length (outside CI)

SCHMITT_CHAR := build/char/schmitt

.PHONY: char-schmitt

char-schmitt:
	@mkdir -p $(SCHMITT_CHAR)
	@cp char/.spiceinit $(SCHMITT_CHAR)/
	@cd $(SCHMITT_CHAR) && ngspice -b $(CURDIR)/char/schmitt/drift.spice > drift.log 2>&1 \
	  || { echo "ngspice failed, see $(SCHMITT_CHAR)/drift.log"; exit 1; }
	@rows=$$(grep -c '^| [0-9]' $(SCHMITT_CHAR)/drift.log); \
	  [ "$$rows" -eq 720 ] || { echo "expected 720 rows, got $$rows"; exit 1; }
	@grep '^| NMOS' $(SCHMITT_CHAR)/drift.log
	@grep '^|---' $(SCHMITT_CHAR)/drift.log
	@grep '^| [0-9]' $(SCHMITT_CHAR)/drift.log | sort -t'|' -k8,8g
