* Odiram comparator offset: trip point against the ladder's tap 2

VDD VDD 0 {vdd}

* tap 2 selected through kit ties
XTIE 0 0 VDD VDD HI LO sky130_fd_sc_hd__conb_1
XLAD LO LO HI LO LO LO HI VREF VDD 0 ladder
XCMP VLEAK VREF HI WARN VDD 0 comparator
XLOAD WARN 0 0 VDD VDD WARN_B sky130_fd_sc_hd__inv_1

* VLEAK ramped 80 mV either side of the nominal tap, up and back down in 10 us each
VLEAK VLEAK 0 PWL(0 {0.25*vdd - 0.08} 1u {0.25*vdd - 0.08} 11u {0.25*vdd + 0.08} 21u {0.25*vdd - 0.08})

.option gmin=1e-15

.tran 2n 21u

.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=0.5e-6
let half = vdd_v / 2
meas tran tap_level find v(vref) at=0.5e-6
meas tran trip_up when v(warn)=$&half fall=1
meas tran trip_down when v(warn)=$&half rise=1
meas tran vleak_up find v(vleak) at=$&trip_up
meas tran vleak_down find v(vleak) at=$&trip_down
let vos_mv = 1000 * (vleak_up - tap_level)
let hysteresis_mv = 1000 * (vleak_up - vleak_down)
print vos_mv hysteresis_mv
.endc

.end
