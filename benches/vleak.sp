* Odiram replica voltage, with start-up from a supply ramp and from VLEAK at VDD

* settled copy, solved from a nodeset at VDD
VDD VDD 0 {vdd}
XREP VLEAK VDD 0 replica
.nodeset V(VLEAK)={vdd}

* copy on a 10 us supply ramp from every node at 0 V
VDDR VDDR 0 PWL(0 0 10u {vdd})
XREPR VLEAKR VDDR 0 replica

* copy starting with VLEAK at VDD
XREPH VLEAKH VDD 0 replica
.ic V(VLEAKH)={vdd}

* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS
.option gmin=1e-15

.control
set num_threads=1
op
let vleak_v = v(vleak)
* settled within a fifth of a fine ladder step
let tolerance = v(vdd) / 100
set vleak_dc = $&vleak_v
set tolerance_dc = $&tolerance
tran 1u 100 0 50m uic
let vleak_v = $vleak_dc
let tolerance = $tolerance_dc
meas tran vleak_ramp_v find v(vleakr) at=99.9
meas tran vleak_high_v find v(vleakh) at=99.9
let ramp_error = abs(v(vleakr) - vleak_v)
meas tran settle_s when ramp_error=$&tolerance fall=last
let high_error = abs(v(vleakh) - vleak_v)
meas tran settle_high_s when high_error=$&tolerance fall=last
print vleak_v vleak_ramp_v vleak_high_v settle_s settle_high_s
.endc

.end
