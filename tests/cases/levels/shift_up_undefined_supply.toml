[ports]
clk = "VPWR"
event_in = "VDDX"
event_q = "VPWR"
