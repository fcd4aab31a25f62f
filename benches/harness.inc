* Input drivers and output loads shared by the macro benches
vdrv vdrv 0 {vdd}

* input drivers
xbclk s_clk 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbrst s_rst_n 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xben s_en 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xbcs s_cs 0 0 vdrv vdrv cs sky130_fd_sc_hd__buf_2
xbwe s_we 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xba0 s_a0 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xba1 s_a1 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xba2 s_a2 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xba3 s_a3 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xbd0 s_d0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xbd1 s_d1 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xbd2 s_d2 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xbd3 s_d3 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xbd4 s_d4 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xbd5 s_d5 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xbd6 s_d6 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xbd7 s_d7 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xbd8 s_d8 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
xbd9 s_d9 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
xbd10 s_d10 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
xbd11 s_d11 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
xbd12 s_d12 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
xbd13 s_d13 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
xbd14 s_d14 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
xbd15 s_d15 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2

* output loads, one gate each
xl0 dout0 0 0 vdrv vdrv n_l0 sky130_fd_sc_hd__inv_1
xl1 dout1 0 0 vdrv vdrv n_l1 sky130_fd_sc_hd__inv_1
xl2 dout2 0 0 vdrv vdrv n_l2 sky130_fd_sc_hd__inv_1
xl3 dout3 0 0 vdrv vdrv n_l3 sky130_fd_sc_hd__inv_1
xl4 dout4 0 0 vdrv vdrv n_l4 sky130_fd_sc_hd__inv_1
xl5 dout5 0 0 vdrv vdrv n_l5 sky130_fd_sc_hd__inv_1
xl6 dout6 0 0 vdrv vdrv n_l6 sky130_fd_sc_hd__inv_1
xl7 dout7 0 0 vdrv vdrv n_l7 sky130_fd_sc_hd__inv_1
xl8 dout8 0 0 vdrv vdrv n_l8 sky130_fd_sc_hd__inv_1
xl9 dout9 0 0 vdrv vdrv n_l9 sky130_fd_sc_hd__inv_1
xl10 dout10 0 0 vdrv vdrv n_l10 sky130_fd_sc_hd__inv_1
xl11 dout11 0 0 vdrv vdrv n_l11 sky130_fd_sc_hd__inv_1
xl12 dout12 0 0 vdrv vdrv n_l12 sky130_fd_sc_hd__inv_1
xl13 dout13 0 0 vdrv vdrv n_l13 sky130_fd_sc_hd__inv_1
xl14 dout14 0 0 vdrv vdrv n_l14 sky130_fd_sc_hd__inv_1
xl15 dout15 0 0 vdrv vdrv n_l15 sky130_fd_sc_hd__inv_1
xlw warn 0 0 vdrv vdrv n_lw sky130_fd_sc_hd__inv_1
xlc cal_done 0 0 vdrv vdrv n_lc sky130_fd_sc_hd__inv_1
xlt0 tap0 0 0 vdrv vdrv n_lt0 sky130_fd_sc_hd__inv_1
xlt1 tap1 0 0 vdrv vdrv n_lt1 sky130_fd_sc_hd__inv_1
xlt2 tap2 0 0 vdrv vdrv n_lt2 sky130_fd_sc_hd__inv_1

