// A constant on the inverter's input instead of a tie cell.
module constant (event_n);
  output event_n;

  inv_lv_x1 u_inv (.A(1'b0), .Y(event_n));
endmodule
