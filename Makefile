# Phorvo build and checks

PYTHON ?= python3
CONFIG := signoff/phorvo.toml
SEQ_SOURCES := rtl/seq.sv rtl/seq_cosim.sv
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup seq seq-bench test sweep model records signoff crossings flow clean

all: seq

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

seq: build/seq/seq_cosim.so

# vlnggen names its library after the first .v file; with .sv sources it writes ".so"
build/seq/seq_cosim.so: $(SEQ_SOURCES)
	rm -rf build/seq && mkdir -p build/seq
	cd build/seq && ngspice vlnggen -- --top-module seq_cosim $(addprefix ../../,$(SEQ_SOURCES)) > vlnggen.log 2>&1
	test -f build/seq/.so || { tail -20 build/seq/vlnggen.log; exit 1; }
	mv build/seq/.so $@

test: setup seq
	$(PYTHON) -m pytest -q tests

# the sequencer's self-checking bench in Icarus, on the real-number model
seq-bench:
	$(PYTHON) benches/seq.py

sweep: setup seq merged
	signoff sim $(CONFIG) sweep --corner tt

# real-number model against the transistors at typical
model: setup seq merged
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model

# long runs of the model on parameters fitted to block runs at typical, into doc/records.md
records: setup seq merged
	signoff sim $(CONFIG) model_blocks --corner tt -j 1 --out build/records
	$(PYTHON) benches/records.py build/records/spec/model_blocks/tt doc/records.md

signoff: setup seq merged
	signoff run $(CONFIG)

# each block's own benches and sweep where the corners cross, and the code's supply sensitivity against
# the model's, recorded in doc/crossings.md (BENCHES= picks some of them)
crossings: setup seq merged
	$(PYTHON) benches/crossings.py $(BENCHES)

# the DAC unit array's layout; the script takes a second, so it always runs
.PHONY: layout merged
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/dac_array.py --out build/layout/dac_array.gds

# Magic's netlist of the array with each bit's parallel devices merged, which the whole IP simulates
merged: layout
	signoff extract signoff/dac_array.toml dac_array
	$(PYTHON) layout/merge.py build/extracted/dac_array.spice build/layout/dac_array.merged.spice

# Magic's own netlist of the array against the merged one, on sweep, dac_step and stab, into doc/array_equivalence.md
.PHONY: equivalence
equivalence: setup seq merged
	$(PYTHON) benches/array_equivalence.py doc/array_equivalence.md

# the sequencer through the stock ORFS flow, into build/flow
flow: setup
	$(PYTHON) benches/flow.py

clean:
	rm -rf build
