CELLS := ulsca_tspc_dff
CORNERS := typ_1p20V_25C slow_1p08V_125C
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/ulsca.toml
NPROC := $(shell nproc)
export PYTHONPATH := $(CURDIR)

.PHONY: all venv gds extract lef lib verilog views block test check clean

all: venv gds extract lef lib verilog block

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gds: venv
	$(PY) -m ulsca.build_gds $(CELLS)

extract: gds
	signoff extract $(CONFIG) $(CELLS)

lef: gds
	$(PY) -m ulsca.lef $(CELLS)

lib: extract
	$(PY) -m ulsca.characterise --jobs $(NPROC) $(CELLS)

verilog: lib
	$(PY) -m ulsca.verilog $(CELLS)

views:
	for cell in $(CELLS); do cp build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; done
	cp build/lib/*.lib lib/
	$(PY) -m ulsca.template_readme > cells/README.md

block: gds lef
	$(MAKE) -C block NUM_CORES=$(NPROC)

test: venv
	$(PY) -m pytest -q tests

check: test
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/extracted build/block build/signoff build/char
