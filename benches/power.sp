Odiram power: alternating reads and writes at 50 MHz
.include power_stimulus.inc

* The macro's instances with the logic and the comparator on supplies of their own, so their
* shares can be read. The sum of the three currents is the macro's.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}
.include odiram_split.inc

.include harness.inc

.save v(clk) v(cal_done) i(vdd) i(vddl) i(vddc)
* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
.tran 0.5n 760n
* 30 cycles of alternating writes and reads, from the sixth rising edge
.meas tran i_core avg i(vdd) from=120n to=720n
.meas tran i_logic avg i(vddl) from=120n to=720n
.meas tran i_comp avg i(vddc) from=120n to=720n
.meas tran p_avg_uw param='-(i_core + i_logic + i_comp) * vdd * 1e6'
.meas tran p_logic_uw param='-i_logic * vdd * 1e6'
.meas tran i_comp_bias_ua param='-i_comp * 1e6'
.control
set num_threads=1
run
.endc
