# Logic synthesis and row path
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_HD_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: rtl-test
.PRECIOUS: build/logic/%.json

netlists: spice/rowdec.spice benches/rowdec.sp

spice/rowdec.spice: spice/gen_rowdec.py spice/bitcell.spice
	$(PYTHON) $< $@

benches/rowdec.sp: benches/gen_rowdec.py
	$(PYTHON) $< $@

logic: $(patsubst rtl/%.sv,build/logic/%.spice,$(wildcard rtl/*.sv))

# Constants go to tie cells and port-to-port wires get a buffer, so every
# subcircuit port is its own node.
build/logic/%.json: rtl/%.sv mk/rowpath.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/logic/$*.log -p " \
	  read_liberty -lib $(SC_HD_LIB); \
	  read_slang $< --top $*; \
	  hierarchy -top $*; \
	  synth -top $* -flatten; \
	  dfflibmap -liberty $(SC_HD_LIB) -dont_use *lpflow*; \
	  abc -liberty $(SC_HD_LIB) -dont_use *lpflow*; \
	  setundef -zero; \
	  opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  opt_clean -purge; \
	  check -assert; \
	  stat -liberty $(SC_HD_LIB); \
	  write_json $@"

# The strobes run to the rows and to every write driver, keep_n to every keeper, and the address
# flops set most of the decoder delay at ss. A size-4 flop is slower here. The search's gated
# clock reaches eleven flops.
DRIVE_odiram_ctrl := a_q:2 acc_rd acc_wr keep_n
DRIVE_odiram_cal := search_clk

build/logic/%.spice: build/logic/%.json rtl/%.sv scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< --top $* --rtl rtl/$*.sv --kit $(SC_HD_SPICE) \
	  $(if $(DRIVE_$*),--drive $(DRIVE_$*)) -o $@

# The wired view of each block, for the wired power bench: every kit cell that the block uses
# extracted from the kit's layout by signoff, and a wire estimate on every net.
logic: $(patsubst rtl/%.sv,build/logic/%_wired.spice,$(wildcard rtl/*.sv))

build/logic/%_wired.spice: build/logic/%.spice scripts/wired_logic.py
	signoff extract signoff/odiram.toml $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $< | sort -u)
	$(PYTHON) -m scripts.wired_logic $< --cells build/extracted --kit $(SC_HD_SPICE) -o $@

rtl-test: rtl/odiram_ctrl.sv tb/odiram_ctrl_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/rtl/odiram_ctrl_tb.vvp tb/odiram_ctrl_tb.sv rtl/odiram_ctrl.sv
	$(VVP) -n build/rtl/odiram_ctrl_tb.vvp
