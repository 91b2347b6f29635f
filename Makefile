PYTHON ?= python3
CONFIG := signoff/ivdex.toml

SOURCES := $(wildcard ivdex/*.py ivdex/cells/*.py) $(wildcard cells/*.cdl)

.PHONY: all cells views unit signoff test clean

all: cells

cells: build/gds/.done build/lef/.done

build/gds/.done: $(SOURCES)
	$(PYTHON) -m ivdex gds --out build/gds
	touch $@

build/lef/.done: $(SOURCES)
	$(PYTHON) -m ivdex lef --out build/lef
	touch $@

# Copy the LEF just built over the committed views; signoff's rebuilt check holds them equal.
views: build/lef/.done
	cp build/lef/*.lef build/lef/ivdex.tracks lef/

unit:
	$(PYTHON) -m pytest -q -rx tests

signoff: cells
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

test: unit signoff

clean:
	rm -rf build
