* stand-in for isolo_x1 whose larger X and supply peaks come early in the sweep of A
.subckt isolo_x1 A SLEEP X VDDL VPWR VGND
Bx X VGND v=v(VDDL)*(0.08*exp(-((v(A)-0.3)/0.05)**2)+0.03*exp(-((v(A)-1.5)/0.05)**2))
Bl VDDL VGND i=1e-9*(0.7*exp(-((v(A)-0.3)/0.05)**2)+0.2*exp(-((v(A)-1.5)/0.05)**2))
.ends
