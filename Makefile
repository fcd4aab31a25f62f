# Odiram build
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists logic test march signoff clean

all: netlists logic

include $(sort $(wildcard mk/*.mk))

test: netlists logic rtl-test rtl-test-cal
	$(PYTHON) -m pytest -q tests

march: all
	signoff sim signoff/odiram.toml march --corner tt

signoff: all
	signoff run signoff/odiram.toml

clean:
	rm -rf build
