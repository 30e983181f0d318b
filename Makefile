PY      ?= python3
BENCH   ?= vco
CORNER  ?= tt
SIMDIR   = build/signoff/hagli.sim

.PHONY: test unit signoff sim steps lock plots crossings whole-loop clean logic reset-test flow layout layout-plot logic-layout-plot ilfd-range-plot closure-plot

# unit and reset tests, the ILFD's layout and its sign-off, then the whole sign-off; within it
# a deck that one bench has run, with the same text and included files, runs only once
# (benches/lib/spice.py)
test: export HAGLI_RUN_CACHE = $(CURDIR)/build/run_cache
test: unit reset-test layout
	rm -rf build/run_cache
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending
	signoff run signoff/ilfd.toml
	signoff run signoff/hagli.toml

unit:
	$(PY) -m pytest -q tests

signoff: layout
	signoff run signoff/hagli.toml

# one bench at one corner
sim: layout
	signoff sim signoff/hagli.toml $(BENCH) --corner $(CORNER)

# outside CI: bench loop at CORNER with its two 0.6 us steps on transistors and the model's
# comparison on them, where CI runs the phase step alone at tt and the ten reference cycles
# alone elsewhere (benches/loop/loop.py)
steps: layout
	HAGLI_STEP_CORNERS=$(CORNER) HAGLI_FREQ_STEP_CORNERS=$(CORNER) signoff sim signoff/hagli.toml loop --corner $(CORNER)

# the loop at tt and its plots; signoff sim exits non-zero while a row has no figure yet (the
# model comparison), and a run that wrote no traces stops the plots
lock: layout
	-HAGLI_FREQ_STEP_CORNERS=tt signoff sim signoff/hagli.toml loop --corner tt
	$(PY) plots/lock_tt.py $(SIMDIR).loop/spec/loop/tt docs/plots/lock_tt.png "signoff sim on $$(git rev-parse --short HEAD)"
	$(PY) plots/model_vs_transistor_tt.py $(SIMDIR).loop/spec/loop/tt docs/plots/model_vs_transistor_tt.png "signoff sim on $$(git rev-parse --short HEAD)"

plots: lock
	signoff sim signoff/hagli.toml model --corner tt
	$(PY) plots/phase_noise_tt.py $(SIMDIR).model/spec/model/tt docs/plots/phase_noise_tt.png
	$(PY) plots/lock_power_up.py $(SIMDIR).model/spec/model/tt docs/plots/lock_power_up_tt.png "signoff sim on $$(git rev-parse --short HEAD)"
	$(PY) plots/vco_tuning.py build/signoff/hagli/spec/vco docs/plots/vco_tuning.png

# the closure's swing from the last bench model run at CORNER (make sim BENCH=model CORNER=ss_hot)
closure-plot:
	$(PY) plots/closure_swing.py $(SIMDIR).model/spec/model/$(CORNER) docs/plots/closure_swing_$(CORNER).png

# magic exits 0 after an error in its script: the GDS is removed first and looked for after
layout:
	rm -f build/layout/ilfd.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ilfd.tcl </dev/null
	test -s build/layout/ilfd.gds

# the ILFD's locking range against the relation, from bench ilfd's three corners of the last
# `make signoff` or `.ci/run`
ilfd-range-plot:
	$(PY) plots/ilfd_range.py build/signoff/hagli/spec/ilfd docs/plots/ilfd_range.png

# with the python that carries the klayout module
layout-plot: layout
	$(PYTHON_EXE) plots/ilfd_layout.py build/layout/ilfd.gds docs/plots/ilfd_layout.png

# the logic's routed layout, from the last make flow
logic-layout-plot:
	$(PYTHON_EXE) plots/logic_layout.py build/flow/results/sky130hd/ctrl/base/6_final.gds docs/plots/logic_layout.png

# the logic's scenarios around the models, and its reset test
logic: reset-test
	$(PY) benches/logic/logic.py

RTL = rtl/sync2.sv rtl/reset_sync.sv rtl/gray_counter.sv rtl/activity.sv rtl/los_detect.sv \
      rtl/fb_count.sv rtl/seq.sv rtl/regs.sv rtl/ctrl.sv

# the reference, in MHz, from its one source
REF_MHZ = $(shell $(PY) -c 'import sys; sys.path.insert(0, "benches/lib"); import sequence; print(sequence.FREF / 1e6)')

reset-test:
	mkdir -p build
	iverilog -g2012 -DREF_MHZ=$(REF_MHZ) -o build/reset_test.vvp $(RTL) tb/reset_test.sv
	vvp -n build/reset_test.vvp | tee build/reset_test.log
	grep -q "^reset test passed" build/reset_test.log

# the logic through openroad-flow-scripts into build/flow, then bench flow's figures
flow:
	bash flow/run.sh
	$(PY) benches/flow/flow.py

# once, outside CI: each block's shortest bench at the corners beyond the sign-off's three that
# the ranges allow, the ILFD as its extracted layout (docs/crossings.md)
crossings: layout
	$(PY) benches/crossings/crossings.py

# once, outside CI: the whole transistor loop at tt for 1.3 us, about an hour at one thread
whole-loop:
	$(PY) benches/whole_loop/whole_loop.py

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/*/__pycache__ model/__pycache__
