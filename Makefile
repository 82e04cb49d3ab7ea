CONFIG := signoff/wimnpath.toml
BENCH ?= rx
CORNER ?= tt
AT ?=

.PHONY: all setup seq sim rx test signoff ci plots startup clean

all: seq

include syn/Makefile.seq

# one bench at one corner, for example: make sim BENCH=stability CORNER=ss_cold AT=bw_mode=0
sim: setup seq
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

rx: setup seq
	signoff sim $(CONFIG) rx --corner tt --samples 0

test: setup
	python3 -m pytest -q tests

signoff: seq
	signoff run $(CONFIG)

ci:
	bash .ci/run

plots:
	python3 -m wimnpath.plots

clean:
	rm -rf build spec

# start of both TIAs from the high state at ss_cold, a run outside CI
startup: setup
	for mode in 0 1; do signoff sim $(CONFIG) tia_startup --corner ss_cold --at bw_mode=$$mode --out build/signoff/startup; done
