CONFIG := signoff/wimnpath.toml
BENCH ?= rx
CORNER ?= tt
AT ?=

.PHONY: all setup seq sim rx test signoff ci plots startup crossed blocker-sweep clean

all: seq layout

include syn/Makefile.seq
include layout/Makefile.layout

# one bench at one corner, for example: make sim BENCH=stability CORNER=ss_cold AT=bw_mode=0
sim: setup seq layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

rx: setup seq layout
	signoff sim $(CONFIG) rx --corner tt --samples 0

test: setup
	python3 -m pytest -q tests

signoff: seq layout
	status=0; for config in signoff/wimnpath.toml signoff/wimnpath_rc.toml signoff/wimnpath_core.toml; do signoff run $$config || status=1; done; exit $$status

ci:
	bash .ci/run

plots:
	python3 -m wimnpath.plots

clean:
	rm -rf build spec

# BLOCKER SWEEP
# Gain drop against blocker level at tt, run once outside CI into
# doc/blocker_sweep.csv and doc/blocker_sweep.png. A failed run is recorded
# there too, and the target fails at the end.
BLOCKER_JOBS ?= 2
BLOCKER_OUT ?= build/blocker_sweep

blocker-sweep: setup seq layout
	python3 -m wimnpath.blocker_sweep --jobs $(BLOCKER_JOBS) --out $(BLOCKER_OUT)

# start of both TIAs from sleep and from the high state at ss_cold, a run outside CI
startup: setup
	for mode in 0 1; do signoff sim $(CONFIG) tia_startup --corner ss_cold --at bw_mode=$$mode --out build/signoff/startup; done

# CROSSED CORNERS
# Crossings of process, supply, temperature and passives that the operating
# range allows beyond the locked corners, run once outside CI. Every run goes
# on after a failure, and the target fails at the end if any run did.
CROSSED := ss_cold_hv,ff_hot_lv,ss_cold_hrc,ss_hot_hrc,ff_cold_lrc,ff_hot_lrc
JOBS ?= $(shell nproc)
LO_EDGE_MAX ?= 340p

crossed: setup seq layout
	mkdir -p build/crossed
	status=0; \
	signoff sim benches/crossed.toml stability tia_startup --corner $(CROSSED) --samples 0 -j $(JOBS) \
		--out build/crossed/blocks > build/crossed/blocks.log 2>&1 || status=1; \
	signoff sim benches/crossed_core.toml core --corner $(CROSSED) -j $(JOBS) \
		--out build/crossed/core > build/crossed/core.log 2>&1 || status=1; \
	signoff sim benches/crossed.toml rx --corner ss_cold --samples 0 --at bw_mode=1 --at duty=0.495,0.505 \
		--at lo_edge=$(LO_EDGE_MAX) -j $(JOBS) --out build/crossed/rx_duty > build/crossed/rx_duty.log 2>&1 || status=1; \
	signoff sim benches/crossed.toml rx --corner $(CROSSED) --samples 0 -j $(JOBS) \
		--out build/crossed/rx > build/crossed/rx.log 2>&1 || status=1; \
	grep -h "^row \|Error\|error" build/crossed/*.log; \
	exit $$status
