# ---------------------------------------------------------------------------
# Makefile   lerbio build, simulation and sign-off targets
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lerbio.toml
CORNERS := tt ss_0v45_0c ff_0v55_70c
CROSSINGS := ff_0v45_70c sf_0v45_27c sf_0v55_27c fs_0v45_27c fs_0v55_27c \
             ss_0v45_0c_bcs ff_0v55_70c_wcs
export PDK_ROOT ?= /opt/pdk
empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: setup tables typ corners mc release crossings reltol layout model datasheet test clean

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

# The mismatch run through the power-up path's own release, outside CI
# (over two CPU hours); needs make layout
release: setup
	signoff sim tools/release.toml release --samples 24 --out build/release

# Each block's bench once at the corner crossings, outside CI
crossings: setup
	for bench in frontend output powerup step; do \
	    for corner in $(CROSSINGS); do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$$bench-$$corner || exit 1; \
	    done; \
	done

# Gated figures at each bench's reltol and ten times tighter, outside CI;
# make -j6 reltol runs the six simulations side by side
RELTOL_RUNS := step step_tight mismatch mismatch_tight typ typ_tight
RELTOL_ARGS_step           := step --corner tt
RELTOL_ARGS_step_tight     := step --corner tt -D reltol=1e-5
RELTOL_ARGS_mismatch       := mismatch --samples 2
RELTOL_ARGS_mismatch_tight := mismatch --samples 2 -D mismatch_reltol=1e-5
RELTOL_ARGS_typ            := typ --corner tt
RELTOL_ARGS_typ_tight      := typ --corner tt -D typ_reltol=2e-4

RELTOL_TARGETS := $(RELTOL_RUNS:%=reltol-%)
.PHONY: $(RELTOL_TARGETS)

reltol: $(RELTOL_TARGETS)
	$(PYTHON) tools/reltol_table.py $(foreach run,step mismatch typ, \
	    build/reltol/$(run) build/reltol/$(run)_tight)

# signoff sim exits 1 on a missed row such as cmrr_db, which does not
# concern the comparison; a run that gave no figure fails the table.
$(RELTOL_TARGETS): reltol-%: setup
	-signoff sim $(CONFIG) $(RELTOL_ARGS_$*) --out build/reltol/$*

layout: setup build/tables/narrow.csv
	$(PYTHON) layout/lerbio.py
	signoff extract layout/extract.toml
	$(PYTHON) layout/routes.py

build/tables/narrow.csv:
	$(MAKE) tables

# The model bench at the three corners side by side, then the model's figures
model: setup tables layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 \
	    --out build/model
	$(PYTHON) model/lerbio.py $(foreach corner,$(CORNERS), \
	    build/model/spec/model/$(corner)/command.log)

# signoff on every configuration, then the datasheet; FROM_LAST=1 reads the
# last runs under build/signoff instead
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
datasheet: setup tables layout
	if [ -z "$(FROM_LAST)" ]; then sh tools/signoff_all.sh; fi
	$(PYTHON) tools/datasheet.py --build build/signoff --run "$(RUN)"

test: setup tables layout
	sh tools/signoff_all.sh
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
