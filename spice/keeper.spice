* Odiram bitline keeper with its clocked sense
.subckt keeper BL FIRE_B VREF KEEP_N VDD VSS

* The latch rests in reset while FIRE_B is high, with KG high. KEEP_N opens the first
* stage's tail at the start of an armed read, ahead of the precharge's release, so that
* most of the pair's channel charge is drawn while BL is still held; the part that comes
* after the release lifts BL by some tens of millivolts at ff. When the
* replica bitline fires, stage 1 compares BL with VREF and stage 2 resolves, so KG falls
* only where BL has passed VREF. The decision holds until FIRE_B returns high.

* stage 2 clock, for the short FIRE line of the compact cell
XMFN FIRE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The pfet is off while the latch rests, with the whole supply across it, so it is hvt:
* a standard one leaks about 50 nA/um at ff and 85 C in every idle column.
XMFP FIRE FIRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 1, pfet pair because BL and VREF sit near 0.3 V
* The pair's area sets the offset against the window above a stored 1. Until the
* fire, its current flows into the reset devices, and the equaliser keeps DA and DB
* from carrying the comparison made before BL has risen.
* The tail is off whenever the keepers are not armed, with the pair and the resets on
* below it, so it is hvt for the same reason. Its current sets how fast DB charges its
* 2 to 3 fF after the fire, the largest share of the decision. Three 2 um devices,
* since a 6 um hvt pfet given as fingers fails the kit model's parameter check at ff
* and 85 C.
XMT1A TAIL KEEP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1B TAIL KEEP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1C TAIL KEEP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIA DA BL TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB DB VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRA DA FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRB DB FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the equaliser in two halves, one beside each side's reset, so that the drawn DA and DB
* run alike
XMEQA DA FIRE_B DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEQB DB FIRE_B DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2, outputs precharged high and pulled down through the side whose D rises first
* DA and DB need only pass an nfet threshold, so stage 1 decides at a low tail voltage.
* MNA and MNB are small, since their gates load DA and DB, and 0.18 um long, which took
* the threshold's spread at ff from 21 to 18.5 mV for 1% of gain. Each input shares its
* diffusion with its latch device.
XMPA OUTA FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB KG FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA SA DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB SB DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLA OUTA KG SA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLB KG OUTA SB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLPA OUTA KG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLPB KG OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dummy of the keeper's gate on the other output
XMDUM VDD OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* series pull-up, enabled by KEEP_N and triggered by the latch
* MKU is wide so that MID stays near VDD when MKL turns on.
XMKU MID KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKL BL KG MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends keeper
