# Everything runs in build/venv, which the first make creates from requirements.txt.
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ivdex.toml

SOURCES := $(wildcard ivdex/*.py ivdex/cells/*.py) $(wildcard cells/*.cdl)
LIB_SOURCES := $(wildcard ivdex/liberty/*.py) $(CONFIG) signoff/ivdex.limits.toml
CELLS = $(shell $(PYTHON) -c 'import ivdex.cells; print(*ivdex.cells.CELLS)')

.PHONY: all venv cells extract lib views unit router signoff test clean

all: cells lib

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cells: build/gds/.done build/lef/.done

build/gds/.done: $(SOURCES) $(VENV)/.done
	$(PYTHON) -m ivdex gds --out build/gds
	touch $@

build/lef/.done: $(SOURCES) $(VENV)/.done
	$(PYTHON) -m ivdex lef --out build/lef
	touch $@

# Characterise the netlists that signoff simulates, so that the arcs check compares like with like.
extract: build/extracted/.done

build/extracted/.done: build/gds/.done $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)
	touch $@

lib: build/lib/.done

build/lib/.done: build/extracted/.done $(LIB_SOURCES) $(VENV)/.done
	$(PYTHON) -m ivdex lib --out build
	touch $@

# Copy the views just built over the committed ones; signoff's rebuilt check holds them equal.
views: build/lef/.done build/lib/.done
	cp build/lef/*.lef build/lef/ivdex.tracks lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

unit: build/extracted/.done $(VENV)/.done
	$(PYTHON) -m pytest -q -rx tests

# Study cases routed at the width where the router study first wired them, on the library's grid,
# then judged on drc, lvs and abutment. rt_core22 has no such width yet, so its items stand in signoff/pending.
# The two-row dual-edge layout's clock crossings are then timed on its rc extraction against the hand
# estimate, and OpenROAD places it among the one-row cells.
ROUTER_GRID := rows
FLOP_ORDER := a
FLOP_SITES := 24
DUAL_ORDER := 2r_d
DUAL_SITES := 29
ROW2_SITES := 7

router: cells
	$(PYTHON) -m ivdex.study.router_study rt_flop24 --grid $(ROUTER_GRID) --sites $(FLOP_SITES)
	$(PYTHON) -m ivdex.study.router_study iv_dedfxtp_1_$(DUAL_ORDER) --cases-dir tests/cases/dual_edge \
		--grid $(ROUTER_GRID) --sites $(DUAL_SITES)
	$(PYTHON) -m ivdex.study.router_study rt_row2 --cases-dir tests/cases/two_row --grid $(ROUTER_GRID) \
		--sites $(ROW2_SITES)
	signoff run signoff/router_study.toml --only drc,lvs,abutment -D grid=$(ROUTER_GRID) -D flop=$(FLOP_ORDER) \
		-D dual=$(DUAL_ORDER)
	signoff extract signoff/router_study.toml iv_dedfxtp_1 -D grid=$(ROUTER_GRID) -D dual=$(DUAL_ORDER) \
		--to build/router_study/extracted --out build/signoff/router_study_extract
	$(PYTHON) -m ivdex.study.floorplan build/router_study/extracted/iv_dedfxtp_1.spice
	PROBE_DOUBLE_LEF=$(CURDIR)/build/router_study/$(ROUTER_GRID)/$(DUAL_ORDER)/iv_dedfxtp_1.lef bash block/probe/run.sh probe_dbl

signoff: cells lib
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

test: unit router signoff

clean:
	rm -rf build
