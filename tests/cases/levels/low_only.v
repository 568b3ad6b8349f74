// One VDDL inverter between two VDDL ports.
module low_only (event_in, event_n);
  input event_in;
  output event_n;

  inv_lv_x1 u_inv (.A(event_in), .Y(event_n));
endmodule
