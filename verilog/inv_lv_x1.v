// Inverter on the low supply VDDL.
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

endmodule
