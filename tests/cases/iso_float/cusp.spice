* stand-in for isolo_x1 with the sharpest current peak that a device gives, e-fold per kT/q, between two points of the sweep
.subckt isolo_x1 A SLEEP X VDDL VPWR VGND
Rx X VGND 1k
Bl VDDL VGND i=1e-9*exp(-abs(v(A)-0.9005)/0.02569)
.ends
