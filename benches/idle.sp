Odiram idle: standby current with EN low and the clock stopped
.include idle_stimulus.inc

vdd vdd 0 {vdd}
.include harness.inc

xdut vdd 0 clk rst_n en cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ warn cal_done cal_fail tap0 tap1 tap2 odiram

* The clock stops low at 190 ns and EN falls with it. The current is averaged over the
* last microsecond, after the precharge and the sensor's nodes have settled.
.save v(clk) v(en) i(vdd)
* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
* KLU gives the default solver's answer in about half the time on the whole macro
.options klu
.tran 0.5n 2200n 0 10n
.control
set num_threads=1
run
meas tran i_avg avg i(vdd) from=1200n to=2200n
let i_standby = -i_avg * 1e6
echo "i_standby_ua = $&i_standby"
.endc
