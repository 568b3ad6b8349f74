// A VDDL event, inverted on VDDL, shifted up and caught by a kit flop.
module shift_up (clk, event_in, event_q);
  input clk;
  input event_in;
  output event_q;
  wire event_n;
  wire event_hi;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
  lsup_x1 u_ls (.A(event_n), .X(event_hi));
  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(event_hi), .Q(event_q));
  tap_dw u_tap ();
endmodule
