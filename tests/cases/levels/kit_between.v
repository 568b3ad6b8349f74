// A kit buffer between the low-side inverter and the shifter.
module kit_between (event_in, event_hi);
  input event_in;
  output event_hi;
  wire event_n;
  wire n_3;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
  sky130_fd_sc_hd__buf_1 u_buf (.A(event_n), .X(n_3));
  lsup_x1 u_ls (.A(n_3), .X(event_hi));
endmodule
