* Odiram comparator start-up: WARN after EN rises, tap 0 selected
* Three ladder and comparator pairs, VLEAK held 60, 100 and 200 mV under the
* nominal tap 0. The lower trip lies 20 to 60 mV under tap 0 (the most at 1.62 V,
* where the tail is starved near the top of the ladder), so 60 mV lies at or past it;
* nearer the trip the start is slower still (design notes, a short EN pulse). The search samples WARN 818 to 838 ns after EN returns;
* this bench gives the time it must cover.

VDD VDD 0 {vdd}

* EN through a kit buffer with a real edge, at 100 ns
VEN EN_SRC 0 PWL(0 0 100n 0 100.1n {vdd})
XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2

* tap 0 selected through kit ties
XTIE 0 0 VDD VDD HI LO sky130_fd_sc_hd__conb_1

VL60 VLEAK60 0 {0.35*vdd - 0.06}
XLAD60 HI LO LO LO LO LO EN VREF60 VDD 0 ladder
XCMP60 VLEAK60 VREF60 EN WARN60 VDD 0 comparator
XLOAD60 WARN60 0 0 VDD VDD WB60 sky130_fd_sc_hd__inv_1

VL100 VLEAK100 0 {0.35*vdd - 0.1}
XLAD100 HI LO LO LO LO LO EN VREF100 VDD 0 ladder
XCMP100 VLEAK100 VREF100 EN WARN100 VDD 0 comparator
XLOAD100 WARN100 0 0 VDD VDD WB100 sky130_fd_sc_hd__inv_1

VL200 VLEAK200 0 {0.35*vdd - 0.2}
XLAD200 HI LO LO LO LO LO EN VREF200 VDD 0 ladder
XCMP200 VLEAK200 VREF200 EN WARN200 VDD 0 comparator
XLOAD200 WARN200 0 0 VDD VDD WB200 sky130_fd_sc_hd__inv_1

.option gmin=1e-15
.options klu
.tran 2n 2.1u

.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=50e-9
let half = vdd_v / 2
meas tran t_en when v(en)=$&half rise=1
meas tran t_w60 when v(warn60)=$&half rise=1 from=110e-9
meas tran t_w100 when v(warn100)=$&half rise=1 from=110e-9
meas tran t_w200 when v(warn200)=$&half rise=1 from=110e-9
let start60_ns = (t_w60 - t_en) * 1e9
let start100_ns = (t_w100 - t_en) * 1e9
let start200_ns = (t_w200 - t_en) * 1e9
print start60_ns start100_ns start200_ns
.endc

.end
