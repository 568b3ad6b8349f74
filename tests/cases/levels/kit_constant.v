// A kit buffer tied to a constant feeds a kit flop, which is a finding on kit cells alone.
module kit_constant (clk, event_q);
  input clk;
  output event_q;
  wire one;

  sky130_fd_sc_hd__buf_1 u_buf (.A(1'b1), .X(one));
  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(one), .Q(event_q));
endmodule
