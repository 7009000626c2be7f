CORNER ?= tt
TEMP ?=
JOBS ?= 8
CORNERS := tt ss ff
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim mc check test signoff layout pex model seq datasheet clean

all: build

# BUILD
build: build/seq/.built build/bench_ctl/.built

build/seq/.built: rtl/poira_seq.sv rtl/poira_seq_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh
	touch $@

build/bench_ctl/.built: bench/bench_ctl.sv bench/build_bench_ctl.sh
	bash bench/build_bench_ctl.sh
	touch $@

# DESIGN RUNS
sim: build
	@bash scripts/sim.sh "$(CORNER)" "$(TEMP)"

mc: build
	@bash scripts/check_args.sh "$(CORNER)" ""
	signoff sim -j $(JOBS) bench/mc.toml offset ripple --corner $(CORNER)

# CI
# pytest runs beside signoff, because the channel bench alone sets CI's wall time. On a large
# machine signoff leaves two cores to pytest.
SIGNOFF_JOBS := $(shell if [ $(JOBS) -gt 4 ]; then echo $$(($(JOBS) - 2)); else echo $(JOBS); fi)

check: build
	$(MAKE) -j2 --output-sync=target test signoff JOBS=$(SIGNOFF_JOBS)

test:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# NOT BUILT YET
layout pex model seq datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 2

clean:
	rm -rf build spec
