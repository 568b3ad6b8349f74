// Tap that ties the row's n-well to VPWR and the substrate to VGND, written by python3 -m characterise.
`timescale 1ns / 1ps

module tap_dw (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);

endmodule
