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

# The comparator's start-up after EN, at the corners and the crossings and at both
# ends of the temperature range at 1.62 V, kept out of CI; the wait that the search
# leaves after EN returns is set against it (design notes, a short EN pulse)
.PHONY: comp-startup
comp-startup: all
	@mkdir -p build
	signoff sim benches/comp_startup.toml comp_startup -j 2 --out build/comp_startup \
	  --corner tt,ss,ff,sf,fs,ss_1v98,ff_1v62,sf_0c,fs_0c,ff_rc_high,ss_rc_low,fs_1v98 \
	  > build/comp_startup.log 2>&1; status=$$?; cat build/comp_startup.log; test $$status = 0
	signoff sim benches/comp_startup.toml comp_startup -j 2 --out build/comp_startup_temp \
	  --corner ss,sf,fs --at vdd=1.62 --at temp=0,85 \
	  > build/comp_startup_temp.log 2>&1; status=$$?; cat build/comp_startup_temp.log; test $$status = 0
