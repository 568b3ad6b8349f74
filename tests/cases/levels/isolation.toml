[ports]
clk = "VPWR"
d = "VPWR"
sleep = "VDDL"
held = "VDDL"
