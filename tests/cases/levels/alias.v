// Assigns join the inverter, the shifter and the output port.
module alias (event_in, event_hi);
  input event_in;
  output event_hi;
  wire event_n;
  wire event_a;
  wire event_x;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
  assign event_a = event_n;
  lsup_x1 u_ls (.A(event_a), .X(event_x));
  assign event_hi = event_x;
endmodule
