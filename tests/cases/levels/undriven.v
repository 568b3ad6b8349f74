// The shifter's input net has no driver.
module undriven (event_hi);
  output event_hi;
  wire floating;

  lsup_x1 u_ls (.A(floating), .X(event_hi));
endmodule
