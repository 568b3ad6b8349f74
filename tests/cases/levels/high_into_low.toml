[ports]
clk = "VPWR"
d = "VPWR"
event_n = "VDDL"
