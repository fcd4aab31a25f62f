* Odiram comparator offset: trip point against the ladder's tap 2

VDD VDD 0 {vdd}

* tap 2 selected through kit ties
XTIE 0 0 VDD VDD HI LO sky130_fd_sc_hd__conb_1
XLAD LO LO HI LO LO LO HI VREF VDD 0 ladder
XCMP VLEAK VREF HI WARN VDD 0 comparator
XLOAD WARN 0 0 VDD VDD WARN_B sky130_fd_sc_hd__inv_1

* VLEAK ramped 150 mV either side of the nominal tap at 16 mV/us, up and back down
* The lower trip lies about 22 mV of hysteresis under the offset, which reaches about
* 50 mV at three sigma, so the ramp must reach well past -75 mV.
VLEAK VLEAK 0 PWL(0 {0.25*vdd - 0.15} 1u {0.25*vdd - 0.15} 19.75u {0.25*vdd + 0.15} 38.5u {0.25*vdd - 0.15})

.option gmin=1e-15

* 10 ns steps are 0.16 mV of the ramp: the offset and hysteresis came within 0.1 mV of
* 2 ns steps, in a quarter of the time (tt, one sample)
.tran 10n 38.5u

.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=0.5e-6
let half = vdd_v / 2
meas tran tap_level find v(vref) at=0.5e-6
* Each trip is taken on its own half of the ramp, because a slow fall of WARN can
* wobble back across half the supply for a nanosecond as VREF is kicked.
meas tran trip_up when v(warn)=$&half fall=1 from=1e-6 to=19.75e-6
meas tran trip_down when v(warn)=$&half rise=1 from=19.75e-6 to=38.5e-6
meas tran vleak_up find v(vleak) at=$&trip_up
meas tran vleak_down find v(vleak) at=$&trip_down
let vos_mv = 1000 * (vleak_up - tap_level)
let hysteresis_mv = 1000 * (vleak_up - vleak_down)
print vos_mv hysteresis_mv
.endc

.end
