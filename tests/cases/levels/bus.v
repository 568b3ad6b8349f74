// A bus port whose bits sit at two levels.
module bus (clk, data, event_q);
  input clk;
  input [1:0] data;
  output [1:0] event_q;
  wire data_n;

  inv_lv_x1 u_inv (.A(data[0]), .Y(data_n));
  lsup_x1 u_ls (.A(data_n), .X(event_q[0]));
  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(data[1]), .Q(event_q[1]));
endmodule
