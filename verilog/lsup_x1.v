// Up-shifter from VDDL to VPWR levels, X = A, written by python3 -m characterise with delays from the tt Liberty.
`timescale 1ns / 1ps

module lsup_x1 (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout VPWR,
    inout VGND,
`endif
    input A,
    output X
);

    assign X = A;

    specify
        // cell_rise and cell_fall [3][3], at 85 ns input slew and 0.01 pF load
        (A => X) = (87.0502, 191.58);
    endspecify

endmodule
