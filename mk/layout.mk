# core layout: comparator, ladder, replica, keeper, strobe and sense reference, drawn from their netlists
CORE_CELLS := comparator ladder replica keeper strobe senseref

.PHONY: layout
all: layout
layout: $(patsubst %,build/gds/%.gds,$(CORE_CELLS))

build/gds/%.gds: layout/draw_core.py spice/%.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/draw_core.py $* --out $(@D)

# datasheet picture, committed
.PHONY: core-picture
core-picture: layout
	$(PYTHON) layout/plot_core.py --gds build/gds --out doc/core_layout.png
