[ports]
clk = "VPWR"
data = "VDDL"
"data[1]" = "VPWR"
event_q = "VPWR"
