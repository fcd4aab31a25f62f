# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI; results are recorded in doc/crossings.rst
CROSSING_CORNERS := ss_1v98,ff_1v62,sf_0c,fs_0c,ff_rc_high,ss_rc_low,fs_1v98
CROSSING_BENCHES := read rowdec offset hold

.PHONY: crossings
crossings: all
	@mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
	  --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status
