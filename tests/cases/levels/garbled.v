// A netlist cut off inside an instance.
module garbled (event_in, event_n);
  input event_in;
  output event_n;

  inv_lv_x1 u_inv (.A(event_in), .Y(
