[ports]
clk = "VPWR"
event_q = "VPWR"
