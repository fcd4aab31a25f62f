Odiram power with the logic wired: alternating reads and writes at 50 MHz after the tap search
.include power_wired_stimulus.inc

* The logic blocks are their wired views: every kit cell as its extracted layout, with a wire
* estimate on every net. Logic and comparator are on supplies of their own, as in the power bench.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}
.include odiram_split_wired.inc
.include ../build/logic/odiram_ctrl_wired.spice
.include ../build/logic/odiram_cal_wired.spice
* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice

.include harness.inc

.save v(vdd) v(clk) v(cal_done) i(vdd) i(vddl) i(vddc)
* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
.options klu
.tran 0.5n 880n
.control
set num_threads=1
run

* 16 cycles of alternating writes and reads, from the 28th rising edge, once the search has
* kept its code
meas tran vdd_v find v(vdd) at=540n
meas tran cal_done_v find v(cal_done) at=560n
meas tran i_core avg i(vdd) from=560n to=880n
meas tran i_logic avg i(vddl) from=560n to=880n
meas tran i_comp avg i(vddc) from=560n to=880n
let p_avg = -(i_core + i_logic + i_comp) * vdd_v * 1e6
let p_logic = -i_logic * vdd_v * 1e6
echo "cal_done_v = $&cal_done_v"
if cal_done_v > vdd_v / 2
  echo "p_avg_uw = $&p_avg"
  echo "p_logic_uw = $&p_logic"
else
  echo "the search had not ended when the window opened"
end
.endc
