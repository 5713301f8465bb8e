PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
OMP_NUM_THREADS = 1
export PDK_ROOT PDK OMP_NUM_THREADS

PY = .venv/bin/python

# cell schematics, netlisted as .subckt CELL
CELLS = aquit_mos_array aquit_mos_array_p aquit_guard_sub aquit_guard_nwell \
        aquit_mirror_array aquit_pair aquit_rppd aquit_lo_stage aquit_lo_buf aquit_lo_tgate \
        aquit_lo_inv aquit_lo_dac aquit_lo_stage_en aquit_lo_out aquit_lo

# testbenches, netlisted as plain decks
BENCHES = tb_mirror tb_pair tb_tune tb_tune_short tb_carry

# signoff/NAME.toml
CONFIGS = primitives lo

# undo_type memory keeps parallel runs from racing on undo files in HOME
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc \
         --tcl 'set undo_type memory; set top_is_subckt 1'

XSCHEM_BENCH = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS = $(CELLS:%=build/netlist/%.spice)
BENCH_NETLISTS = $(BENCHES:%=build/netlist/%.spice)
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all venv gds netlist layout extracted signoff test test-inputs clean
.DELETE_ON_ERROR:

all: layout signoff

# python
venv: .venv/.stamp

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layout, drawn again only when a generator changes
GDS_STAMP = build/gds/.stamp

gds: $(GDS_STAMP)

$(GDS_STAMP): .venv/.stamp $(wildcard aquit/*.py)
	$(PY) -m aquit.build --out build/gds
	touch $@

# schematics
netlist: $(NETLISTS) $(BENCH_NETLISTS)

$(NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(SCHEMATICS)
	@mkdir -p $(HOME)/.xschem build/netlist
	@rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -Eq '^\.subckt $*( |$$)' $@ || { echo "$@: no .subckt $* written" >&2; rm -f $@; exit 1; }

$(BENCH_NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(SCHEMATICS)
	@mkdir -p $(HOME)/.xschem build/netlist
	@rm -f $@
	$(XSCHEM_BENCH) -o build/netlist -N $*.spice $<
	@grep -q '^\.endc' $@ || { echo "$@: no control block written" >&2; rm -f $@; exit 1; }

layout: gds netlist

# Magic's extraction of the block through signoff, with parallel units merged for the benches
EXTRACTED = build/extracted/aquit_lo.merged.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS_STAMP) build/netlist/aquit_lo.spice signoff/lo.toml aquit/merge.py aquit/netlist_check.py
	@mkdir -p build/extracted
	signoff extract signoff/lo.toml aquit_lo -D merged=
	$(PY) -m aquit.merge build/extracted/aquit_lo.spice $@
	$(PY) -m aquit.netlist_check $@

# PARTIAL and FAIL both fail here; OPEN passes only with every failure in signoff/pending
signoff: layout extracted
	@mkdir -p build
	@failed=; \
	for name in $(CONFIGS); do \
	  signoff run signoff/$$name.toml 2>&1 | tee build/signoff-$$name.txt; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt | tr -d '\r' | sed 's/[[:space:]]*$$//'); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	    *) failed="$$failed $$name" ;; \
	  esac; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed" >&2; exit 1; fi

test: test-inputs
	$(PY) -m pytest -q tests

test-inputs: .venv/.stamp $(NETLISTS) $(BENCH_NETLISTS) $(EXTRACTED)

clean:
	rm -rf build simulations xschem/simulations .pytest_cache
