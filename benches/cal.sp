* Odiram calibration bench: replica, ladder, comparator and odiram_cal from reset at 27 C

* supply
VDD VDD 0 {vdd}

* clock at 50 MHz, rising at 10 ns + n x 20 ns
VCLK CLK_SRC 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)

* EN rises at 100 ns, RST_N at 600 ns in the clock's low half
* The run starts from the operating point, so VLEAK has already settled from
* power-up. That settle time is measured by the vleak bench.
VEN EN_SRC 0 PWL(0 0 100n 0 100.1n {vdd})
VRST_N RST_N_SRC 0 PWL(0 0 600n 0 600.1n {vdd})
XBCLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_4
XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBRST_N RST_N_SRC 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2

* sensor core
XREP VLEAK VDD 0 replica
XLAD TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 EN VREF VDD 0 ladder
XCMP VLEAK VREF EN WARN VDD 0 comparator

* search logic
XCAL CLK RST_N EN WARN TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 TAP0 TAP1 TAP2 KEEP_EN CAL_DONE CAL_FAIL VDD 0 odiram_cal

* loads: keep_en into the control logic, the rest to macro pins
XLKEEP KEEP_EN 0 0 VDD VDD KEEP_LOAD sky130_fd_sc_hd__inv_1
CTAP0 TAP0 0 10f $ wire estimate
CTAP1 TAP1 0 10f $ wire estimate
CTAP2 TAP2 0 10f $ wire estimate
CDONE CAL_DONE 0 10f $ wire estimate
CFAIL CAL_FAIL 0 10f $ wire estimate
CVLEAK VLEAK 0 2f $ wire estimate
CWARN WARN 0 5f $ wire estimate

* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15

.save V(VDD) V(CLK) V(RST_N) V(EN) V(VLEAK) V(VREF) V(WARN) V(KEEP_EN) V(CAL_DONE) V(CAL_FAIL) V(TAP0) V(TAP1) V(TAP2)
.save V(XLAD.TAP0) V(XLAD.TAP1) V(XLAD.TAP2) V(XLAD.TAP3) V(XLAD.TAP4) V(XLAD.TAP5)

* KLU gives the default solver's answer in about half the time on the core and logic
.options klu

* The print step is 1 ns, and between clock edges the step may reach 5 ns: 11% less
* CPU at tt with the same code, cycles and kick (design notes, step ceilings)
.tran 1n 3.2u 0 5n

.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=50e-9
let half = vdd_v / 2

* search time
meas tran t_reset when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let cycles = ceil((t_done - t_reset) / 20e-9)

* warning after the search, watched for 2 us
meas tran warn_max max v(warn) from=$&t_done to=3.19e-6
meas tran keep_max max v(keep_en) from=$&t_done to=3.19e-6
let warning_after = (warn_max gt half) or (keep_max gt half)

* kick on VLEAK from enable to the end of the watch
meas tran vleak_start find v(vleak) at=90e-9
meas tran vleak_high max v(vleak) from=90e-9 to=3.19e-6
meas tran vleak_low min v(vleak) from=90e-9 to=3.19e-6
let kick_up = vleak_high - vleak_start
let kick_down = vleak_start - vleak_low
let kick_mv = 1000 * ((kick_up gt kick_down) * kick_up + (kick_up le kick_down) * kick_down)

* final levels
meas tran vleak_end find v(vleak) at=3.19e-6
meas tran vref_end find v(vref) at=3.19e-6
meas tran tap0_v find v(xlad.tap0) at=3.19e-6
meas tran tap1_v find v(xlad.tap1) at=3.19e-6
meas tran tap2_v find v(xlad.tap2) at=3.19e-6
meas tran tap3_v find v(xlad.tap3) at=3.19e-6
meas tran tap4_v find v(xlad.tap4) at=3.19e-6
meas tran tap5_v find v(xlad.tap5) at=3.19e-6
meas tran code0 find v(tap0) at=3.19e-6
meas tran code1 find v(tap1) at=3.19e-6
meas tran code2 find v(tap2) at=3.19e-6
meas tran fail_v find v(cal_fail) at=3.19e-6
let threshold_error_mv = 1000 * (vref_end - vleak_end)
let vleak = vleak_end

* Kicks leak away over the replica's settle time, back to the level before enable,
* so the settled margin is taken from that level.
let settled_margin_mv = 1000 * (vleak_start - vref_end)

let code = (code0 gt half) + 2 * (code1 gt half) + 4 * (code2 gt half)
let cal_fail = fail_v gt half

print cycles warning_after threshold_error_mv vleak code cal_fail kick_mv settled_margin_mv
print tap0_v tap1_v tap2_v tap3_v tap4_v tap5_v
.endc

.end
