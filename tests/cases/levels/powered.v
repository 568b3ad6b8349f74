// The shift_up chain with its supply pins connected to supply ports.
module powered (VPWR, VGND, VDDL, clk, event_in, event_q);
  inout VPWR;
  inout VGND;
  inout VDDL;
  input clk;
  input event_in;
  output event_q;
  wire event_n;
  wire event_hi;

  inv_lv_x1 u_inv (.VDDL(VDDL), .VPWR(VPWR), .VGND(VGND), .A(event_in), .Y(event_n));
  lsup_x1 u_ls (.VDDL(VDDL), .VPWR(VPWR), .VGND(VGND), .A(event_n), .X(event_hi));
  sky130_fd_sc_hd__dfxtp_1 u_ff (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .CLK(clk),
                                 .D(event_hi), .Q(event_q));
  tap_dw u_tap (.VPWR(VPWR), .VGND(VGND));
endmodule
