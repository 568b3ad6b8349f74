// A two-bit bus on the one-bit input of the inverter.
module wide_pin (event_in, event_n);
  input [1:0] event_in;
  output event_n;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
endmodule
