* stand-in for isolo_x1 just inside both limits of iso_float: X at 0.0999 of VDDL and 0.999 nA
.subckt isolo_x1 A SLEEP X VDDL VPWR VGND
Bx X VGND v=0.0999*v(VDDL)
Ipwr VPWR VGND 0.6n
Iddl VDDL VGND 0.399n
.ends
