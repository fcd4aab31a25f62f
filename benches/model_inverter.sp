* Odiram model blocks: the read inverter's static transfer, and its output current with RD
* held at half the supply, against BL

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* two columns with the precharge off and the keepers held off, on one swept bitline;
* RD of the first loaded by the output register, RD of the second held at half the supply
VBL BL 0 0
XCOL BL 0 VDD VDD VREFK RD VDD 0 column
XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1
XCOLH BL 0 VDD VDD VREFK RDH VDD 0 column
VRDH RDH 0 {vdd/2}
XREF VDD VREFK VDD 0 senseref

* swept to the top of the supply range at every corner
.dc VBL 0 1.98 0.005

.control
set num_threads=1
run
* the table for the model, read by scripts/model.py
set wr_singlescale
set wr_vecnames
wrdata inverter.txt v(rd) i(vrdh)
.endc

.end
