[ports]
clk = "VPWR"
data = "VDDL"
event_q = "VPWR"
