module divider (clock,
    reset,
    half);
 input clock;
 input reset;
 output half;

 wire _0_;
 wire [1:0] state;

 // Tie and feedback
 sky130_fd_sc_hd__conb_1 _1_ (.HI(_0_));
 sky130_fd_sc_hd__inv_1 _2_ (.A(state[0]),
    .Y(state[1]));
 (* src = "divider.sv:9.5" *)
 sky130_fd_sc_hd__dfrtp_1 \state$_DFF_PP0_  (.D(state[1]),
    .Q(state[0]),
    .RESET_B(_0_),
    .CLK(clock));
 sky130_fd_sc_hd__and2_1 _3_ (.A(state[0]),
    .B(reset),
    .X(half));
endmodule
