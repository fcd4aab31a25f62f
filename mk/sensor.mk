# sensor: replica, ladder, comparator, calibration search

IVERILOG ?= /usr/local/bin/iverilog

netlists: spice/replica.spice spice/ladder.spice

spice/replica.spice: spice/gen_replica.py spice/bitcell.spice
	$(PYTHON) spice/gen_replica.py

spice/ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py

.PHONY: rtl-test-cal
rtl-test-cal: build/sim/odiram_cal_tb.vvp
	vvp -n build/sim/odiram_cal_tb.vvp

build/sim/odiram_cal_tb.vvp: rtl/odiram_cal.sv tb/odiram_cal_tb.sv
	mkdir -p build/sim
	$(IVERILOG) -g2012 -o $@ $^
