CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORE := hinlog_ota hinlog_sc hinlog_pix2
COLUMN := hinlog_sink hinlog_cal hinlog_bias hinlog_nov hinlog_ls

.PHONY: all deps test check signoff frame crossings records datasheet-plots layout layout-plots clean

all: rtl

include rtl.mk
include flow/flow.mk

# The fault builds run make layout side by side in copies of the tree, and two pip
# installs at once race on pyenv's shims, so pip runs only where a package is missing.
KLAYOUT_VERSION := 0.30.12
deps:
	$(PYTHON) -c "import pytest, matplotlib, klayout; assert klayout.__version__ == '$(KLAYOUT_VERSION)'" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check pytest matplotlib klayout==$(KLAYOUT_VERSION)

# UNIT TESTS
test: deps rtl seq-test
	$(PYTHON) -m pytest -q tests

# LAYOUT
layout: $(CORE:%=build/layout/%.gds) $(COLUMN:%=build/layout/%.gds)

# The kit's PCells race on temporary files when processes run side by side, so
# each script gets a folder of its own.
$(CORE:%=build/layout/%.gds) &: layout/hinlog_core.py | deps
	mkdir -p build/layout
	TMPDIR=$$(mktemp -d) $(PYTHON) layout/hinlog_core.py build/layout

$(COLUMN:%=build/layout/%.gds) &: layout/hinlog_column.py layout/hinlog_core.py | deps
	mkdir -p build/layout
	TMPDIR=$$(mktemp -d) $(PYTHON) layout/hinlog_column.py build/layout

# PICTURES OF THE DRAWN CELLS (committed in doc/)
layout-plots: layout
	TMPDIR=$$(mktemp -d) $(PYTHON) layout/plot_cells.py build/layout doc

# SIGN-OFF
signoff: rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff
	@echo "pending rows:"; cat signoff/pending

# TYPICAL FRAME
frame: deps rtl layout
	signoff sim signoff/hinlog.toml frame --corner tt
	$(PYTHON) benches/plot_frame.py build/signoff/hinlog.sim.frame/spec/frame/tt/held.txt build/frame_tt.png

# CROSSINGS (outside CI)
# CROSSINGS_OPTIONS="--only resp@trim_from_table=1" reruns one section.
CROSSINGS_OPTIONS ?=
crossings: rtl layout
	$(PYTHON) crossings/run.py $(CROSSINGS_OPTIONS)

# MODEL RECORDS AND TRIM TABLE (outside CI)
# RECORDS_OPTIONS=--schematic runs them on the schematics.
RECORDS_OPTIONS ?=
records: rtl layout
	$(PYTHON) records/run.py $(RECORDS_OPTIONS)

# DATASHEET PLOTS (from a signoff run folder and the records)
RUN ?= build/signoff/hinlog
datasheet-plots: deps
	$(PYTHON) benches/plot_datasheet.py $(RUN) build/records doc

clean:
	rm -rf build
