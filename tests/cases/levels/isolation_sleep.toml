[ports]
clk = "VPWR"
d = "VPWR"
data = "VPWR"
held = "VDDL"
