Odiram march: checkerboard and inverse written and read back at 50 MHz
.include march_stimulus.inc

* macro supply; the input drivers have their own
vdd vdd 0 {vdd}

.include harness.inc

xdut vdd 0 clk rst_n en cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ warn cal_done cal_fail tap0 tap1 tap2 odiram

.save v(clk) v(rst_n) v(cal_done) v(warn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
* The trapezoidal rule, ngspice's default. It once moved Q of a written cell by 1 V
* in one step across a WZ edge; on the rebalanced cell it reads back every bit at
* every corner with DOUT edges within 33 ps of Gear and the cell nodes' extremes
* within 0.04 V of Gear's, in about 70% of the time (design notes, the march back
* on the trapezoidal rule).
* KLU gives the default solver's answer in about half the time on the whole macro
.options klu
* The print step is 0.5 ns, and between edges the step may reach 2 ns: 6% less CPU
* at tt with every DOUT edge within 0.1 ps (design notes, step ceilings)
* The run ends at the rising edge after the last read's sample (1359 ns)
.tran 0.5n 1360n 0 2n
.control
set num_threads=1
run
meas tran clk_high max v(clk) from=0 to=40n
let half = clk_high / 2
meas tran t_cal_done when v(cal_done)=$&half rise=1
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
