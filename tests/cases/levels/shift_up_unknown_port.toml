[ports]
clk = "VPWR"
event_in = "VDDL"
event_q = "VPWR"
event_out = "VDDL"
