// Two modules that no other module instances.
module low_a (event_in, event_n);
  input event_in;
  output event_n;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
endmodule

module low_b (event_in, event_n);
  input event_in;
  output event_n;
  wire event_p;

  inv_lv_x1 u_inv_a (.A(event_in), .Y(event_p));
  inv_lv_x1 u_inv_b (.A(event_p), .Y(event_n));
endmodule
