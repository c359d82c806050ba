# ---------------------------------------------------------------------------
# Makefile   lerbio build, simulation and sign-off targets
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lerbio.toml
CORNERS := tt ss_0v45_0c ff_0v55_70c
CROSSINGS := ff_0v45_70c sf_0v45_27c sf_0v55_27c fs_0v45_27c fs_0v55_27c \
             ss_0v45_0c_bcs ff_0v55_70c_wcs
export PDK_ROOT ?= /opt/pdk

.PHONY: setup tables typ corners mc crossings reltol layout model datasheet test clean

setup:
	sh tools/setup.sh

tables: setup
	$(PYTHON) tables/tables.py

typ: setup
	signoff sim $(CONFIG) typ --corner tt
	signoff sim $(CONFIG) step --corner tt

corners: setup
	for bench in step startup hpf noise; do \
	    for corner in $(CORNERS); do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

mc: setup
	signoff sim $(CONFIG) mismatch --samples 24

# Each block's bench once at the corner crossings, outside CI
crossings: setup
	for bench in frontend output powerup step; do \
	    for corner in $(CROSSINGS); do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$$bench-$$corner || exit 1; \
	    done; \
	done

# Gated figures at the benches' reltol and ten times tighter, outside CI
reltol: setup
	signoff sim $(CONFIG) step mismatch --corner tt --samples 2 --out build/reltol/bench
	signoff sim $(CONFIG) step mismatch --corner tt --samples 2 -D reltol=1e-5 \
	    --out build/reltol/tight
	signoff sim $(CONFIG) typ --corner tt --out build/reltol/typ
	signoff sim $(CONFIG) typ --corner tt -D typ_reltol=1e-4 --out build/reltol/typ_tight
	$(PYTHON) tools/reltol_table.py build/reltol/bench build/reltol/tight \
	    build/reltol/typ build/reltol/typ_tight

layout: setup build/tables/narrow.csv
	$(PYTHON) layout/lerbio.py
	signoff extract signoff/lerbio_core.toml

build/tables/narrow.csv:
	$(MAKE) tables

# Parts listed as not built in signoff/pending
model datasheet:
	@echo "$@: not built yet (see signoff/pending)" >&2
	@exit 1

test: setup tables layout
	sh tools/signoff_all.sh
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
