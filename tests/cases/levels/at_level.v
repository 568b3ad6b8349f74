// The VDDL inverter drives the shifter of a second library, whose VDDLT the test sets.
module at_level (event_in, event_hi);
  input event_in;
  output event_hi;
  wire event_n;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
  lsup_x1_t u_ls (.A(event_n), .X(event_hi));
endmodule
