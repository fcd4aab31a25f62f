# Odiram build
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists logic test march comp-skew signoff clean

all: netlists logic

include $(sort $(wildcard mk/*.mk))

test: netlists logic rtl-test rtl-test-cal
	$(PYTHON) -m pytest -q tests

march: all
	signoff sim signoff/odiram.toml march --corner tt

# the keepers' gain at the two skewed hot corners, reported beside the ff row; signoff
# sim exits non-zero where the gain misses the ff row's limit, so both corners run
comp-skew: all
	-signoff sim signoff/odiram.toml comp --corner sf --out build/comp-skew/sf
	-signoff sim signoff/odiram.toml comp --corner fs --out build/comp-skew/fs

signoff: all
	signoff run signoff/odiram.toml

clean:
	rm -rf build
