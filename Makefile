# ----------------------------------------------------------------------------
# Makefile : trishunt-front benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG   := signoff/lna.toml
BENCHES  := sparam supply noise psr function headroom
CROSSING := crossings/lna.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
APT      := tcl tcllib patch

.PHONY: all test deps meas-test signoff crossings

# ----------------------------------------------------------------------------
# Every bench at the typical corner
# ----------------------------------------------------------------------------

all: deps
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and the whole sign-off
# ----------------------------------------------------------------------------

test: deps meas-test signoff

meas-test:
	tclsh tests/all.tcl

# SIGNOFF FAIL exits 1 and ERROR 2, so either stops make
signoff:
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossings, outside continuous integration: sparam, noise, supply and
# headroom once at each crossing, recorded in runs/crossings.csv
# ----------------------------------------------------------------------------

crossings: deps
	signoff validate $(CROSSING)
	@mkdir -p runs
	tclsh crossings/crossings.tcl $(CROSSING) runs/crossings.csv

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

deps:
	@missing=""; \
	for package in $(APT); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "installing$$missing"; \
	    DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in tclsh ngspice signoff; do \
	    command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
