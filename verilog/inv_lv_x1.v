// Inverter on the low supply VDDL, written by python3 -m characterise with delays from the tt Liberty.
`timescale 1ns / 1ps

module inv_lv_x1 (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout VPWR,
    inout VGND,
`endif
    input A,
    output Y
);

    assign Y = ~A;

    specify
        // cell_rise and cell_fall [3][3], at 85 ns input slew and 0.0032 pF load
        (A => Y) = (134.618, 62.8552);
    endspecify

endmodule
