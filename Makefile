# Hagli: make test | make lock | make sim BENCH=vco CORNER=tt | make signoff | make plots | make clean
PY      ?= python3
BENCH   ?= vco
CORNER  ?= tt
SIMDIR   = build/signoff/hagli.sim

.PHONY: test unit signoff sim lock plots clean

# The tests: the measurement code's own, then the whole sign-off (its last line is the verdict)
test: unit
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending
	signoff run signoff/hagli.toml

unit:
	$(PY) -m pytest -q tests

signoff:
	signoff run signoff/hagli.toml

# One bench at one corner, while designing
sim:
	signoff sim signoff/hagli.toml $(BENCH) --corner $(CORNER)

# The main job: the loop locking at the typical corner, its figures and its plot. signoff sim exits
# non-zero while a row of the bench has no figure yet (the model comparison); the plot still
# needs the bench's own traces, so a failed bench still stops here.
lock:
	-signoff sim signoff/hagli.toml loop --corner tt
	$(PY) benches/plot_loop.py $(SIMDIR).loop/spec/loop/tt docs/plots/lock_tt.png

plots: lock
	signoff sim signoff/hagli.toml vco --corner tt
	$(PY) benches/plot_vco.py $(SIMDIR).vco/spec/vco/tt docs/plots/vco_tuning_tt.png

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/__pycache__
