Odiram power: alternating reads and writes at 50 MHz
.include power_stimulus.inc

* The macro's instances with the logic and the comparator on supplies of their own, so their
* shares can be read. The sum of the three currents is the macro's.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}
.include odiram_split.inc
* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice

.include harness.inc

.save v(vdd) v(clk) v(cal_done) i(vdd) i(vddl) i(vddc)
* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
* KLU gives the default solver's answer in about half the time on the whole macro
.options klu
* the run ends with the measured window; the stimulus's later cycles are not simulated
.tran 0.5n 360n
.control
set num_threads=1
run

* 12 cycles of alternating writes and reads, from the sixth rising edge
meas tran vdd_v find v(vdd) at=100n
meas tran i_core avg i(vdd) from=120n to=360n
meas tran i_logic avg i(vddl) from=120n to=360n
meas tran i_comp avg i(vddc) from=120n to=360n
let p_avg = -(i_core + i_logic + i_comp) * vdd_v * 1e6
let p_logic = -i_logic * vdd_v * 1e6
let i_bias = -i_comp * 1e6
echo "p_avg_uw = $&p_avg"
echo "p_logic_uw = $&p_logic"
echo "i_comp_bias_ua = $&i_bias"
.endc
