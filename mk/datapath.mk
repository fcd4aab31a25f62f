# Data path netlists

netlists: spice/array.spice

spice/array.spice: spice/gen_array.py
	$(PYTHON) $<
