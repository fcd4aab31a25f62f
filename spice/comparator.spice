* Odiram leakage comparator
* WARN is high when VLEAK is below VREF, because VLEAK falls as the die leaks more.
* The bias is a plain resistor into a diode, with no self-biased loop and no closed-loop amplifier.
* The only feedback is the positive one from WARN that sets the hysteresis.
.subckt comparator VLEAK VREF EN WARN VDD VSS

* enable inverter
XMP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias, about 0.9 uA at tt from 1.2 Mohm of res_high_po into a long nfet diode
* The standard Vt pair lifts N1 higher while WARN is high, so the first stage has
* further to slew on a release. This current holds the release at ss inside the
* search's wait.
XMP2 RT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1 RT R1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR10 R9 R10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR11 R10 R11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR12 R11 NB VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMN2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet bias
XMN4 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, small gates to keep the kick on VLEAK low
* The pair is standard Vt. With the coarse tap and VLEAK a few tens of mV above VSS,
* an lvt pair left TAIL so low that N1 could not rise past the gain stage's trip,
* and the warning never rose at ff and 85 C. With both inputs near the highest tap
* at 1.62 V the tail is starved and the hysteresis grows to 30 to 60 mV, but the
* upper trip holds.
XMP5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 N1 VLEAK TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 NM VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 NM NM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 N1 NM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 N1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gain stage, small gate for a fast first stage, W/L twice the mirror to balance at the load current
XMN8 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 N2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 N2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hysteresis, about a twelfth of the tail current into the diode side while WARN is low
* Once the search keeps a tap, VLEAK must fall about 22 mV below it before WARN
* rises, three times the largest kick on VLEAK, yet little enough that the coarse
* tap still warns over a VLEAK of about 12 mV at ff, 1.62 V and 85 C.
XMP11 HS PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP12 NM WARN HS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up hold on N1
* At enable NM must charge the mirror's two long gates before MN6 can sink, while
* MP6 lifts the light N1 at once, so the first stage would warn for about 100 ns
* whatever the inputs. MN7 therefore holds N1 low until a small mirror of the
* bias has charged SLOW, about 150 ns after the tail current starts. SLOW then
* rests at VDD and the branch draws no current.
XMP13 SLOW PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP14 VDD SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10 SLOW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP15 HOLD SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN11 HOLD SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
XMP10 WARN N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN9 WARN N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator
