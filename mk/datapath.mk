# Data path netlists

netlists: spice/array.spice

spice/array.spice: spice/gen_array.py
	$(PYTHON) $<

netlists: benches/hold.sp

benches/hold.sp: benches/gen_hold.py
	$(PYTHON) $< $@
