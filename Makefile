# mika-sizer flow for the CDS column stage

PYTHON ?= python3
SPEC ?= specs/cds_column.yaml
DESIGN ?= build/cds_column
LUT ?= build/lut
DEVICES ?= sg13_lv_nmos,sg13_lv_pmos
SECTIONS ?= mos_tt,mos_ss,mos_ff
MC ?= 40
SEED ?= 11
export PDK_ROOT ?= /opt/pdk

# Run the package from this tree, so that a patched copy runs its own code
MIKA = $(PYTHON) -m mika_sizer.cli

.PHONY: all lut size draw layout operating verify signoff ktc pytest pytest-tables pytest-transient test clean

all: signoff

lut:
	$(MIKA) lut --device $(DEVICES) --corners $(SECTIONS) -o $(LUT)

size:
	$(MIKA) size $(SPEC) -o $(DESIGN) --lut $(LUT)

layout:
	$(MIKA) layout $(DESIGN)

# Draw without the layout check, for fault builds
draw:
	$(PYTHON) -m mika_sizer.layout draw $(DESIGN)

# Compare the pair current and cmc - vbn of an operating point at every corner with the design point; a
# corner outside the design's bounds passes only while signoff/pending lists it
operating:
	$(PYTHON) -m mika_sizer.operating $(DESIGN) --pending signoff/pending

# Simulate every testbench on the schematics at each corner and the offset over MC samples at tt; a prediction
# that misses by more than 10 % passes only while signoff/pending lists it
verify:
	$(MIKA) verify $(DESIGN) --corners $(SECTIONS) --mc $(MC) --seed $(SEED) --pending signoff/pending

# Sign off and write the views into $(DESIGN)/views, copied into views/ for the bundled design
signoff: lut size layout
	$(MIKA) signoff $(DESIGN)

# Short form of the kT/C study at tt, 27 C. ngspice-45 leaves trnoise unseeded, so the comparison with kT/C is
# printed as a score and fails nothing.
ktc:
	$(MIKA) ktc --corners tt --cycles 200 --seed $(SEED) -o build/ktc

pytest:
	$(PYTHON) -m pytest -q -m "not tables and not transient" tests

# Transient noise runs, which ngspice does not seed, so they are a score and run outside CI
pytest-transient:
	$(PYTHON) -m pytest -q -s -m transient tests

# Tests that need the tables and the design point of the bundled specification
pytest-tables:
	$(PYTHON) -m pytest -q -m tables tests

# Run the unit tests, build everything from source and sign off
test:
	@start=$$(date +%s); \
	status=0; \
	$(PYTHON) -m pytest -q -m "not tables and not transient" tests || status=1; \
	echo "pytest: $$(( $$(date +%s) - start )) s"; \
	if [ $$status -eq 0 ]; then \
	  for step in lut size pytest-tables verify layout operating ktc; do \
	    begin=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || { status=1; break; }; \
	    echo "$$step: $$(( $$(date +%s) - begin )) s"; \
	  done; \
	fi; \
	if [ $$status -eq 0 ]; then \
	  begin=$$(date +%s); \
	  $(MIKA) signoff $(DESIGN) || status=1; \
	  echo "signoff run and views: $$(( $$(date +%s) - begin )) s"; \
	  echo "== wall times of the testbench runs in signoff run"; \
	  $(PYTHON) -m mika_sizer.walltimes build/signoff/cds_column/spec || status=1; \
	fi; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "make test: $$(( $$(date +%s) - start )) s in all, exit $$status"; \
	exit $$status

clean:
	rm -rf build
