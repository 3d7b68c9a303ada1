# Header PMOS Ion at ss_cold against Ioff at ff_hot, outside CI (make char-header)

HEADER_RUN := build/char/header

.PHONY: char-header
char-header:
	@mkdir -p $(HEADER_RUN)
	cd char && ngspice -b header_ion_ioff.spice > ../$(HEADER_RUN)/ion_ioff.log 2>&1
	@grep -E '^(kind|lvt|std|hvt) ' $(HEADER_RUN)/ion_ioff.log > $(HEADER_RUN)/ion_ioff.txt
	@column -t $(HEADER_RUN)/ion_ioff.txt
	@# 32 candidates and a heading, every figure a number
	@test $$(wc -l < $(HEADER_RUN)/ion_ioff.txt) -eq 33 || { echo "char-header: rows missing"; exit 1; }
	@! grep -qiE 'nan|inf' $(HEADER_RUN)/ion_ioff.txt || { echo "char-header: bad figure"; exit 1; }
