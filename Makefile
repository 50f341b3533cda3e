COSIM_SOURCES = rtl/seq_cosim.v rtl/seq.sv
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/phetimedsram.toml

.PHONY: all setup cosim layout picture generated check-generated test macro march signoff clean

all: cosim check-generated layout

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

cosim: build/cosim/seq_cosim.so

# vlnggen refuses a folder that holds an inputs.h, so every build starts from an empty one,
# and ngspice exits 0 when the build fails, so the library itself is checked
build/cosim/seq_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module seq_cosim $(addprefix ../../,$(COSIM_SOURCES))
	test -f $@

# the drawn core, one GDS a cell in build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py

# doc/drawn_core.png, committed
picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/core_picture.py

# the wire loads, the array, the top netlist and the macro testbenches are typed out by scripts
generated: layout
	signoff extract signoff/replica_col.toml
	$(PYTHON) scripts/wire_loads.py build/extracted/replica_col.spice spice/wire_loads.txt
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py

check-generated: layout
	rm -rf build/generated
	mkdir -p build/generated/spice build/generated/tb
	signoff extract signoff/replica_col.toml
	$(PYTHON) scripts/wire_loads.py build/extracted/replica_col.spice build/generated/spice/wire_loads.txt
	diff -q build/generated/spice/wire_loads.txt spice/wire_loads.txt
	$(PYTHON) scripts/gen_netlists.py build/generated
	$(PYTHON) scripts/gen_benches.py build/generated
	diff -r -q build/generated/spice/array.sp spice/array.sp
	diff -r -q build/generated/spice/phetimedsram.sp spice/phetimedsram.sp
	for bench in checker64 checker16 read standby leak_blocks march march_gear read_period; do \
		diff -q build/generated/tb/$$bench.sp tb/$$bench.sp || exit 1; done

test: setup
	$(PYTHON) -m pytest -q tests

# the main job: the whole macro at typical, all 64 words
macro: setup cosim layout
	signoff sim $(CONFIG) checker64 --corner tt

# March C- over all 64 words on the extracted core, outside CI; the record goes to doc/march/
CORNER ?= tt
march: setup cosim layout
	$(PYTHON) scripts/march.py $(CORNER)

signoff: setup all
	signoff run $(CONFIG)

clean:
	rm -rf build
