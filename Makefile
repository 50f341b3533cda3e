COSIM_SOURCES = rtl/seq_cosim.v rtl/seq.sv
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/phetimedsram.toml
SEQ_RESULTS = build/flow/results/ihp-sg13g2/seq/base

.PHONY: all setup cosim layout picture generated check-generated test macro march pin-timing signoff clean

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
	$(PYTHON) scripts/seq_flow.py
	$(PYTHON) scripts/seq_netlist.py $(SEQ_RESULTS)/6_final.v spice/seq_cells.sp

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
	diff -r -q build/generated/spice/phetimedsram_parts.sp spice/phetimedsram_parts.sp
	for bench in checker64 checker16 read standby leak_blocks march march_gear read_period read_parts; do \
		diff -q build/generated/tb/$$bench.sp tb/$$bench.sp || exit 1; done
	$(PYTHON) scripts/seq_flow.py > build/generated/seq_flow.txt
	$(PYTHON) scripts/seq_netlist.py $(SEQ_RESULTS)/6_final.v build/generated/spice/seq_cells.sp
	diff -q build/generated/spice/seq_cells.sp spice/seq_cells.sp

test: setup
	$(PYTHON) -m pytest -q tests

# the main job: the whole macro at typical, all 64 words
macro: setup cosim layout
	signoff sim $(CONFIG) checker64 --corner tt

# setup and hold at the sequencer's pins, from the routed design of the last seq_flow run
pin-timing:
	test -f build/flow/libs.log || $(PYTHON) scripts/seq_flow.py
	for corner in SLOW FAST; do \
		echo "$$corner"; \
		SEQ_LIBS="$$(sed -n "s/^$${corner}_LIB_FILES: //p" build/flow/libs.log)" SEQ_RESULTS=$(SEQ_RESULTS) \
		SEQ_SDC=flow/seq/constraint.sdc sta -no_init -exit flow/seq/pins.tcl | grep '^pin' || exit 1; \
	done

# March C- over all 64 words on the extracted core, outside CI; the record goes to doc/march/.
# GEAR=1 runs the gear copy alone, where trap is known to stop
CORNER ?= tt
march: setup cosim layout
	$(PYTHON) scripts/march.py $(CORNER) $(if $(GEAR),--gear)

signoff: setup all
	signoff run $(CONFIG)

clean:
	rm -rf build
