// A kit flop drives the VDDL inverter, so 1.8 V reaches a 0.5 V input.
module high_into_low (clk, d, event_n);
  input clk;
  input d;
  output event_n;
  wire q;

  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(d), .Q(q));
  inv_lv_x1 u_inv (.A(q), .Y(event_n));
endmodule
