Odiram idle after an armed hot read: the clock stops high in a read with the keepers armed, then EN falls

vdd vdd 0 {vdd}
.include harness.inc

xdut vdd 0 clk rst_n en cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ warn cal_done cal_fail tap0 tap1 tap2 odiram

* RST_N stays high, so that the search keeps the state it reached at 27 C; the idle bench
* sets that state on the search logic's flops before the run. The edges at 20, 40 and 60 ns
* carry the hot warning through the synchroniser into the keepers' enable, the fall at
* 70 ns arms them, and the read of word 0 at 80 ns fires the latches. The clock then stays
* high, the access timer ends the read, and EN falls at 150 ns with the clock still high.
vs_clk s_clk 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd})
vs_rst_n s_rst_n 0 {vdd}
vs_en s_en 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
vs_cs s_cs 0 pwl(0 0 70n 0 70.1n {vdd})
vs_we s_we 0 0
vs_a0 s_a0 0 0
vs_a1 s_a1 0 0
vs_a2 s_a2 0 0
vs_a3 s_a3 0 0
vs_d0 s_d0 0 0
vs_d1 s_d1 0 0
vs_d2 s_d2 0 0
vs_d3 s_d3 0 0
vs_d4 s_d4 0 0
vs_d5 s_d5 0 0
vs_d6 s_d6 0 0
vs_d7 s_d7 0 0
vs_d8 s_d8 0 0
vs_d9 s_d9 0 0
vs_d10 s_d10 0 0
vs_d11 s_d11 0 0
vs_d12 s_d12 0 0
vs_d13 s_d13 0 0
vs_d14 s_d14 0 0
vs_d15 s_d15 0 0

* The current is averaged over the last microsecond, as in the idle bench.
.save v(vdd) v(clk) v(en) i(vdd) v(xdut.keep_n) v(xdut.fire_b) v(xdut.vrefk) v(xdut.wl0) v(xdut.pre)
* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
* KLU gives the default solver's answer in about half the time on the whole macro
.options klu
.tran 0.5n 2200n 0 10n
.control
set num_threads=1
run
* a measure that fails keeps its old value, so each starts at -999
let keep_n_min = -999
let fire_b_min = -999
let keep_n_end = -999
let i_avg = -999
meas tran keep_n_min min v(xdut.keep_n) from=80n to=100n
meas tran fire_b_min min v(xdut.fire_b) from=80n to=100n
meas tran keep_n_end find v(xdut.keep_n) at=1200n
meas tran i_avg avg i(vdd) from=1200n to=2200n
echo "keep_n_min_v = $&keep_n_min"
echo "fire_b_min_v = $&fire_b_min"
echo "keep_n_end_v = $&keep_n_end"
echo "i_avg_a = $&i_avg"
* the hot read's order in the macro: KEEP_N, the precharge's release, WL0, the fire
let half = v(vdd)[0] / 2
let t_keep = -999
let t_pre = -999
let t_wl = -999
let t_fire = -999
meas tran t_keep when v(xdut.keep_n)=half fall=1 td=80n
meas tran t_pre when v(xdut.pre)=half fall=1 td=80n
meas tran t_wl when v(xdut.wl0)=half rise=1 td=80n
meas tran t_fire when v(xdut.fire_b)=half fall=1 td=80n
echo "t_keep_s = $&t_keep"
echo "t_pre_s = $&t_pre"
echo "t_wl_s = $&t_wl"
echo "t_fire_s = $&t_fire"
.endc

.end
