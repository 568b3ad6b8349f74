// A VDDL inverter drives a kit flop, so 0.5 V reaches a 1.8 V input.
module low_into_kit (clk, event_in, event_q);
  input clk;
  input event_in;
  output event_q;
  wire event_n;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(event_n), .Q(event_q));
endmodule
