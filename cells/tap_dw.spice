.subckt tap_dw VPWR VGND
.ends
