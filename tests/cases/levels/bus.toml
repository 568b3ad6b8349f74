[ports]
clk = "VPWR"
"data[0]" = "VDDL"
"data[1]" = "VPWR"
event_q = "VPWR"
