[ports
clk = "VPWR"
