// An expression in an assign, which is logic outside any library.
module logic (event_in, event_n);
  input event_in;
  output event_n;

  assign event_n = ~event_in;
endmodule
