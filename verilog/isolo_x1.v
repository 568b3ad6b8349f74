// Isolation cell on VDDL that clamps X to 0 while SLEEP is asserted, X = A & !SLEEP, written by python3 -m characterise with delays from the tt Liberty.
`timescale 1ns / 1ps

module isolo_x1 (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout VPWR,
    inout VGND,
`endif
    input A,
    input SLEEP,
    output X
);

    assign X = A & ~SLEEP;

    specify
        // cell_rise and cell_fall [3][3], at 85 ns input slew and 0.0032 pF load
        (A => X) = (106.589, 249.69);
        // cell_rise and cell_fall [3][3], at 85 ns input slew and 0.0032 pF load
        (SLEEP => X) = (286.37, 241.839);
    endspecify

endmodule
