* stand-in for isolo_x1 just past both limits of iso_float: X at 0.1001 of VDDL and 1.001 nA
.subckt isolo_x1 A SLEEP X VDDL VPWR VGND
Bx X VGND v=0.1001*v(VDDL)
Ipwr VPWR VGND 0.6n
Iddl VDDL VGND 0.401n
.ends
