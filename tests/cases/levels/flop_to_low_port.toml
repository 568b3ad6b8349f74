[ports]
clk = "VPWR"
d = "VPWR"
event_out = "VDDL"
