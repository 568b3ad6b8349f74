// An instance of a cell that no Liberty holds.
module unknown_cell (event_in, event_n);
  input event_in;
  output event_n;

  nokit__inv_1 u_inv (.A(event_in), .Y(event_n));
endmodule
