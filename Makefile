CELLS := ulsca_tspc_dff ulsca_etspc_dff ulsca_div23_conv ulsca_div23_merged
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/ulsca.toml
NPROC := $(shell nproc)
export PYTHONPATH := $(CURDIR)

SOURCES := $(wildcard ulsca/*.py ulsca/pcells/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := build/lib/ulsca_typ_1p20V_25C.lib build/lib/ulsca_slow_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)

.SECONDEXPANSION:

.PHONY: all venv gds extract lef lib verilog views datasheets block test check clean

all: venv gds lef extract lib verilog block

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)
build/gds/%.gds: cells/$$*/$$*.cdl $(SOURCES) | venv
	$(PY) -m ulsca.build_gds $*

lef: $(LEF)
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl
	$(PY) -m ulsca.lef $*

extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

lib: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(LEF) ulsca/characterise.py ulsca/liberty.py ulsca/cdl.py
	$(PY) -m ulsca.characterise --jobs $(NPROC) $(CELLS)

verilog: $(VERILOG)
$(VERILOG) &: $(LIBS) ulsca/verilog.py
	$(PY) -m ulsca.verilog $(CELLS)

views: lef lib verilog
	for cell in $(CELLS); do cp build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; done
	cp $(LIBS) lib/
	$(PY) -m ulsca.template_readme > build/README.md && mv build/README.md cells/README.md

datasheets: venv
	$(PY) benches/etspc_states.py
	$(PY) benches/holding.py
	$(PY) benches/window_sweep.py
	$(PY) -m ulsca.datasheet $(CELLS)

block: gds
	$(MAKE) -C block NUM_CORES=$(NPROC) ULSCA_CELLS="$(CELLS)"

test: venv
	$(PY) -m pytest -q tests

check: test
	rm -rf build/bench && mkdir -p build && { git rev-parse --short HEAD; git status --porcelain --untracked-files=no | head -1; } > build/check_commit.txt
	signoff run $(CONFIG); status=$$?; \
	$(PY) -m ulsca.hand_power --run build/signoff/ulsca/spec/toggle_tspc/tt || status=1; \
	$(PY) -m ulsca.hand_power --cell ulsca_etspc_dff --run build/signoff/ulsca/spec/toggle_etspc/tt || status=1; \
	$(PY) -m ulsca.second_method --run build/signoff/ulsca/spec/mode_conv/tt || status=1; \
	$(PY) -m ulsca.leakage_check || status=1; \
	$(PY) -m ulsca.constraint_check || status=1; \
	$(PY) -m ulsca.contention_check || status=1; \
	$(PY) -m ulsca.bench_times || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/extracted build/block build/signoff build/char
