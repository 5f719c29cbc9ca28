SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup main test unit signoff trim-sweep sizing array layout layout-picture clean

setup:
	bash scripts/setup.sh

main: setup array
	mkdir -p build
	$(PYTHON) bench/macro.py --corner $(CORNER) | tee build/macro_$(CORNER).txt
	$(PYTHON) bench/table.py build/macro_$(CORNER).txt

test: setup array layout unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

trim-sweep: setup array
	$(PYTHON) bench/trim_sweep.py --corner $(CORNER)

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/bitcell.py
	$(PYTHON) sizing/sense_amp.py
	$(PYTHON) sizing/periphery.py
	$(PYTHON) sizing/precharge.py
	$(PYTHON) sizing/column.py
	$(PYTHON) sizing/timing.py

array: netlist/array.sp netlist/delay_chain.sp

# the drawn sense row, and the schematic that LVS holds it to: the row without its estimated wire loads
layout: build/gds/sense_row.gds build/lvs/sense_row.sp

build/gds/sense_row.gds: layout/sense_row.py
	$(PYTHON) layout/sense_row.py --out $@

build/lvs/sense_row.sp: netlist/sense_row.sp netlist/col_mux.sp netlist/sense_amp.sp
	mkdir -p $(dir $@)
	grep -hv '^Cwire_est' $^ > $@

layout-picture: build/gds/sense_row.gds
	klayout -zz -r layout/picture.py -rd gds=build/gds/sense_row.gds -rd png=doc/sense_row.png

netlist/array.sp: netlist/gen_array.py
	$(PYTHON) netlist/gen_array.py

netlist/delay_chain.sp: netlist/gen_delay_chain.py
	$(PYTHON) netlist/gen_delay_chain.py

clean:
	rm -rf build
