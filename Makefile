# tisane-ring

CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIG = signoff/tisane.toml

.PHONY: all tools test loop ring bench signoff model-cases wire-loads crossings flow logic-layout hold-start tune-start recenter-balance tail-line reach-sets phase-loads loop-timing loop-full clean

all: tools

tools:
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
	cmake --build build/model -j $(JOBS)

test: tools
	ctest --test-dir build/model --output-on-failure
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequence.vvp tests/cases/logic_sequence_tb.sv rtl/*.sv
	vvp -n build/logic/sequence.vvp

# main job: the loop at one corner
loop: tools
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring: tools
	signoff sim $(CONFIG) ring --corner $(CORNER)

# any bench at one corner: make bench BENCH=drift CORNER=ss_hot
bench: tools
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: tools
	signoff run $(CONFIG)

# The logic bench runs once, on loops that the model bench measured at every corner. This
# remakes them from the schematic and rewrites tests/cases/model_CORNER.params.
model-cases: tools
	bash benches/model_cases.sh

# every analog bench at every corner with wire = 2, outside CI, into build/wire_2
wire-loads:
	bash benches/wire_loads.sh 2

# the ring, divider, phases and model benches at the crossings of the ranges, outside CI
crossings:
	bash benches/crossings.sh

# the logic through the stock OpenROAD flow, and its picture
flow:
	bash flow/run.sh build/flow

logic-layout: flow
	$(PYTHON_EXE) flow/layout_image.py build/flow

# recorded runs outside CI
hold-start:
	bash benches/hold_start.sh $(CORNER)

tune-start:
	bash benches/tune_start.sh $(CORNER)

# the re-centering path's balance point over the mismatch seeds; TEMP= and VDD= move the corner
recenter-balance:
	bash benches/recenter_balance.sh $(CORNER)

# the tail line's current over the mismatch seeds, the slow path's gain, and the hold against lock
tail-line:
	bash benches/tail_line.sh $(CORNER)

# the reach runs on another seed set (seed k + 1000 SET): make reach-sets CORNER=ff_cold SET=1
reach-sets: tools
	bash benches/reach_sets.sh $(CORNER) $(SET)
phase-loads: tools
	bash benches/phase_loads.sh $(CORNER)

loop-timing: tools
	bash benches/loop_full.sh $(CORNER) timing

loop-full: tools
	bash benches/loop_full.sh $(CORNER) full

clean:
	rm -rf build
