* a two-flop search block and a control block, for the compensation bench's tests
.subckt odiram_cal clk rst_n en warn tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_0 tap_1 tap_2 keep_en cal_done cal_fail VDD VSS
X0 cal_done VSS VSS VDD VDD n20 sky130_fd_sc_hd__clkinv_1
X36 clk warn rst_n VSS VSS VDD VDD n54 sky130_fd_sc_hd__dfrtp_1
X37 clk n54 rst_n VSS VSS VDD VDD keep_en sky130_fd_sc_hd__dfrtp_1
.ends odiram_cal

.subckt odiram_ctrl clk rst_n cs we a_0 a_1 a_2 a_3 d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 rd_0 rd_1 rd_2 rd_3 rd_4 rd_5 rd_6 rd_7 rd_8 rd_9 rd_10 rd_11 rd_12 rd_13 rd_14 rd_15 keep_en timeout a_q_0 a_q_1 a_q_2 a_q_3 acc_rd acc_wr keep_n d_q_0 d_q_1 d_q_2 d_q_3 d_q_4 d_q_5 d_q_6 d_q_7 d_q_8 d_q_9 d_q_10 d_q_11 d_q_12 d_q_13 d_q_14 d_q_15 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 dout_9 dout_10 dout_11 dout_12 dout_13 dout_14 dout_15 VDD VSS
X0 acc_rd keep_en VSS VSS VDD VDD keep_n sky130_fd_sc_hd__nand2_1
.ends odiram_ctrl

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1108_47# a_27_47# D VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X2 Q a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
