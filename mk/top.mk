# top level
netlists: spice/odiram.spice

spice/odiram.spice benches/odiram_split.inc benches/odiram_split_wired.inc &: spice/gen_odiram.py
	$(PYTHON) spice/gen_odiram.py spice/odiram.spice benches/odiram_split.inc benches/odiram_split_wired.inc

netlists: benches/march_stimulus.inc benches/power_stimulus.inc benches/power_wired_stimulus.inc benches/idle_stimulus.inc

benches/march_stimulus.inc: scripts/patterns.py
	$(PYTHON) scripts/patterns.py stimulus march $@

benches/power_stimulus.inc: scripts/patterns.py
	$(PYTHON) scripts/patterns.py stimulus alternating $@ --preload xarr

benches/power_wired_stimulus.inc: scripts/patterns.py
	$(PYTHON) scripts/patterns.py stimulus calibrated $@ --preload xarr

benches/idle_stimulus.inc: scripts/patterns.py
	$(PYTHON) scripts/patterns.py stimulus standby $@ --preload xdut.xarr
