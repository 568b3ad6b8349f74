corner = "tt"

[ports]
clk = "VPWR"
event_in = "VDDL"
event_q = "VPWR"
