CONFIG := signoff/wimnpath.toml
BENCH ?= rx
CORNER ?= tt
AT ?=

.PHONY: all seq sim rx test signoff ci plots clean

all: seq

include syn/Makefile.seq

# one bench at one corner, for example: make sim BENCH=stability CORNER=ss_cold AT=bw_mode=0
sim: seq
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

rx: seq
	signoff sim $(CONFIG) rx --corner tt

test:
	python3 -m pytest -q tests

signoff: seq
	signoff run $(CONFIG)

ci:
	bash .ci/run

plots:
	python3 -m wimnpath.plots

clean:
	rm -rf build spec
