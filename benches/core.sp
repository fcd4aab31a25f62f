* Odiram core bench: the kick on the replica's VLEAK from enable and a tap change

* supply, low selects through a kit tie, EN at 1 us through a kit buffer
VDD VDD 0 {vdd}
XTIE 0 0 VDD VDD HI LO sky130_fd_sc_hd__conb_1
VEN EN_SRC 0 PWL(0 0 1u 0 1.001u {vdd})
XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2

* code 0 until 4 us, then code 5, each select through a kit buffer
VSEL0 SEL0_SRC 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
VSEL5 SEL5_SRC 0 PWL(0 0 4u 0 4.001u {vdd})
XBSEL0 SEL0_SRC 0 0 VDD VDD TAP_SEL0 sky130_fd_sc_hd__buf_2
XBSEL5 SEL5_SRC 0 0 VDD VDD TAP_SEL5 sky130_fd_sc_hd__buf_2

* core, loaded as in the macro
XREP VLEAK VDD 0 replica
XLAD TAP_SEL0 LO LO LO LO TAP_SEL5 EN VREF VDD 0 ladder
XCMP VLEAK VREF EN WARN VDD 0 comparator
XSYNC WARN 0 0 VDD VDD WARN_B sky130_fd_sc_hd__inv_1
CVLEAK VLEAK 0 2f $ wire estimate, replica to comparator
CWARN WARN 0 5f $ wire estimate, comparator to the synchroniser

* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15
.nodeset V(VLEAK)={0.15*vdd}

.save V(VDD) V(EN) V(VLEAK) V(VREF) V(WARN)

.tran 10n 8u

.control
set num_threads=1
run
let vdd_v = -999
let vleak_before = -999
let vleak_max = -999
let vleak_min = -999
let warn_high = -999
let warn_low = -999
meas tran vdd_v find v(vdd) at=0.5u
meas tran vleak_before find v(vleak) at=0.9u
meas tran vleak_max max v(vleak) from=1u to=8u
meas tran vleak_min min v(vleak) from=1u to=8u
meas tran warn_high find v(warn) at=3.9u
meas tran warn_low find v(warn) at=7.9u

* largest move of VLEAK as a share of a fine ladder step (4/80 of VDD)
let step_v = vdd_v / 20
let kick_v = max(vleak_max - vleak_before, vleak_before - vleak_min)
let kick_steps = kick_v / step_v
if (vdd_v lt 0) or (vleak_before lt -1) or (vleak_max lt -1) or (vleak_min lt -1)
  let kick_steps = 999
end
let vleak_mv = 1000 * vleak_before
let warn_code0_v = warn_high
let warn_code5_v = warn_low
print kick_steps vleak_mv warn_code0_v warn_code5_v
.endc

.end
