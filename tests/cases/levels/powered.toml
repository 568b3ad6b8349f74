[ports]
VPWR = "VPWR"
VGND = "VGND"
VDDL = "VDDL"
clk = "VPWR"
event_in = "VDDL"
event_q = "VPWR"
