// Two inverters drive one net.
module two_drivers (event_in, event_n);
  input event_in;
  output event_n;

  inv_lv_x1 u_inv_a (.A(event_in), .Y(event_n));
  inv_lv_x1 u_inv_b (.A(event_in), .Y(event_n));
endmodule
