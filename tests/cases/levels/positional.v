// An instance connected by position.
module positional (event_in, event_n);
  input event_in;
  output event_n;

  inv_lv_x1 u_inv (event_in, event_n);
endmodule
