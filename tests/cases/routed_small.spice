.subckt divider reset clock half vdd vss
X_1_ vss vss vdd vdd _0_ open__1__LO sky130_fd_sc_hd__conb_1
X_2_ state_0_ vss vss vdd vdd state_1_ sky130_fd_sc_hd__inv_1
Xstate__DFF_PP0_ clock state_1_ _0_ vss vss vdd vdd state_0_ sky130_fd_sc_hd__dfrtp_1
X_3_ state_0_ reset vss vss vdd vdd half sky130_fd_sc_hd__and2_1
XFILLER_0_0 vss vss vdd vdd sky130_fd_sc_hd__fill_1
XTAP_TAPCELL_ROW_0_0 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1
XDECAP_0_1 vss vss vdd vdd sky130_fd_sc_hd__decap_3
.ends
