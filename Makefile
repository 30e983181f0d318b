# Hagli: make test | make lock | make sim BENCH=vco CORNER=tt | make signoff | make plots | make clean
PY      ?= python3
BENCH   ?= vco
CORNER  ?= tt
SIMDIR   = build/signoff/hagli.sim

.PHONY: test unit signoff sim lock plots crossings clean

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

# The main job: the whole transistor loop locking at the typical corner, and its plot
lock:
	signoff sim signoff/hagli.toml loop --corner tt
	$(PY) benches/plot_loop.py $(SIMDIR).loop/spec/loop/tt docs/plots/lock_tt.png

plots: lock
	signoff sim signoff/hagli.toml vco --corner tt
	$(PY) benches/plot_vco.py $(SIMDIR).vco/spec/vco/tt docs/plots/vco_tuning_tt.png

# Once and outside CI: each block's shortest bench at the corners that the ranges allow beyond
# the three of the sign-off (docs/crossings.md)
crossings:
	$(PY) benches/crossings.py

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/__pycache__
