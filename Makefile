SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup main test unit signoff trim-sweep energy sizing array clean

setup:
	bash scripts/setup.sh

main: setup array
	mkdir -p build
	$(PYTHON) bench/macro.py --corner $(CORNER) | tee build/macro_$(CORNER).txt
	$(PYTHON) bench/table.py build/macro_$(CORNER).txt

test: setup array unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

trim-sweep: setup array
	$(PYTHON) bench/trim_sweep.py --corner $(CORNER)

energy: setup array
	mkdir -p build
	$(PYTHON) bench/energy.py --corner $(CORNER) | tee build/energy_$(CORNER).txt

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/bitcell.py
	$(PYTHON) sizing/sense_amp.py
	$(PYTHON) sizing/periphery.py
	$(PYTHON) sizing/precharge.py
	$(PYTHON) sizing/column.py
	$(PYTHON) sizing/timing.py

array: netlist/array.sp netlist/delay_chain.sp

netlist/array.sp: netlist/gen_array.py
	$(PYTHON) netlist/gen_array.py

netlist/delay_chain.sp: netlist/gen_delay_chain.py
	$(PYTHON) netlist/gen_delay_chain.py

clean:
	rm -rf build
