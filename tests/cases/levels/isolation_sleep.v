// A kit flop drives SLEEP of the isolation cell, whose SLEEP is a VDDL input.
module isolation_sleep (clk, d, data, held);
  input clk;
  input d;
  input data;
  output held;
  wire q;

  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(d), .Q(q));
  isolo_x1 u_iso (.A(data), .SLEEP(q), .X(held));
endmodule
