* Odiram access timer: TIMEOUT rises once CLK has been high for longer than its high half
.subckt timer CLK TIMEOUT VDD VSS

* clock inverter
XMN1 CLK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 CLK_B CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RC ramp
* The pull-ups that are off while the clock rests low are hvt, for standby leakage.
* About 260 kOhm of res_high_po into 104 fF of MIM, charged while CLK is high. The
* shortest time-out is at ff and 0 C (13.6 ns), because res_high_po loses resistance
* when cold, and the longest at fs (29 ns). The reset nfet empties the capacitor in
* under 1 ns of the low half, so every access starts from VSS.
XMP2 TOP CLK_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 TOP MID VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR2 MID RAMP VSS sky130_fd_pr__res_high_po w=0.35 l=140
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMN2 RAMP CLK_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense, long channels limit the crowbar current on the slow ramp
XMN3 SENSE RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 SENSE RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output inverter, drives the control logic's gate
XMN4 TIMEOUT SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 TIMEOUT SENSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends timer
