// A 1.8 V flop drives a port stated at VDDL with no shifter between.
module flop_to_low_port (clk, d, event_out);
  input clk;
  input d;
  output event_out;

  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(d), .Q(event_out));
endmodule
