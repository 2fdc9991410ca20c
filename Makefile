# Eupax column front end

SIGNOFF ?= signoff
CONFIG := signoff/eupax.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := pixel amp_op loop settle startup cds_memory trim_dac column_trim gain linearity noise power trim lag first_line \
  pair_function pair_crosstalk pair_string pair_power
CROSSINGS := ss_cold_rclow,ff_hot_lowv,fs_hot_lowv,ss_hot_lowv,sf_cold,fs_cold,ff_hot_rchigh
CROSSING_BENCHES := pixel pixel_op amp_op loop settle startup cds_memory trim_dac pair_string lag noise linearity

.PHONY: all deps rtl logic layout tables column flow model-records test pytest signoff crossings mim-plates trim-pair pixel-regular plots clean $(BENCHES)

all: rtl

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# LOGIC
build/rtl/trim_logic.vvp: rtl/trim_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/trim_logic_pair.vvp: rtl/trim_logic_pair.sv rtl/trim_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_logic_pair -o $@ $^

rtl: build/rtl/trim_logic.vvp build/rtl/trim_logic_pair.vvp

# The self-checking bench around the model and the reset test, outside signoff.
logic:
	$(PYTHON) -m eupax.logic bench reset --out build/logic

# LOGIC THROUGH THE STOCK FLOW
flow:
	$(PYTHON) flow/run.py

# LAYOUT
# The drawn blocks; their GDS is never committed.
layout: deps
	$(PYTHON) layout/draw.py build/gds

# SIZING
tables:
	$(PYTHON) sizing/gmid.py build

# WHOLE COLUMN AT TYPICAL
column: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) column --corner tt

# TESTS AND SIGN-OFF (what CI runs)
test: deps rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, then the spread of the trimmed samples about their mean. The block
# configurations and the crossings run beside the column's, each with its own folder under
# build/signoff, so that their runs fill the cores that the column's last long benches leave idle;
# their output is printed after the column's, in order, and a failure in any fails the target.
signoff: rtl layout
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.rc ) & \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-logs/$$name.log; \
	  if [ "$$(cat build/signoff-logs/$$name.rc 2>/dev/null)" != 0 ]; then \
	    echo "$$config: signoff did not end with exit status 0"; status=1; \
	  fi; \
	done; \
	$(PYTHON) -m eupax.trim_spread build/signoff/eupax/spec/trim --samples 20 || status=1; \
	$(PYTHON) -m eupax.pair_spread build/signoff/eupax/spec/trim_pair --samples 10 --corners tt || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# PAIR TRIM
# Both columns of 10 fixed-seed mismatch pairs trimmed at the three corners, and doc/trim_pair.rst
# written from the run with any failed sample. Either step failing fails the target.
trim-pair: deps rtl layout
	@mkdir -p build/trim_pair; status=0; \
	$(SIGNOFF) sim $(CONFIG) trim_pair --corner tt,ss_cold,ff_hot --samples 10 --out build/trim_pair/run || status=1; \
	$(PYTHON) -m eupax.pair_spread build/trim_pair/run/spec/trim_pair --samples 10 --corners tt ss_cold ff_hot \
	  --note doc/trim_pair.rst --commit $$(git describe --always --dirty) || status=1; \
	exit $$status

# RECORDS ON THE MODEL
# The model bench at the three corners, the DC coefficients of 30 fixed-seed mismatch samples at
# each, and the records that eupax/records.py writes from them into doc/model_records.rst.
model-records: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out build/model
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt,ss_cold,ff_hot --samples 30 --out build/model_blocks
	$(PYTHON) -m eupax.records build/model/spec/model build/model_blocks/spec/model_blocks doc/model_records.rst --commit $$(git describe --always --dirty)

# CROSSINGS
# Each block's shortest bench at the seven crossings of the specification's ranges, and the table
# doc/crossings.rst made from the run. CI runs the same rows through signoff/crossings.toml; the
# table is made outside CI.
crossings: deps rtl
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings
	$(PYTHON) -m eupax.crossings build/crossings/spec doc/crossings.rst --commit $$(git describe --always --dirty)

# MIM PLATES
# Magic counts each MIM's met4 to met3 plate capacitance beside the kit's device. The loop, settling
# and memory rows are run on the extracted blocks at the three corners, then rerun from the same
# decks with that plate term taken out of each netlist, and doc/mim_plates.rst records both.
MIM_ROWS := phase_margin review_loop_starved vsd_settling review_settle_starved review_memory_error review_cascode_margin review_read_valid

mim-plates: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) loop settle cds_memory --corner tt,ss_cold,ff_hot --out build/mim_plates
	$(PYTHON) -m eupax.mim_plates rows build/mim_plates/spec build/mim_plates/removed doc/mim_plates.rst \
	  --config $(CONFIG) --rows $(MIM_ROWS) --corners tt ss_cold ff_hot --commit $$(git describe --always --dirty)

# ONE BENCH AT ONE CORNER
$(BENCHES): deps rtl layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

pixel-regular:
	$(SIGNOFF) sim $(CONFIG) pixel_regular --corner ss_cold

# PLOTS FOR THE DATASHEET
# Loop gain, settling, read noise and the transfer at typical, and a picture of each drawn block.
# The linearity bench runs again at the lowest and highest settings, its vref1 and gain2 set by --at.
plots: rtl layout
	$(PYTHON) -m pip install -q klayout
	$(SIGNOFF) sim $(CONFIG) loop settle noise linearity --corner tt --out build/plots/tt
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --at vref1=1.525 --out build/plots/lowest
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --at vref1=1.43 --at gain2=1 --out build/plots/highest
	$(PYTHON) doc/plots.py build/plots doc
	$(PYTHON) doc/layouts.py build/gds doc

clean:
	rm -rf build
