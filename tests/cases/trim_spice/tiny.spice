.subckt trim_ctrl dvdd vee clk csb sdi rst_n por_n sdo code4 code3 code2 code1 code0
xn10 clk sdi rst_n vee vee dvdd dvdd code0 sky130_fd_sc_hd__dfrtp_1
xn11 code0 vee vee dvdd dvdd code1 sky130_fd_sc_hd__inv_1
xframe_reg_0 clk dvdd por_n vee vee dvdd dvdd code3 sky130_fd_sc_hd__dfrtn_1
xn12 csb vee vee vee dvdd dvdd sdo sky130_fd_sc_hd__nor2_1
xn13 sdi vee vee dvdd dvdd code4 sky130_fd_sc_hd__buf_1
xn14 frame_0 vee vee dvdd dvdd code2 sky130_fd_sc_hd__inv_1
.ends trim_ctrl
