# Data path netlists

netlists: spice/array.spice

spice/array.spice: spice/gen_array.py
	$(PYTHON) $<

netlists: benches/hold.sp

benches/hold.sp: benches/gen_hold.py
	$(PYTHON) $< $@

# keepers' replica bitline and reference
netlists: spice/strobe.spice spice/senseref.spice

spice/strobe.spice: spice/gen_strobe.py spice/gen_replica.py spice/bitcell.spice
	$(PYTHON) spice/gen_strobe.py

spice/senseref.spice: spice/gen_senseref.py
	$(PYTHON) spice/gen_senseref.py

# the keepers' reference under back-to-back armed reads
netlists: benches/vrefk.sp

benches/vrefk.sp: benches/gen_vrefk.py
	$(PYTHON) $< $@
