// A kit flop into the data pin of the isolation cell, SLEEP from VDDL.
module isolation (clk, d, sleep, held);
  input clk;
  input d;
  input sleep;
  output held;
  wire q;

  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(d), .Q(q));
  isolo_x1 u_iso (.A(q), .SLEEP(sleep), .X(held));
endmodule
